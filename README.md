# Zipret: zipret7t, scan-retention flip-flops and row cells on a 7-track SKY130 row

Zipret generates a standard-cell library, `zipret7t`, for SKY130 (sky130A) from source: a 2.38 um
row (7 met1 tracks of 0.34 um, 0.46 um site), its own device primitives, Euler-path placement and
in-cell channel router written with gdstk, and a sign-off flow on the kit's own tools (Magic, KLayout,
netgen, ngspice, iverilog). No cell is hand-drawn and no kit cell is copied: every cell is rebuilt
from a recipe (topology + sizes) on every run. The first release adds retention flip-flops (BPS-DRFF,
the flop of *A Bypassable Scan Flip-Flop for Low Power Testing With Data Retention Capability*, sec. II) on top
of these row cells (see Status below).

## Two commands

```
make        # venv (.venv, Python 3.11), build every cell: GDS into build/gds/, views into lib/
make test   # the whole sign-off under pytest (DRC, LVS, extracted simulation, views, proofs, Liberty, sizing rerun)
make bench-ci   # benchmark: make test in a clean clone of HEAD, CPU and ngspice runs per stage -> reports/ci-cost.md
```

`make test` runs min(4, nproc) pytest workers and every stage they start at `-j nproc/workers` (8
cores: 4 x 2; 2 cores: 2 x 1), so the processes at work never outnumber the cores; ngspice runs one
thread (below). It prints each stage's wall time, CPU and ngspice runs, then the unmet list.

Needs on PATH: magic, netgen, klayout, ngspice, iverilog, sta (OpenSTA), yosys, openroad, python3.11, and the kit
in `$PDK_ROOT/$PDK` (default /opt/pdk, sky130A). A missing tool or kit stops with an error naming it
(`process kit not found at ...`). `.ci/run` installs what Debian serves of these when it is
missing (netgen-lvs, klayout, ngspice, libngspice0, iverilog, yosys, python3.11) and stops with the tool's name
for what no package here serves (magic, openroad, sta, the kit, OpenROAD-flow-scripts' sky130hd
tech LEF); the Python packages come through the Makefile's venv, pinned in `pyproject.toml`.

`make test` ends with the unmet list (`reports/unmet.md`, written by `python -m zipret.unmet` from
`targets.toml`, the specification, which gives every limit its reason, and this run's files only):
every figure of the targets not yet met, every figure this run did not measure, and every stage not
yet in `make test` (the kit comparison, the delay and sign-off reports, an independent
bench for every Liberty entry type). A test fails if a Make target is neither run by `make test`,
re-made and compared by it, a benchmark, nor a row of the list. `make release` refuses while the
list holds a row.

## Status

What is built and how it is checked. This prose states no measured figure: every figure of this
library stands in a generated block of this README (written by the stage that measures it, in
`make test`) or in a report of `reports/`, and `make test` compares each with the committed text
(`zipret/figures.py`; a measured figure in the prose fails it too). History is in `git log` and the
issues.

- Row cells (issue 2): the inverters, buffers, the always-on buffer, tie, tap and fill cells,
  generated from recipes (`zipret/cells/recipes.py`), signed off by DRC (Magic full style, KLayout
  `sky130A_mr.drc`), LVS (netgen) and extracted simulation against their Verilog models at tt and
  ss: the tables under "Cells and sign-off".
- Abutment (issue 35): a placer puts any cell beside and above any other, in flipped rows and
  mirrored (the SITE is SYMMETRY Y, every MACRO SYMMETRY X Y: N, FS, FN and S). So every cell shows
  its neighbours the same edges: on each rail a full-width li1 strip with an mcon at every site
  centre (0.23 + 0.46 k um), where the contacts of any two cells sharing the rail coincide; along
  the VGND edge nsdm and along the VPWR edge psdm, a band at least nsd.1/psd.1 deep in every cell,
  the taps' swapped implants between the two bands; fill cells carry the logic cells' implants.
  `make drc` checks, besides every cell between taps, the abutment array (six flipped rows, the
  cells in a different order in each row, every other cell mirrored, taps within the tap pitch) and
  the pair survey (every ordered pair of cells sharing a VPWR and a VGND rail, left edges aligned
  with the upper cell plain and mirrored, and staggered so that the two meet only at a corner of
  the shared rails with fill cells beside them): `checks/assemble.py`. `tests/test_abut.py` places
  the c-abut case's DEF (read from `shared/cases/` beside the clone into build/) as DEF says (`place_def`, refusing an illegal placement by
  instance) and checks it in both DRCs, and shows what the assemblies see that a cell alone does
  not: rail contacts 5 nm off the site grid (KLayout ct.1_b; Magic reads overlapping cuts as one
  contact and passes them, so KLayout alone catches that one), a tap whose swapped implants reach
  the row edges, fill cells without implants. What does not hold, and a placer must keep (issue
  50): a row must start and end with a tap or fill cell, and every empty site inside a row must be
  filled (fill_1, fill_2, fill_4). A cell's n-well stops at its edges while its p-diffusion starts
  0.135 um inside them, so a logic cell with nothing beyond it (a row's first or last cell, a cell
  beside an empty site) fails Magic's diff/tap.8, which the KLayout deck does not have; an empty
  site also leaves the row's n-well a gap narrower than nwell.2a, as it does between the kit's
  cells. The LEF gives a placer the means: tap_1 as the rows' end cap (the block's flow places it
  with `tapcell -endcap_master zipret7t__tap_1`) and the fill cells for the gaps. A placement must
  also not leave two gaps meeting at a corner across a shared rail (the two cells diagonal to each
  other then touch implants at a point). `tests/test_rowend.py` runs the c-rowend case (its DEFs
  read from `shared/cases/` like c-abut's): the rows ending and starting bare fail diff/tap.8 in
  Magic and pass KLayout, the same rows ending in fill_1 are clean, one empty site fails nwell.2a
  and is clean once it holds fill_1. Cells whose well ran past their edges, as the kit's do, are
  not built: every cell's layout, extraction and Liberty would change.
- Flops (issues 3, 16): `zipret7t__bpsdrff_1` (BPS-DRFF, the flop of *A Bypassable Scan Flip-Flop
  for Low Power Testing With Data Retention Capability*, sec. II), `zipret7t__sdrff_1` (mux-scan
  retention reference: transmission-gate mux, master and slave, a balloon latch) and
  `zipret7t__c12gen_1` (the C1/C2 generator), laid out from hand-written schematics
  (`zipret/cells/flops.py`) by the grid router, every pfet pfet_01v8_hvt (a regular-VT pfet that
  is off leaks more than the leakage limit alone: targets.toml), signed off like the row cells and
  simulated extracted against their latch-level models (`zipret/cells/flops.v`) over every mode and
  mode change (functional, shift, capture, save, sleep with the footer off, restore) at tt and ss.
  Their area, timing, energy and leakage beside the kit's flops: "Flop figures" below and
  `reports/compare.md`; the widths tried and why: `zipret/cells/flops.md`, Device choice.
- Proofs (issue 4, `make proofs`): a four-flop chain of the extracted flops (SQ -> SI, each Q
  driving an inv_1 whose output is the flop's D) shifts a pattern in, captures with the sequence of
  *A Bypassable Scan Flip-Flop for Low Power Testing With Data Retention Capability* (sec. II-B,
  Fig. 3: SE falls and rises while CLK is high), shifts the captured bits out, takes a functional
  cycle, then SAVE, footer off (VGND pulled up through a stand-in for the gated block's leakage),
  footer on, RESTORE, clock on (`tests/cases/chain.stim`); output and every Q compared with the
  chain's Verilog model at every step at tt and ss, -40/27/125 C, and every Q of bpsdrff_1 held
  still in shift. Must fail, and does: the D/SI-swapped schematic placed, routed and extracted by a
  copy's own generator, and the shadow latch on VGND (`tests/faults/`).
- Kit comparison (issue 29, `make flops-compare`): the flops beside sdfxtp_1/dfxtp_1 on one bench
  (extracted with C, the bench of targets.toml's header): `reports/compare.md`,
  `reports/shift_breakdown.md` and the two blocks under "Flop figures", whose words (saves, costs)
  come from this run's figures point by point. Energy is taken from every supply the cells draw
  on, over whole clock periods, the gated block's stand-in never counted; `tests/indep_energy.py`,
  a bench of its own, checks every energy figure within targets.toml's energy-independent limit.
  The timing, leakage and sleep figures (issue 49) have a bench of their own too,
  `tests/indep_flop.py` (sharing no code with `zipret.sim`: its own stimulus, deck, search and
  measurement, a finer time step): `tests/test_flop_figures.py` checks that compare.md's summary
  is the worst of its own per-point table and the README's block states it, then measures, at the
  point where each worst lies, clk-to-Q, setup and D-to-Q of both edges (within 2 %), both holds
  (within the test's HOLD_PS limit, see below), leakage in both states and sleep (within 0.5 %). Copies of compare.md
  with D-to-Q written fall/rise, a figure doubled, the two leakage states exchanged or a best point
  for the worst each fail by cell and figure.
  Timing on that bench and in the characterizer: a settled reference clk-to-Q, setup/hold by
  bisection to the push-out of targets.toml's header, a flop that never captures reported as such.
- Sizing loop (issue 5, `make size`): `zipret/sizing/` varies the widths of the flop's role groups
  (`flops.GROUPS`) within the template's bounds, regenerates, checks (DRC, LVS), extracts and
  measures each candidate, placed at the recipe's own placements only (a sizing that routes only at
  another seed would be another layout); a dirty or unroutable candidate is rejected, never scored;
  the front is `reports/pareto.{md,csv,png}`. `make size-check` (in `make test`) reruns the first rows and
  replays the loop's proposals from the committed table.
- Liberty (issues 6, 17, 37, 41; `make characterize`, checked by `make liberty` a corner at a time):
  every cell characterized on its Magic-extracted netlist at the five corners of
  `lib/zipret7t__<corner>.lib` (NLDM delay and transition, internal energy, pin capacitance,
  leakage per state, setup/hold, pulse widths, the retention constraints and arcs; what Liberty
  cannot say is in each file's header). `make liberty` re-characterizes and requires equality with
  the committed files, has OpenSTA and Yosys read each, and re-simulates every entry type with an
  independent bench (`characterize/resim*.py`) within targets.toml's liberty-entries limit, at two
  table points an arc, (1, 1) and (3, 3). Issue 48: that sample passes a transposed table, or one
  wrong everywhere but there (see What does not hold). `resim.check(every=True)` re-simulates every
  point of every table (4720 entries a corner; a flop's clock and data-pin arcs run every case at
  (1, 1) and (3, 3) and the cases worst there at the other points), and `tests/test_libtable.py`
  runs the c-libtable case with it: buf_2's cell_rise transposed and its cell_fall halved off the
  diagonal each fail by cell, pin, table and point, and only there, the base file passes, and the
  two-point sign-off is shown to miss both. Building it tightened the benches' time-step control
  for the lightest loads' fast edges (trtol 0.3, reltol 3e-5: at trtol 1 / 1e-4 those transitions
  read 5-9 % high), integrates a supply's charge on a node of its own (a `meas integ` missed a fast
  input's current spike) and grows each edge's window with its load. It found the characterizer's
  windows too short for c12gen_1 and bpsdrff_1 at ss 100 C's heaviest loads (energy cut short, the
  next edge starting early): the characterizer now stops where an output is not within 2 % of its
  rail when a window ends (`measure.SETTLED`), their windows are longer, and the five corners were
  re-characterized.
  Every attribute a file states besides its tables is checked against the cell itself (issue 37,
  `characterize/resim_attrs.py`, no simulation; `resim.check` and `make liberty` fail on any, by
  cell, pin and attribute): timing senses from a switch-level evaluation of the schematic under each
  arc's `when`; max_capacitance and max_transition equal to the largest load and slew the pin's own
  tables were characterized at; related ground and power pins and power_down_function from where
  each pin's driver or receivers pull down and up to in the schematic (aobuf_2: KAGND); pg_pin
  types from the supplies' roles, KAGND the backup ground by the power intent; directions,
  functions, clock and retention groups, when/sdf_cond, footprints, the corner's voltages. An
  attribute no check knows fails. `test_liberty.content_faults` adds the characterization set-up
  and the LEF's area; `tests/test_libattr.py` runs the c-libattr cases (a flipped sense, a wrong
  max_capacitance, the switched ground on the always-on buffer), each failing by name.
  A flop's clock-pin energy (issue 41) is one internal_power group a state of D, SI and SE (a
  `when` each; SAVE = RESTORE = 0, not named, so the states cover every input state), each measured
  in that state alone (`arcs.clock_states`, `measure.clock_energy`) with the retained copy, which
  no `when` names, set by a save pulse to 0 and to 1 first and each edge the larger (a clock wire
  beside sdrff_1's balloon latch moves energy between the edges with it), and the re-simulation
  judges every group in every state it covers. SAVE's and RESTORE's capacitance likewise: each
  state after the retained copy and the latches are set, at all four pairs of values (the latch a
  pin writes draws more when it flips), the largest; SAVE's hold starts from a saved 0, not from
  where the operating point leaves the shadow latch. The state-less group after them is 0: no state falls to
  it, and OpenSTA adds a state-less group on top of the conditional ones (`liberty.DEFAULT_CLOCK_ENERGY`).
  `tests/test_clock_energy.py` runs the c-clkenergy case: an independent bench (`tests/indep_energy.py`:
  the idle flop clocked at 500 MHz on the characterizer's extraction, every other input static)
  against what the Liberty charges in each mode, read as a tool reads it and as OpenSTA's
  `report_power` reads it, within targets.toml's energy-independent limit, and the two modes'
  ratio; a functional state given the scan energy, or the two modes' `when`s swapped, fails by
  cell, pin and state. The figures by mode: "Flop figures" below.
- Views (issues 6, 38, 40): LEF, SITE, tracks, Verilog and SPICE in `lib/`, regenerated by `make`
  and required equal to the committed files.
  The LEF against each cell's GDS as built, three sign-off items a cell (issue 38,
  `checks/lefcheck.py`: `lefpins`, `lefmacro`, `lefobs`): every pin on its own labelled shapes
  (the shapes its label lies on and its net joins: two pins with their PORTs swapped fail), SIZE
  equal to the cell's prBoundary in width and height, ORIGIN/FOREIGN at the layout's origin, SITE,
  CLASS and SYMMETRY as the library states, and every drawn li1-met3 shape under OBS or its own
  pin's PORT. `tests/test_lef_layout.py` runs the c-lef cases (SIZE one site narrower, met2 left
  out of OBS), each failing by cell; a SIZE 5 nm narrower or wider fails, one OBS rectangle dropped
  or its edge moved 5 nm in fails that cell alone. The unmet list reads areas from the LEF only
  after these items pass. Not checked: OBS larger than the metal beneath it.
  `lib/zipret7t.v` (issue 40): the functional models with a `specify` block a cell, written by
  `make` from the committed `lib/zipret7t__tt_025C_1v80.lib` (the build stops naming the file when
  it is missing; after `make characterize`, run `make` again): a path delay with its sense and
  `when` for each delay arc, an edge path for each flop clock arc, `$setuphold` (or `$setup` /
  `$hold`) for each constraint and `$width` for each min_pulse_width, every value the table's
  lookup at the slew and load where setup and hold are measured (`arcs.CONSTRAINT_LOAD`, stated in
  the file's header), rounded to the timescale's precision. `tests/test_verilog_timing.py` checks every arc against the
  Liberty (an arc in one and not the other, a value off by more than half a picosecond, a sense
  flipped each fail by name) and runs inv_1 and sdrff_1 under `iverilog -gspecify`. What does not
  hold: only the typical corner is in the view (no SDF is written), iverilog applies the path
  delays only with `-gspecify` and does not enforce the timing checks, and the sign-off benches run
  without it.
- Block (issues 6, 39): `zipret/block/` (structural netlist of every cell, OpenROAD Tcl for
  floorplan, taps, PDN with a KAGND met3 stripe on every row's band ended on the ring at both ends,
  place, route, merge with Magic, DRC, LVS, OpenSTA at the five Liberty corners, a KLayout picture;
  `make block`, run in `make test` by `tests/test_block.py`). The block holds when every term of
  `flow.verdict` holds: every pin reached, no TritonRoute violation (its count and its report),
  every supply net connected, every library cell placed, the merged GDS clean in Magic and KLayout,
  netgen matching, setup and hold met with no slew or capacitance violation at every corner, the
  picture written; each term is planted failing alone. Its constraints
  are data (`zipret/block/sdc.py`, each value with its source: the characterization's slew and load,
  targets.toml's liberty-entries limit as the cell derate, the Liberty's largest slew, the five
  corners each with the one RC model the rules file holds); the flow writes `block.sdc` and
  `corners.tcl` from it and checks them, and OpenSTA's own `write_sdc`, on the signal ports by name;
  `tests/test_block_sdc.py` compares them with their sources, each value just off either way, dropped
  or doubled failing by name. How the flops' pins are reached: Notes on the generators (pin
  chimneys).
- Gates (issue 14): every limit that passes or fails has a case just inside and just past it, on
  each side, in `make test`, on damaged copies in build/ checked by the functions that sign off the
  real cells: `tests/test_gates_layout.py` (DRC spacing, width, enclosure, implant, latch-up, LVS
  device width, the ties of tap and fill cells, the kit XOR), `tests/test_gates_views.py` (LEF pins,
  views and Liberty equality, OpenSTA/Yosys/OpenROAD fed a broken file, the kit path
  `$PDK_ROOT/nokit`), `tests/test_gates.py` (logic levels, tie levels, tap/fill supply current, Q
  stillness, the reference's toggle, VGND in sleep, a held state, the one-arc re-simulation, the
  sizing rerun, the Liberty tables, the unmet list and release gate). The voltage gates have one
  definition each (`sim/levels.py`), shared by every bench.
- LVS alone (`tests/test_lvs_alone.py`, DRC clean shown on the same copy): one device's w or l just
  past the tolerance of `checks/tcl/lvs_setup.tcl` (the kit's setup allows more on w), above and
  below, fails with one property error and passes just inside it; two ports swapped in the
  reference's `.subckt` line fail pin matching (`lvs()` also compares the cell inside a wrapper
  that instantiates it by position, as the SPICE view is used).
- Verdicts item by item (issue 28, `tests/test_verdicts.py`): every check over several items judges
  each on its own and names it; a planted case fails one item while the rest pass, on each side and
  for each term. Every worst, least or greatest value is tested on unequal inputs in both orders
  (`tests/test_extremes.py`).
- Planted faults: a fault in the sources is a patch (`tests/faults/*.patch`, `tests/planted.py`)
  applied to a copy of the sources in build/faults/<tag>/ and run from that copy; the working tree
  is never patched and nothing in `zipret/` knows of a fault. Damaged copies of built files (GDS,
  LEF, Liberty, netlists) come from `tests/damage.py`.
- Runs: no limit in seconds anywhere (a tool is bounded by its own counts: ngspice's stop time,
  iteration limits and smallest step, TritonRoute's iterations); one ngspice runner
  (`sim/spice.py`: `ngspice -n -b`, no user init file, or a libngspice `Session`) and one ngspice
  thread (every deck's `.control` starts with `set num_threads=1`; the runner refuses a deck
  without it); the kit's model library read one section at a time (`sim/models.py`); one run
  folder a job; fixed seeds; extracted netlists in a canonical order; `.gitignore` hides every
  generated type.
- Reports in CI (issue 29, 36): `make test` runs `make flops-compare`, `make compare` and `make
  report`, each metered; every figure of reports/ and of this README's generated blocks is compared
  with `git show HEAD:<file>` after the stage that writes it (`zipret/figures.py`); a changed figure
  fails naming file, line, row and column with both values. Commit what the run leaves in reports/
  and README.md. Not compared (targets.toml, `unrepeatable`, each with its reason): CPU and wall
  times, the commit and date a benchmark cloned, the sizing run's own settings. What a run costs:
  every `make test` prints its stages' CPU, wall time and ngspice runs last but one (the meter's
  table, from build/signoff/*.cost.json); `make bench-ci` writes the same of a clean clone of HEAD
  into `reports/ci-cost.md`, naming the commit it measured, which is not the commit it sits in
  (the committed one measured a7f0d47, before the clock states, the chimneys and issue 48).

## What does not hold

Each is also a row of the unmet list (`reports/unmet.md`, the end of `make test`) or said here.

- The targets of `targets.toml` not met, with this run's figures: `reports/unmet.md` (the flops'
  areas, c12gen_1's width, the row cells' area and delay against the kit, bpsdrff_1's D-to-Q,
  energy and sleep leakage against the references).
- The block is one netlist (every cell once or more, a four-bit scan chain): a block of other
  shape or density is not tried, and no met4 may run over the rows (the flops' pin chimneys are
  reached from it, so the block's KAGND has no met4 straps: each row's met3 stripe is fed from the
  ring at its two ends). Its scan-shift energy is not simulated (the unmet row
  block-shift-energy). The clock period and I/O delays of the block's constraints are the flow's
  own: targets.toml states no block constraint yet.
- With a chimney on every pin, bpsdrff_1's grid route converges only at some placements (annealing
  seed and spread), and which ones changes with any change of the router or of the netlist: the
  recipe lists two, the recipe itself routes at the first and one planted-fault copy
  (shadow_on_vgnd) only at the second. The router's present-cost growth saturates within its count
  of rounds, after which it searches at random; a router that converges on these flops whatever
  the placement is not built. Sized candidates are placed at the recipe's own placements only, and
  the grid router does not route every sizing there: those are rejected as unroutable
  (`reports/pareto.md` names them) and the front is drawn from the rest. The routers' notch fill closes gaps along an edge, not a same-net gap at two diagonal
  corners: a candidate whose route leaves one is rejected by DRC (m1.2).
- The flops pay for their pin chimneys: bpsdrff_1's placement keeps an empty lane at every
  diffusion break (the recipe's spread), so it is wider, and both flops' routes are longer, so
  their D-to-Q, energy and leakage moved away from the targets; the unmet list has the figures
  (git history has them before the chimneys).
- The release plan's bpsdrff_2, bpsdrff_4, the dual-edge flop and the SCK scan flop are not built.
- A placement is clean only with a tap or fill cell at each row's two ends and every empty site
  filled (Magic diff/tap.8, nwell.2a; Abutment above), and without gaps meeting at a corner across
  a shared rail.
- nsdm/psdm enclosure of diffusion (nsd.5a/psd.5a) is seen by neither DRC (the unmet row
  implant-enclosure).
- The flops' setup, hold and pulse-width tables are characterized at one slew (1 x 1 tables) while
  their pins state the library's largest max_transition: a tool reads the one value at any slew.
- The Liberty sign-off re-simulates two points an arc (issue 48): a table transposed, or wrong off
  its diagonal, passes `make liberty`. The re-simulation of every point (`resim.check(every=True)`)
  catches both, but is not the sign-off: at ff -40 C and ss 100 C it finds bpsdrff_1's SQ fall
  energy, where it crosses zero off the diagonal, 6-10 % of its floor from the characterizer's
  (the re-simulation's value holds at a ten times finer step). The cause is not traced: the
  characterizer's clock tables leave the clock low briefly before the measured edge while the
  data settle, and the re-simulation runs off its case points only the cases worst at them.
  Its CPU is two to three times the two-point check's.
- The Verilog view carries the typical corner's timing only, and no SDF is written.
- The flop bench (`sim/flop.py`, which the sizing loop shares) lets its transients step five times
  farther than the independent bench and bisects setup and hold to a coarse bracket, reporting its
  passing end: its holds stand up to a sixth of their value from the independent bench's converged
  ones (sdfxtp_1's hold r; `tests/test_flop_figures.py` says by how much), its clk-to-Q within 1 %.
  So the holds are checked within a wider limit (HOLD_PS) than the gap between a flop's two hold
  edges: an exchange of those two is not caught. A finer step moves the sizing loop's committed
  figures and was not made. The energy ranges over tt and ss are checked by the independent
  energy bench at tt 27 C only.
- The LEF check does not find OBS larger than the metal beneath it (it blocks a router more than
  needed, never a short).
- The whole check does not meet its limit on two cores (targets.toml: test-minutes, issue 51).
  Its CPU (the meter's table at the end of `make test`) is nearly three times what two of this
  host's cores do in the limit's 60 minutes (the CI run of issue 51's landing); the two-core
  2.0 GHz host of issue 51 ran it in about three hours, past CI's own limit of 120 minutes too,
  before issue 48's longer characterization windows about doubled the Liberty stages. On this
  host's 8 cores it ends just within the limit. Most of it is the Liberty's five corners, each
  re-characterized (the committed files must equal the regenerated ones) and re-simulated; then
  the flop comparison, the sizing check, the proofs and the block. Nothing here makes it smaller:
  it is what the checks cost. The unmet list judges test-minutes on two cores alone: a run on two
  cores by its wall time, a run on more by its CPU minutes halved, the least two cores could take,
  written where that is already past the limit and left unmeasured where it is not (a run on more
  cores says nothing of two).

## Flop figures (measured, this run)

<!-- generated: flops-summary (make flops-compare; make test compares it with the committed text) -->

Flop figures of this run (`make flops-compare`: reports/compare.md, worst or range over tt and ss
at -40, 27 and 125 C):

- Four-flop scan chain, energy a shift cycle, Q on inv_1: bpsdrff_1 tt 843.2-874.7, ss 649.6-676.8; sdrff_1 tt 366.3-378.6, ss 292.0-298.2; sdfxtp_1 tt 274.7-284.9, ss 215.8-217.9 fJ. BPS-DRFF against sdrff_1 costs 122.5-131.1 % more; against sdfxtp_1 costs 200.9-210.6 % more.
- The same chain with a logic cone on every Q: bpsdrff_1 tt 843.3-880.0, ss 650.1-677.8; sdrff_1 tt 727.7-777.4, ss 544.4-563.5; sdfxtp_1 tt 627.6-646.9, ss 463.4-494.2 fJ. BPS-DRFF against sdrff_1 costs 13.2-21.6 % more; against sdfxtp_1 costs 34.4-42.8 % more.
- One flop shifting (SI toggling every cycle, the cone on Q), worst point: bpsdrff_1 277, sdrff_1 311, sdfxtp_1 295 fJ. BPS-DRFF against sdrff_1 saves 11.0 %; against sdfxtp_1 saves 6.1 %.
- Worst D-to-Q r/f: bpsdrff_1 1796/1600, sdrff_1 1114/1441, sdfxtp_1 820/1137, dfxtp_1 714/864 ps.
- Energy a cycle at 500 MHz, D toggling: bpsdrff_1 208, sdrff_1 129, sdfxtp_1 89, dfxtp_1 87 fJ; leakage, worst point, Q = 0/1: bpsdrff_1 1.525/1.405, sdrff_1 1.013/0.984, sdfxtp_1 0.455/0.525, dfxtp_1 0.411/0.389 nW; sleep, worst point: bpsdrff_1 1.199, sdrff_1 0.734 nW.
- The Liberty's clock-pin energy a cycle by mode (tt_025C_1v80, the bench's ramp, D and SI static, SAVE = RESTORE = 0): bpsdrff_1 SE = 0 89.0-89.1, SE = 1 154.8-154.9 fJ (1.74 x); sdrff_1 SE = 0 50.1-50.4, SE = 1 50.1-50.4 fJ (1.00 x).

<!-- end generated: flops-summary -->

<!-- generated: shift-breakdown (make flops-compare; make test compares it with the committed text) -->

Where the shift energy goes (`make flops-compare`: reports/shift_breakdown.md, the chain at tt_027C_1v80, a flop a shift cycle, its classes by the pfets' own supplies):

- bpsdrff_1: 213.0 fJ, chain and its inv_1 loads; clock buffers 87.9, C1/C2 generation, SE and RESTORE buffers 63.3, scan mux output (iin) 21.4, master latch 19.1, shadow latch and SQ driver 19.0, function latch and Q driver 0.3 fJ.
- sdrff_1: 92.8 fJ, chain and its inv_1 loads; clock buffers 46.3, slave latch and Q driver 16.9, scan mux output (iin) 14.4, master latch 12.7 fJ.
- bpsdrff_1 / sdrff_1: 2.30x.

<!-- end generated: shift-breakdown -->
## Layout of the repository

| folder | stage |
|---|---|
| `zipret/tech` | layers, rules (named constants with the kit's rule names), the row template |
| `zipret/devices` | nfet_01v8 / pfet_01v8 / pfet_01v8_hvt diffusion rows, width checks and folding |
| `zipret/placement` | complementary pairs chained into shared-diffusion rows (Euler path; annealing for large cells) |
| `zipret/routing` | the channel router (li1 strips, poly/li1 channel) and a maze router on met1 tracks and met2 (row cells, c12gen_1); the grid router for the flops (PathFinder on met1/met2/met3 lanes, `grid.py`) |
| `zipret/cells` | recipes (data), generators, hand-written schematics and Verilog models, gate-net pairing of a schematic, placement search |
| `zipret/checks` | DRC (Magic full, KLayout sky130A_mr), extraction, LVS, the kit XOR (klayout.db); Tcl for Magic in `checks/tcl` |
| `zipret/sim` | ngspice runner and libngspice sessions (`spice.py`), the kit's model library a section at a time (`models.py`), extracted-netlist benches, corners, proof chain, the flop bench (`flop.py`, shared with sizing) and the kit comparison (`compare.py`), leakage by operating point |
| `zipret/sizing` | the sizing loop: sizing vector and bounds, one candidate's evaluation, the search and its reports |
| `zipret/characterize` | Liberty: arcs as data, ngspice measurements (one session a cell and corner), the writer, a reader, the re-simulation check |
| `zipret/block` | OpenROAD block: netlist, Tcl for place/route/PDN/merge/STA, its verdict (`make block`) |
| `zipret/views` | LEF (cells, SITE fragment) and OpenROAD tracks |
| `tests/` | pytest sign-off; test-only code: `damage.py` (damaged copies of built files), `planted.py` and `faults/*.patch` (planted faults on a copy of the sources), bench scripts a copy runs (`prelayout.py`, `timestep_table.py`); own inputs in `cases/` |
| `lib/` | committed views: `zipret7t.lef`, `zipret7t_site.lef`, `zipret7t.tracks`, `zipret7t.v`, `zipret7t.spice`, `zipret7t__<corner>.lib` |
| `reports/` | short reports written from sign-off runs |
| `zipret/meter.py`, `zipret/unmet.py` | what each `make test` stage costs (CPU, wall, ngspice runs; `make bench-ci`) and the unmet list |


## The template

- Row 2.38 um, site `zipret7t_site` 0.46 x 2.38 (CLASS CORE, SYMMETRY Y, in `lib/zipret7t_site.lef`);
  tracks (li1/met2 0.46 pitch, met1 0.34, met3 0.68) in `lib/zipret7t.tracks`.
- met1 rails VGND (bottom) and VPWR (top), 0.48 um, centred on the row edges; signal pins on li1.
  On each rail a full-width li1 strip (0.17 um) with an mcon at every site centre (0.23 + 0.46 k):
  cells sit on the site grid and mirror about a site boundary, so the strips and contacts of any
  two cells sharing a rail coincide; sources and ties reach the strip on li1.
- Diffusion 0.235 um from the row edges (poly endcaps then sit 0.105 um from the edge: poly.2 holds
  in flipped rows); n fingers up to 0.52 um, p fingers up to 0.79 um; wider devices fold.
- A 0.6 um gate-contact channel between the rows carries one poly track and one li1 track; npc is a
  full-width band so that neighbours' npc merge; nsdm/psdm meet at one height in every logic and
  fill cell and run to the cell edges; nwell runs 0.19 um past the VPWR edge (shared with the
  flipped row). Every cell shows nsdm along its VGND edge and psdm along its VPWR edge, at least
  0.38 um (nsd.1/psd.1) deep.
- Taps: logic cells are tapless. `zipret7t__tap_1` ties the n-well (VPB) to VPWR and the substrate
  (VNB) to KAGND. Latch-up rule obeyed: LU.2/LU.3, every diffusion within 15 um of a tie; policy: tap
  cells at most 28 um apart (edge to edge of what lies between), so nothing is more than 14 um away.
  The tap's implants are swapped between two edge bands (nsdm 0 to 0.38 um, psdm 2.0 to 2.38 um, the
  logic cells' own): psdm over the substrate tie up to 0.85 um, where it stays 0.38 um from the logic
  cells' psdm, nsdm over the well tie above; the substrate tie, 0.22 um tall between the band and
  0.85 um, is 0.41 um wide for licon.7.
- Power gating by a footer: VGND is the switched (virtual) ground of a gated domain. The true,
  always-on ground KAGND never touches the rails: it runs on met3 (0.34 um wide at y = 0.51 um, met1
  track 1; a stack of mcon, via and via2 drops it to an n strip or tie) across the cells that need
  it (taps, always-on buffer, the C1/C2 generator, the retention flops), as a `KAGND` pin. met2 is
  left to the cells' own routing.
- Cells wider than the tap pitch (the flops) carry their own taps (the tap cell's ties and implants
  in a five-lane diffusion break), no more than 14 um from either edge and 28 um apart, so they
  hold LU.2/LU.3 whatever sits beside them. Their ties join VNB to KAGND and VPB to VPWR inside the
  cell; LVS merges those pairs in the reference under the port name the extraction keeps (the
  schematic itself keeps all five supplies).
  The substrate is tied to KAGND in the taps, so it stays grounded with the footer off; the n-well
  stays on VPWR (the header side is never switched).

## Cells and sign-off (measured, this run)

The two tables and the abutment array's counts below are generated: `make report` (in `make test`)
writes them from this run's drc, lvs, sim and views results into `reports/rowcells.md` and between
the `generated` comments here, and `make test` compares every figure in them with the committed text
(`zipret/figures.py`, against `git show HEAD:README.md`): a figure that changed fails, naming the
table cell and both values. Commit what the run leaves. The figures in this README's prose are
dated notes of the runs they name, not regenerated.

<!-- generated: rowcells-cells (make report; make test compares it with the committed text) -->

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

<!-- end generated: rowcells-cells -->

## Flops beside the kit

<!-- generated: rowcells-flops (make report; make test compares it with the committed text) -->

| cell | W um | area um2 | transistors | Magic DRC | KLayout DRC | LVS | sim tt/ss |
|---|---|---|---|---|---|---|---|
| zipret7t__bpsdrff_1 | 49.68 | 118.238 | 66 | 0 | 0 | match | 2/2 pass |
| zipret7t__sdrff_1 | 26.68 | 63.498 | 46 | 0 | 0 | match | 2/2 pass |
| sky130_fd_sc_hd__dfxtp_1 | 7.36 | 20.019 | 24 | - | - | - | - |
| sky130_fd_sc_hd__sdfxtp_1 | 9.66 | 26.275 | 32 | - | - | - | - |

Abutment array (6 flipped rows, the cells in another order in each row, every other cell mirrored, taps every <= 28 um): Magic 0, KLayout 0 errors. Every ordered pair of the 15 cells sharing a VPWR and a VGND rail, the upper one plain and mirrored: Magic 0, KLayout 0 errors.

<!-- end generated: rowcells-flops -->

What each column means: Magic DRC is `drc(full)` on the cell placed between two tap cells (counts
read from `drc listall`); KLayout DRC is `sky130A_mr.drc` with feol, beol and offgrid on (items in
the report database). LVS is netgen against `lib/zipret7t.spice` (hand-written topology, widths from
the recipes); for the device-less tap and fill cells, where netgen has nothing to compare, the ports
the layout joins (Magic's `.ext` equivs) are compared with the ties the schematic states. "sim" runs
ngspice (`libs.tech/combined/sky130.lib.spice`) on the Magic-extracted netlist with parasitic
capacitance at tt_025C_1v80 and ss_100C_1v60 over every input pattern and every single-input
transition, against the Verilog model run by iverilog on the same stimulus; tie cells must sit near
their rail and tap/fill cells draw almost nothing from every supply (the gates of `sim/levels.py`),
and the always-on buffer is run a second time with VGND pulled to VPWR (footer off).


## Notes on the generators

`zipret7t__c12gen_1` (C1 = SAVE + SE, C2 = SE*bclk + NSE*SAVE, and their complements) is laid out
from its hand-written netlist: each nfet is paired with the pfet on the same gate net
(`cells/pairing.py`), the pair sequence is annealed for fewest diffusion breaks and lowest channel
density (`placement/rows.py: anneal`), then the channel router runs; the first (seed, spread) of
the recipe that routes is kept. The annealer may also swap partners between devices on one gate
net, and a break where only one row's nets differ keeps the other row's diffusion continuous (no
wire for that node). It is always on (KAGND ground) with all pull-ups pfet_01v8_hvt. HVT policy:
hvtp covers each diffusion run of hvt pfets, from break middle to break middle, and stays 0.19 um
inside every cell edge, so hvtp of any two neighbours (side by side or in the flipped row) is
>= 0.38 um apart (hvtp.2); enclosing the gate by 0.18 um then caps an hvt p finger at 0.65 um. VT
changes only at a break of the p row.

Areas and delays against the kit: the tables above (ratio target 0.875 = 2.38/2.72) and
`reports/rowcells_delay.md` (`make compare`, both extracted, one load), against targets.toml's
rowcell-area and rowcell-delay limits; the unmet list says which cells miss them.

The flops are routed by the grid router (`zipret/routing/grid.py`): columns sit on lanes one met1
pitch (0.34 um) apart, so every contact and gate column owns a vertical met1 lane and an li1 column
(a gate's pad in the channel can grow over its own device to any met1 track); met1, met2 and met3
tracks (met3 clear of KAGND) form a grid whose spacing holds by construction (a landing pad blocks
the two nodes along its long axis and any other pad around it; a via2 pad all four neighbours; a
met3 wire the lanes beside it). PathFinder negotiated congestion reroutes every net each round
until no grid node is shared, within a count of rounds, and a geometric check with the channel
router's spacing test guards the model. Both routers fill a net's notches narrower than the
spacing rule and the holes its met1 or met2 rings round that are smaller than m1.7/m2.7 allow
(a grid route may meet itself round one grid cell). Not every annealing seed routes: the recipe
lists the placements it tries in order (What does not hold).

Pin chimneys (issue 39): the flops' own met1-met3 leave a block router no way down to most of
their pins, so every signal pin of a flop gets one (a recipe may name fewer in `chimneys`; a pin
left on its li1 is reached only where the flop's own metal happens to leave room): its net also
reaches a met1 node on a met3 row and climbs by a via to a met2 pad sized for via2, and the met3
node above and the lanes beside it stay empty (reserved, not drawn) so that a router coming down
from met4 has room for via2, via3 and met3 of met3.6's area between them. The pin's own met3 keeps off those
lanes too (and one more each side, met3.2 from the outside router's landing), and the path that
reaches a chimney may not run over it: a pin whose chimney its own metal covers has none, and the
cell is refused. The LEF shows that pad (and the met2 touching it) as the pin's PORT and the rest
of the pin's metal as OBS: TritonRoute takes access points from a pin's lowest layer and would
otherwise land on the li1 among the flop's own met1.
A grid recipe's spread is the number of empty lanes added at every diffusion break without a tap
(room for the chimneys' reservations).
