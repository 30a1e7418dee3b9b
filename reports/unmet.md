# Not yet met

Written by `python -m zipret.unmet` (the end of `make test`) from `targets.toml` and this run's
files only. No release while a row stands.

| id | what | target | this run | why |
|---|---|---|---|---|
| bpsdrff-area | bpsdrff_1 area | <= 48 um2 | 94.15 um2 | over the limit |
| sdrff-area | sdrff_1 area (under a published 46.35 um2 scan-retention flop) | <= 42 um2 | 63.5 um2 | over the limit |
| c12gen-sites | c12gen_1 width | <= 19 sites | 33 sites | over the limit |
| rowcell-area | row and logic cells: area over the hd cell of the same function and drive (worst cell) | <= 0.875 x | 1.75 x | over the limit |
| bpsdrff-dq | bpsdrff_1 worst D-to-Q over tt/ss x -40/27/125 C, against sdfxtp_1 (1137 ps) | <= 1137 ps | - | not measured in this run: flops-compare is not in make test |
| sdrff-dq | sdrff_1 worst D-to-Q over tt/ss x -40/27/125 C, against sdfxtp_1 (1137 ps) | <= 1137 ps | - | not measured in this run: flops-compare is not in make test |
| bpsdrff-hold | bpsdrff_1 worst hold | <= 0 ps | - | not measured in this run: flops-compare is not in make test |
| bpsdrff-energy | bpsdrff_1 energy per cycle over sdfxtp_1's (89 fJ) | <= 1.1 x | - | not measured in this run: flops-compare is not in make test |
| bpsdrff-sleep | bpsdrff_1 sleep leakage over sdrff_1's (retained state, switched domain collapsed) | <= 1 x | - | not measured in this run: flops-compare is not in make test |
| bpsdrff-shift-saving | scan-shift energy saved against sdrff_1, block level with combinational load (68.5 % in A Bypassable Scan Flip-Flop for Low Power Testing With Data Retention Capability, sec. III-B) | >= 68.5 % | - | not measured in this run: block is not in make test |
| rowcell-delay | row and logic cells: delay against the hd cell of the same function and drive at the same load (worst) | <= 10 % | - | not measured in this run: compare is not in make test |
| liberty-entries | every Liberty entry type within 10 % of an independent simulation, edges and senses right (today: one cell_rise arc a cell) | <= 10 % | - | not measured in this run: liberty-entries is not in make test |
| block | block of every cell places, routes DRC/LVS clean (make block, make block-accept) | in make test | - | not in make test |
| flops-compare | reports/compare.md (the flops beside the kit's) and reports/shift_breakdown.md (where the shift energy goes) regenerated in CI (make flops-compare) | in make test | - | not in make test |
| compare | reports/rowcells_delay.md (row-cell delay against the kit) regenerated in CI (make compare) | in make test | - | not in make test |
| report | reports/rowcells.md (sign-off table) regenerated in CI (make report) | in make test | - | not in make test |
| liberty-entries | an independent bench for every Liberty entry type (transitions, constraints, power, capacitance, leakage) and for every arc's edge and timing sense | in make test | - | not in make test |
| implant-enclosure | nsdm/psdm enclosure of diffusion (nsd.5a/psd.5a) checked: neither DRC sees 0.120 for 0.125 (KLayout's deck has no such rule, Magic rebuilds implants) | in make test | - | not in make test |

Met in this run: bpsdrff-leak (1.293 nW), sdrff-leak (1.013 nW).

unmet: 18 rows, 2 figures met
