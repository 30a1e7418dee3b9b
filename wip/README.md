# Work in progress that changes cell layouts

`block-routes.patch` (against the commit that adds it; `git apply wip/block-routes.patch`): the
routed block of issue 39, clean. Kept out of main because it changes the layout of buf_2, buf_4,
aobuf_2, sdrff_1 and bpsdrff_1 (bpsdrff_1 from 86 to 108 sites), so it must land with the five
Liberty corners re-characterized (`make characterize`, then `make` for the Verilog's specify blocks),
the sizing front regenerated (`make size`) and `make test`'s reports committed; the session that
built it had no time left for the sizing loop (below).

## Why the block did not route (measured 2026-12-18)
1. TritonRoute takes a pin's access points from its lowest layer up and stops at the first layer
   with enough: with the li1 in the PORT it lands an mcon among the flop's own met1 and never uses
   a met2 "chimney" pad above (the earlier pin-access patch's chimneys were never climbed).
2. A chimney's reserved met3 node had other nets' met3 two lanes away: the landing between via2
   and via3 cannot reach met3.6's 0.24 um2 (0.43 x 0.44 um of room at bpsdrff_1's SQ), so the
   router went planar on met2 through the cell (shorts with OBS).
3. The KAGND met4 straps (1.6 um every 20 um) ran over the flops' pins.

## What the patch does
- `routing/access.py`: `chimney_pads` (a met2 via2-landing of the pin's net with no via2/met3 over
  it), `chimney_room` / `chimney_short` (met3 length at a landing's height between the cell's met3,
  against met3.6); the pin-access checks of the earlier patch (`access_points`, `unreachable`).
- `routing/grid.py`: a chimney also reserves the met3 lanes beside its node (`CHIMNEY_M3`), so the
  outside router has about 1.1 um of met3 there; `generate.route` refuses a grid cell whose named
  chimney pin has no pad or too little room.
- `views/lef.py`: a chimney pin's PORT is its pad and the met2 joined to it; its li1/met1 are OBS.
- `placement/rows.py`: a grid recipe's spread = empty lanes added at every diffusion break without
  a tap (fractional: every n-th break); `tap_plan` counts them. bpsdrff_1: seed 8, spread 1,
  chimneys on CLK, RESTORE, SAVE, SE, SI, SQ (49.68 um; spread 0.5 left one grid node shared after
  300 rounds; seeds 1-7, 9-11 failed at spread 0; 0.75 fails the tap plan's estimate). sdrff_1:
  chimneys on every pin (seed 2, width unchanged 26.68 um).
- `block/tcl/pdn.tcl`: no met4 over the rows; each row's KAGND met3 stripe is fed from the ring at
  both ends. `block/flow.py`: `verdict` (each term by name; planted failing alone in
  `tests/test_block.py`), which also runs `make block` in `make test`.
- Tests: `tests/test_chimneys.py` (every named pin has a pad with room, PORT/OBS as above, room one
  5 nm step under/over met3.6 both sides and on the next row, one crowded chimney among a flop's
  pins), `tests/test_pin_access.py`, `tests/test_block.py`; `tests/test_lef_layout.py` applies the
  c-lef diffs to the LEF they were written against (`tests/fixtures/c-lef/base/zipret7t.lef`: write
  it with `git show <this commit>:lib/zipret7t.lef`) and carries the damage to the new LEF.
  targets.toml: the stage row `block` becomes `block-shift-energy` (the block's scan-shift energy
  is still not simulated).

## Measured with it (this host, 8 cores)
- `make block` (2 threads, the committed Liberty before re-characterization): 0 TritonRoute
  violations (its count and report), merged GDS Magic 0 / KLayout 0, netgen "Circuits match
  uniquely", OpenSTA at the five corners: setup WNS +1.848 ns (ss_100C_1v60), hold +0.654 ns
  (ff_n40C_1v95), no slew or capacitance violation; die 74.98 x 38.08 um, logic utilisation 0.462;
  222 s wall, 406 CPU-s (TritonRoute 202 s).
- Before (the earlier patch, same block): 56 violations, Magic 152, KLayout 24, LVS fail.
- Every cell DRC 0/0 and LVS match in the sizing loop's sign-off of the recipe (49.68 um,
  118.24 um2); grid routing of bpsdrff_1 is deterministic across PYTHONHASHSEED (two seeds, same
  shapes).
- `make characterize` with it: 85 jobs over 5 corners in 1722 s (-j 5, the sizing loop beside it).
- `make size` with it did not finish: sized bpsdrff_1 variants that do not route at the recipe's
  placement try six more seeds, each a full 300 rounds (about 4-5 min), so a batch of eight took
  over 20 minutes. Next: run `make size` alone on every core (budget 24) or give sized variants
  the recipe's seed with more spread first, then `make test`, commit its reports, and CI.
