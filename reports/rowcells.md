# Cells: sign-off of this run

| cell | W um | area um2 | hd equivalent | hd area um2 | ratio | transistor fingers | Magic DRC | KLayout DRC | LVS | sim tt/ss |
|---|---|---|---|---|---|---|---|---|---|---|
| zipret7t__inv_1 | 1.38 | 3.284 | sky130_fd_sc_hd__inv_1 | 3.754 | 0.875 | 2 | 0 | 0 | match | 2/2 pass |
| zipret7t__inv_2 | 1.38 | 3.284 | sky130_fd_sc_hd__inv_2 | 3.754 | 0.875 | 4 | 0 | 0 | match | 2/2 pass |
| zipret7t__inv_4 | 2.30 | 5.474 | sky130_fd_sc_hd__inv_4 | 6.256 | 0.875 | 8 | 0 | 0 | match | 2/2 pass |
| zipret7t__buf_2 | 1.84 | 4.379 | sky130_fd_sc_hd__buf_2 | 5.005 | 0.875 | 6 | 0 | 0 | match | 2/2 pass |
| zipret7t__buf_4 | 2.76 | 6.569 | sky130_fd_sc_hd__buf_4 | 7.507 | 0.875 | 10 | 0 | 0 | match | 2/2 pass |
| zipret7t__aobuf_2 | 2.30 | 5.474 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | 5.005 | 1.094 | 6 | 0 | 0 | match | 4/4 pass |
| zipret7t__tiehi_1 | 1.38 | 3.284 | sky130_fd_sc_hd__conb_1 | 3.754 | 0.875 | 2 | 0 | 0 | match | 2/2 pass |
| zipret7t__tielo_1 | 1.38 | 3.284 | sky130_fd_sc_hd__conb_1 | 3.754 | 0.875 | 2 | 0 | 0 | match | 2/2 pass |
| zipret7t__tap_1 | 0.92 | 2.190 | sky130_fd_sc_hd__tapvpwrvgnd_1 | 1.251 | 1.750 | 0 | 0 | 0 | match | 2/2 pass |
| zipret7t__fill_1 | 0.46 | 1.095 | sky130_fd_sc_hd__fill_1 | 1.251 | 0.875 | 0 | 0 | 0 | match | 2/2 pass |
| zipret7t__fill_2 | 0.92 | 2.190 | sky130_fd_sc_hd__fill_2 | 2.502 | 0.875 | 0 | 0 | 0 | match | 2/2 pass |
| zipret7t__fill_4 | 1.84 | 4.379 | sky130_fd_sc_hd__fill_4 | 5.005 | 0.875 | 0 | 0 | 0 | match | 2/2 pass |
| zipret7t__c12gen_1 | 15.18 | 36.128 | - | - | - | 22 | 0 | 0 | match | 4/4 pass |
| zipret7t__bpsdrff_1 | 49.68 | 118.238 | sky130_fd_sc_hd__sdfxtp_1 | 26.275 | 4.500 | 72 | 0 | 0 | match | 2/2 pass |
| zipret7t__sdrff_1 | 26.68 | 63.498 | sky130_fd_sc_hd__sdfxtp_1 | 26.275 | 2.417 | 50 | 0 | 0 | match | 2/2 pass |

## Flops beside the kit

| cell | W um | area um2 | transistors | Magic DRC | KLayout DRC | LVS | sim tt/ss |
|---|---|---|---|---|---|---|---|
| zipret7t__bpsdrff_1 | 49.68 | 118.238 | 66 | 0 | 0 | match | 2/2 pass |
| zipret7t__sdrff_1 | 26.68 | 63.498 | 46 | 0 | 0 | match | 2/2 pass |
| sky130_fd_sc_hd__dfxtp_1 | 7.36 | 20.019 | 24 | - | - | - | - |
| sky130_fd_sc_hd__sdfxtp_1 | 9.66 | 26.275 | 32 | - | - | - | - |

Abutment array (6 flipped rows, the cells in another order in each row, every other cell mirrored, taps every <= 28 um): Magic 0, KLayout 0 errors. Every ordered pair of the 15 cells sharing a VPWR and a VGND rail, the upper one plain and mirrored: Magic 0, KLayout 0 errors.

Step wall times (s): drc 115.0, lvs 3.2, sim 26.5, views 0.8
