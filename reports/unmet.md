# Not yet met

Written by `python -m zipret.unmet` (the end of `make test`) from `targets.toml` and this run's
files only. No release while a row stands.

| id | what | target | this run | why |
|---|---|---|---|---|
| bpsdrff-area | bpsdrff_1 area | <= 48 um2 | 118.2 um2 | over the limit |
| sdrff-area | sdrff_1 area (under a published 46.35 um2 scan-retention flop) | <= 42 um2 | 63.5 um2 | over the limit |
| c12gen-sites | c12gen_1 width | <= 19 sites | 33 sites | over the limit |
| rowcell-area | row and logic cells: area over the hd cell of the same function and drive (worst cell) | <= 0.875 x | 1.75 x | over the limit |
| bpsdrff-dq | bpsdrff_1 worst D-to-Q over tt/ss x -40/27/125 C, against sdfxtp_1 (1137 ps) | <= 1137 ps | 1796 ps | over the limit |
| sdrff-dq | sdrff_1 worst D-to-Q over tt/ss x -40/27/125 C, against sdfxtp_1 (1137 ps) | <= 1137 ps | 1441 ps | over the limit |
| bpsdrff-energy | bpsdrff_1 energy per cycle over sdfxtp_1's (89 fJ) | <= 1.1 x | 2.33 x | over the limit |
| bpsdrff-sleep | bpsdrff_1 sleep leakage over sdrff_1's (retained state, switched domain collapsed) | <= 1 x | 1.634 x | over the limit |
| bpsdrff-shift-saving | scan-shift energy saved against sdrff_1, block level with combinational load (68.5 % in A Bypassable Scan Flip-Flop for Low Power Testing With Data Retention Capability, sec. III-B) | >= 68.5 % | - | not measured in this run: block-shift-energy is not in make test |
| rowcell-delay | row and logic cells: delay against the hd cell of the same function and drive at the same load (worst) | <= 10 % | 12.06 % | over the limit |
| test-minutes | make test, the whole check, on two cores: the wall time of a run on two cores, or on more at least its CPU minutes / 2 (a bound past the limit is unmet; one under it measured nothing about two cores) | <= 60 min | 100 min | over the limit |
| bpsdrff_2 | zipret7t__bpsdrff_2: a 2-bit BPS-DRFF sharing one clock buffer and one C1/C2 generator (release plan) | in make test | - | not in make test |
| bpsdrff_4 | zipret7t__bpsdrff_4: a 4-bit BPS-DRFF sharing one clock buffer and one C1/C2 generator (release plan) | in make test | - | not in make test |
| dual-edge-flop | a dual-edge flip-flop (release plan) | in make test | - | not in make test |
| sck-scan-flop | the mux-free (SCK) scan flop (release plan) | in make test | - | not in make test |
| block-shift-energy | the routed block's scan-shift energy simulated with its combinational logic (the block's netlist with its extracted wires, bpsdrff_1 against sdrff_1 chains) | in make test | - | not in make test |
| implant-enclosure | nsdm/psdm enclosure of diffusion (nsd.5a/psd.5a) checked: neither DRC sees 0.120 for 0.125 (KLayout's deck has no such rule, Magic rebuilds implants) | in make test | - | not in make test |

Met in this run: bpsdrff-leak (1.525 nW), sdrff-leak (1.082 nW), bpsdrff-hold (-148.4 ps), liberty-entries (4.012 %).

unmet: 17 rows, 4 figures met
