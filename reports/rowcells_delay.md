# Row-cell delay against the kit (same bench, both Magic-extracted with C)

60 ps (20-80 %) input ramp, 4 fF load, 50 %-50 %; ps (output rise / fall); target: within 10 % of the kit cell.

| corner | cell | rise | fall | kit cell | rise | fall | worst vs kit |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | zipret7t__inv_1 | 63.2 | 47.7 | sky130_fd_sc_hd__inv_1 | 73.7 | 43.4 | +9.8 % |
| tt_025C_1v80 | zipret7t__inv_2 | 46.8 | 35.3 | sky130_fd_sc_hd__inv_2 | 55.4 | 32.4 | +8.8 % |
| tt_025C_1v80 | zipret7t__inv_4 | 38.0 | 28.2 | sky130_fd_sc_hd__inv_4 | 48.1 | 26.8 | +5.3 % |
| tt_025C_1v80 | zipret7t__buf_2 | 83.0 | 97.3 | sky130_fd_sc_hd__buf_2 | 101.6 | 138.1 | -18.3 % |
| tt_025C_1v80 | zipret7t__buf_4 | 96.0 | 121.0 | sky130_fd_sc_hd__buf_4 | 98.0 | 143.5 | -2.0 % |
| tt_025C_1v80 | zipret7t__aobuf_2 | 83.4 | 97.8 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | 98.1 | 113.9 | -14.1 % |
| ss_100C_1v60 | zipret7t__inv_1 | 77.5 | 65.3 | sky130_fd_sc_hd__inv_1 | 94.9 | 58.3 | +11.9 % |
| ss_100C_1v60 | zipret7t__inv_2 | 55.9 | 49.3 | sky130_fd_sc_hd__inv_2 | 68.9 | 45.3 | +8.9 % |
| ss_100C_1v60 | zipret7t__inv_4 | 46.2 | 41.3 | sky130_fd_sc_hd__inv_4 | 59.0 | 39.0 | +5.8 % |
| ss_100C_1v60 | zipret7t__buf_2 | 115.9 | 132.4 | sky130_fd_sc_hd__buf_2 | 153.7 | 199.6 | -24.6 % |
| ss_100C_1v60 | zipret7t__buf_4 | 136.3 | 165.8 | sky130_fd_sc_hd__buf_4 | 141.5 | 200.8 | -3.7 % |
| ss_100C_1v60 | zipret7t__aobuf_2 | 116.4 | 133.1 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | 148.6 | 162.4 | -18.0 % |
