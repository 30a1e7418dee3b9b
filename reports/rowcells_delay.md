# Row-cell delay against the kit (same bench, both Magic-extracted with C)

60 ps (20-80 %) input ramp, 4 fF load, 50 %-50 %; ps (output rise / fall); target: within 10 % of the kit cell.

| corner | cell | rise | fall | kit cell | rise | fall | worst vs kit |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | zipret7t__inv_1 | 63.3 | 47.8 | sky130_fd_sc_hd__inv_1 | 73.7 | 43.4 | +10.0 % |
| tt_025C_1v80 | zipret7t__inv_2 | 46.9 | 35.3 | sky130_fd_sc_hd__inv_2 | 55.4 | 32.4 | +9.0 % |
| tt_025C_1v80 | zipret7t__inv_4 | 38.0 | 28.2 | sky130_fd_sc_hd__inv_4 | 48.1 | 26.8 | +5.5 % |
| tt_025C_1v80 | zipret7t__buf_2 | 84.5 | 99.4 | sky130_fd_sc_hd__buf_2 | 101.6 | 138.1 | -16.9 % |
| tt_025C_1v80 | zipret7t__buf_4 | 97.6 | 123.1 | sky130_fd_sc_hd__buf_4 | 98.0 | 143.5 | -0.4 % |
| tt_025C_1v80 | zipret7t__aobuf_2 | 85.3 | 100.5 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | 98.1 | 113.9 | -11.8 % |
| ss_100C_1v60 | zipret7t__inv_1 | 77.6 | 65.4 | sky130_fd_sc_hd__inv_1 | 94.9 | 58.3 | +12.1 % |
| ss_100C_1v60 | zipret7t__inv_2 | 55.9 | 49.4 | sky130_fd_sc_hd__inv_2 | 68.9 | 45.3 | +9.0 % |
| ss_100C_1v60 | zipret7t__inv_4 | 46.3 | 41.3 | sky130_fd_sc_hd__inv_4 | 59.0 | 39.0 | +5.9 % |
| ss_100C_1v60 | zipret7t__buf_2 | 118.2 | 135.4 | sky130_fd_sc_hd__buf_2 | 153.7 | 199.6 | -23.1 % |
| ss_100C_1v60 | zipret7t__buf_4 | 138.7 | 169.0 | sky130_fd_sc_hd__buf_4 | 141.5 | 200.8 | -1.9 % |
| ss_100C_1v60 | zipret7t__aobuf_2 | 119.3 | 136.9 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | 148.6 | 162.4 | -15.7 % |
