# Work in progress that changes cell layouts

`block-routes.patch` (against the commit that adds it; `git apply wip/block-routes.patch`): the
routed block of issue 39, clean. Kept out of main because it changes the layout of buf_2, buf_4,
aobuf_2, sdrff_1 and bpsdrff_1 (bpsdrff_1 from 86 to 108 sites), and because with it bpsdrff_1's
in-cell grid route is marginal: a landing attempt (below) failed `make test` on it. It holds no
lib/ or reports/ files; write `tests/fixtures/c-lef/base/zipret7t.lef` with
`git show 9f96bfa:lib/zipret7t.lef`.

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
  a tap (fractional: every n-th break); `tap_plan` counts them. bpsdrff_1 (now): a chimney on
  every pin, placements [(8, 1.0), (3, 1.0)] (third attempt below; earlier: seed 8 spread 1 with
  chimneys on CLK, RESTORE, SAVE, SE, SI, SQ). sdrff_1: chimneys on every pin (seed 2, width
  unchanged 26.68 um).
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
  over 20 minutes. (Done in the landing attempt below, with the recipe's placements only.)

## Landing attempt (second session of 2026-12-18): not landed, why
The patch as it is now also has: sized candidates placed at the recipe's own placements only
(`generate.build_sized`: no extra seeds; a failing try runs all 300 rounds, about 5 CPU min);
`generate.route` checks the router's own `chimneys`; `views/lef.py` joins the PORT with
`routing.access.touches` (its own `_touch` gone); `tests/test_sizing.py` picks clean and rejected
rows by status (row 1 of the table is now rejected). The patch also carries
`tests/fixtures/c-lef/base/README.md`. Lib views, GDS and LEF were byte-identical
before and after these edits.

Measured on the landing branch (this host, 8 cores):
- `make size` (budget 24, batch 8, -j 8): batches 349 / 347 / 354 s; 10 clean, 14 unroutable
  (13 "no legal grid route after 300 rounds" with 2-16 nodes shared, 1 "pin SE: no chimney a
  router can use"); front 9 sizings, best D-to-Q 893 ps, best energy 213.0 fJ, lowest leakage
  1.42 nW, area 118.24 um2 (every clean one at the recipe's width). Before the chimneys: 23 clean
  of 24, best energy 173.1 fJ, 94.15 um2.
- The recipe (seed 8, spread 1) itself converges only at round 194 of 300.
- `make test` (4 workers x 2): 826 passed, 17 failed, 10 errors in 66.9 min wall, 296.3 CPU-min
  (test-minutes 67.24 against the limit 60). Block stage 230 s wall, 422 CPU-s: held.
  What failed, by cause:
  1. The fault copies `swap_d_si.patch` and `shadow_on_vgnd.patch` do not route bpsdrff_1 at the
     recipe's placement (2 nodes shared: mo, sb): the 10 errors in test_proofs. A design change of
     one gate's inputs is enough to lose the route.
  2. Liberty: the files characterized on the `block` worktree were not what this source regenerates
     at ff_n40C_1v95 (`make liberty CORNER=ff_n40C_1v95` differs; so re-characterize on the landing
     branch itself); the independent re-simulation has bpsdrff_1/RESTORE capacitance 5.2 % (tt -40 C)
     and 6.2 % (tt 125 C) off, and SAVE's hold_rising fall_constraint (bpsdrff_1, and sdrff_1 at
     ss_100C_1v60) nan in the re-simulation (-0.833 in the Liberty).
  3. Damage helpers that assumed the old routes: test_damage only-contact-removed bpsdrff_1-fbk
     ("net fbk has 3 mcons, not a two-ended route"); LEF pin metal moved for sdrff_1-SE-met1 (the
     chimney PORT has no met1: the damage is a no-op); test_gates_views LEF pin shifted for
     bpsdrff_1-CLK (the check names the shifted met2 rect; the test's expectation is the old PORT);
     test_gates_layout li.5 enclosure ("buf_4: no li1 shape of A alone over its licon on the
     left").
  4. test_gates: Make target `block` is neither seen in make test nor a row (tests/test_block.py
     calls it through subprocess, not conftest.make).
  5. Reports to commit: rowcells.md, compare.md, rowcells_delay.md, unmet.md (bpsdrff_1 49.68 um).
- Router schedule tried on the recipe, six failing sized candidates and the swap_d_si copy (same
  placement, 300 rounds): present-cost growth 1.1 (uncapped): all 8 fail, the recipe too; 1.3
  capped at 100: all 8 fail; 1.5: 7 fail, the swap_d_si copy routes at round 109. So it is not the
  negotiation schedule (what it is: the chimney variants below). Spread 1.5 / 2.0 on two candidates: one routes (2.0, round 131), one ends
  in "a same-net notch cannot be filled" (1.5).

- Chimney variants at seed 8 spread 1 (the recipe's sizing s0, sized candidates s1, s3, s4, the
  swap_d_si and shadow_on_vgnd copies; 300 rounds): no met3 lanes kept beside the node (only the
  node): 6/6 fail (1-36 nodes shared); chimneys on CLK and SQ only: 2/6 route (rounds 143, 295);
  on CLK, RESTORE and SAVE: 1/6 (round 276); no chimney at all: the grid route itself converges for
  4/6 (rounds 127-253) and fails for s4 and shadow_on_vgnd. So seed 8's placement is marginal for
  the grid router even without chimneys (the old recipe placement routed 23 of 24 sizings at spread
  0); the chimneys take it the rest of the way.

## Third attempt (2026-12-18, third session): not landed, why
The patch now also has (all measured on this host, 8 cores):
- `routing/grid.py`: a chimney's own net keeps its met3 off the chimney's lanes and one more each
  side (`CHIMNEY_OWN`), and a path may not reach a chimney over it (`crosses_chimney`). Before, a
  route could converge and still be refused ("pin SE: no chimney a router can use"): the net's own
  via2/met3 had landed on its reserved node (seen at seed 7 spread 2.0 on the shadow_on_vgnd copy,
  seed 11 spread 2.0 on the recipe).
- `routing/channel.py`: `holes` fills a net's met1/met2 hole under m1.7/m2.7 (0.14 um2): with the
  router change sdrff_1 (seed 2) had a 0.20 x 0.14 um met1 hole (KLayout m1.7, Magic 0). Test in
  tests/test_generator.py (a hole just under and at the rule, an open ring).
- bpsdrff_1: a chimney on every pin (no `chimneys` key), placements [(8, 1.0), (3, 1.0)].
  With chimneys on six pins (Q and D on li1) the seed-14 placement routed the recipe, the swap copy
  and 8 of 8 sized candidates, but the block then had 44 TritonRoute violations, all at Q of the
  four flops (met1 shorts with the cell's own metal): a pin left on li1 is luck. With every pin a
  chimney: seed 8 spread 1.0 routes in 95 rounds (49.68 um), the swap copy too (95), the
  shadow_on_vgnd copy only at seed 3 spread 1.0 (81 rounds, 53.82 um); seeds 1-5 fail at 1.0.
- `make block` with it: 0 TritonRoute violations, Magic 0, KLayout 0 (after the hole fill), LVS
  "Circuits match uniquely", setup WNS +1.948 ns, hold +0.765 ns, 46 s wall at 2 threads.
- Tests mended in the patch: test_gates sees `["make", "-s", "block"]` as run by a test;
  `damage.enclosure_set` allows other cuts that stay inside the moved shape (buf_4's A pad has an
  mcon over its licon); `damage.two_ended_net` picks the inner net with two mcons (fbk has three);
  the LEF shift test expects the PORT's own layer and message (met2 chimney PORT: "off met2
  connected to the pin shape"); sdrff_1's SE PORT damage on met2.
- `make characterize` (-j 4): 13.8 min. `make size` (-j 4, beside it): 23.7 min; 14 clean,
  8 unroutable, 2 DRC (m1.2: a same-net gap at two diagonal pad corners, 0.05 x 0.05 um, on net
  mi at seed 3's width; `notch_fills`' closing does not bridge diagonal corners); front 10, best
  D-to-Q 896 ps, best energy 187.2 fJ, lowest leakage 1.27 nW, area 118.24 / 107.29 um2.
- `make liberty CORNER=tt_n40C_1v80`: resim fails 4 kinds of entry: bpsdrff_1/RESTORE capacitance
  8.7 % (3.52 fF in the walk's first state SAVE=0 CLK=1 D=0 SE=0 SI=0, 3.23 in the seven others,
  Liberty 3.22: the first state of the walk differs, so a history effect of one bench); SAVE
  hold_rising fall_constraint nan in resim (Liberty -0.833); sdrff_1/CLK rise_power 9.2 % and
  fall_power 6.1 % at !D & !SE & SI.
- Placement search data (recipe, 300 rounds): with chimneys on six pins and the router before the
  fix, 8 of 48 (seeds 1-16 x spread 1.0/1.5/2.0) routed; after the fix 6 of 30; the outcome of
  one placement changes with any router change (chaotic), so a placement list is luck, not a cure.

Next, in order: (1) a grid router that converges reliably on these flops (the present-cost growth
of 1.3 a round saturates near round 100 and later rounds are a random search: a router that
reroutes only the nets in conflict, or a placement scored by the router's own congestion);
(2) diagonal same-net corner gaps filled; (3) the resim differences above (the capacitance walk's
first state; SAVE's hold search; sdrff_1's clock power), each explained before any bench changes;
(4) characterize and size on the landing branch, `make test` under 60 min, commit reports, CI.
