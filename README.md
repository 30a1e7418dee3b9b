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
yet in `make test` (the block, the kit comparison, the delay and sign-off reports, an independent
bench for every Liberty entry type). A test fails if a Make target is neither run by `make test`,
re-made and compared by it, a benchmark, nor a row of the list. `make release` refuses while the
list holds a row.

## Status

- Row cells (issue 2): all 12 generated, DRC/LVS clean, extracted netlists match their models.
- Flops (issue 3): `zipret7t__bpsdrff_1` (BPS-DRFF, 66 transistors), `zipret7t__sdrff_1` (mux-scan
  retention reference, 46: transmission-gate mux, master and slave, a balloon latch) and `zipret7t__c12gen_1` (C1/C2 generator, 22) are laid out from their
  hand-written schematics (`zipret/cells/flops.py`) and signed off like the row cells: Magic and
  KLayout DRC 0 between taps and in the abutment array, netgen "Circuits match uniquely", the
  extracted netlist (with C) matches the latch-level model (`zipret/cells/flops.v`) over every mode
  and mode change (functional, shift, capture, save, sleep with the footer off, restore) at tt and
  ss. The flops are routed by the grid router (below); they are wide (see the table and
  `zipret/cells/flops.md`): area is the next thing to win back.
- Flop devices (issue 16): every pfet of the flops is pfet_01v8_hvt (one regular-VT pfet that is off
  leaks 5-35 nW at tt 125 C, alone over the 2 nW limit); the stages on the D-to-Q path are one full
  finger (0.52 / 0.65 um); bclk's inverter, the master's input and output inverters (and sdrff_1's
  Q driver) two; an hvt pfet folds at 0.65 um. Leakage at tt 125 C (compare bench, Q = 0 / 1):
  bpsdrff_1 1.37 / 1.37 nW (from 116.7 / 56.7), sdrff_1 1.01 / 0.98 nW (from 111.3 / 56.4); sleep
  1.17 / 0.73 nW (from 38.1 / 1.9). Worst D-to-Q (ss -40 C): bpsdrff_1 1737 / 1373 ps (regular VT:
  1687 / 1561), sdrff_1 1125 / 1369 ps (1075 / 1434): within 10 % of the regular-VT cells' at all
  six points. bpsdrff_1 keeps 39.56 um; sdrff_1 26.68 um (from 25.30). The widths tried and where
  the time goes: `zipret/cells/flops.md`, Device choice.
- Proofs (issue 4, `make proofs`, in `make test`): a four-flop chain of the Magic-extracted flops
  (SQ -> SI, each Q driving an inv_1 whose output is the flop's D) shifts 1100 in, captures with the
  sequence of *A Bypassable Scan Flip-Flop for Low Power Testing With Data Retention Capability*
  (sec. II-B, Fig. 3: SE falls and rises while CLK is high), shifts 0011 in while the captured bits
  come out, takes one functional cycle, then SAVE, footer (nfet W = 4 um) off for 1 us (VGND rises
  to VPWR through 20 kohm standing for the gated block's leakage), footer on, RESTORE, clock on
  (`tests/cases/chain.stim`). Chain output and every Q are compared with the chain's Verilog model
  at every step, at tt and ss, -40/27/125 C; every Q moves < 10 % of VDD during the shift; the
  sdrff_1 chain's Q swings rail to rail. Must fail, and does, each a planted fault (below): the
  D/SI-swapped schematic placed, routed and extracted by the copy's own generator (chain at all six
  points: 64-115 mismatches; the per-cell bench at tt/ss 27 C: 41), and the shadow latch on VGND
  (chain at 125 C: SQ lost from the sleep step on). Kit comparison:
  `make flops-compare` writes `reports/compare.md` and `reports/shift_breakdown.md` (not in `make
  test`). Shift energy is taken from every supply the chain's cells draw on (VPWR, VPB, VNB, KAGND:
  the extracted flops join VPWR to VPB through their in-cell taps) over whole clock periods, with
  the gated block's 20 kohm stand-in on a source of its own that is never counted (before, the
  chain integrated VPWR alone: the stand-in's 648 fJ a cycle and the inverters, not the flops).
  Measured (four-flop chain, energy per shift cycle of the chain): with inv_1 on Q, bpsdrff_1
  628-661 fJ at tt and 500-521 fJ at ss against the transmission-gate sdrff_1's 330-346 / 262-271
  fJ, so **BPS-DRFF costs 90-92 % more** (129-139 % more than sdfxtp_1's 216-285 fJ); with a logic
  cone on every Q (inv_1, fan-out 4, two levels, 20 inverters, 2 fF a net) it saves 5.4-8.9 %
  against sdrff_1 at tt and 2.1-4.6 % at ss, and costs 0.4-10 % more than sdfxtp_1. One flop
  shifting with SI toggling every cycle and the cone on Q (`sim/flop.shift`, worst of the six
  points): bpsdrff_1 204 fJ, sdrff_1 305, sdfxtp_1 295 (BPS-DRFF saves 33 % and 31 %). *A Bypassable Scan Flip-Flop
  for Low Power Testing With Data Retention Capability* reports 68.5 % at block level (sec. III-B,
  Fig. 9): here it shows only where Q's logic is large and busy. Where it goes
  (`sim/breakdown.py`: the extracted flop's devices matched to the schematic's, each stage's pfets
  on a supply of their own, tt 27 C): bpsdrff_1 160 fJ a flop a cycle, clock buffers 70 (43 %),
  C1/C2 generation 47 (30 %, c2 alone 39: C2 follows the clock in shift), master latch and mux
  output 28, shadow latch 15; sdrff_1 82.4 fJ (1.91x less, its inv_1 included), its clock
  buffers 43. A C1/C2 generator shared by
  N flops saves at most 24 fJ a flop (N = 2), 36 (N = 4), 47 (a bank's c12gen_1); gating the idle
  function latch keeper's clock about 12 fJ. The shift path's pfets: 5 HVT (T6 and the shadow
  latch, minimum size) and 8 regular-VT (the mux, master latch and T2, shared with D -> Q).
  Every energy figure is checked against `tests/indep_energy.py`, a bench of its own (own
  stimulus reader, deck and v x i measurement, the kit's library read whole, 20 ps steps) within
  targets.toml's energy-independent 5 %: the chain 640.4 / 646.3 fJ (bpsdrff_1), 334.6 / 340.6
  (sdrff_1); the flop bench's energy within 0.6 %, its shift energy within 0.3 % (bpsdrff_1) and
  3.1 % (sdrff_1's and sdfxtp_1's); `tests/faults/one_supply.patch` (VPWR alone: -0.1 fJ) is caught. With the cone, the last
  bpsdrff_1 of the chain at ss -40 C shows Q 1.9 ns after SE falls (the step is 2 ns: 0.82 V at its
  end); the report lists it (SE -> C1 runs through the HVT NOR of the C1/C2 generator).
  Timing on the compare bench (`sim/flop.py`) and in the characterizer's setup/hold: the
  reference clk-to-Q is taken at a settled setup and hold (doubled from 1 ns, 2 ns for the
  Liberty, until clk-to-Q moves < 1 %), Q is looked for as long after the edge as D was set up
  before it, with the clock high all that time and the initialising edge given the same; each
  bisection's failing end is grown until it fails, and D's pulse is never shorter than the settled
  setup. A flop that captures always gets numbers (the AOI sdrff_1 at ss: D-to-Q 2134/1873 ps,
  where compare.md said "fail"; the transmission-gate sdrff_1 that replaced it: 1075/1434 ps, and
  1125/1369 ps with every pfet HVT); one that never does within 5 doublings (32 ns of setup) is a NoCapture
  naming cell, corner and edge. `tests/test_compare_bench.py` on damaged copies of bpsdrff_1's
  netlist: 300 fF on the mux output is measured (setup 2721/2260 ps), 400 fF on Q is measured
  (clk-to-Q 3315/2249 ps), D left unwired is reported as never capturing.
  Leakage is now read from an operating point (`zipret/sim/leak.py`): a transient sets the state,
  every node voltage at its end seeds a `.nodeset`, and `op` gives the supply currents; the old
  transient averages were integrator noise (pA to nA, larger than a small cell's leakage).
- Sizing loop (issue 5, `make size`): `zipret/sizing/` varies the widths of the flop's role groups
  (`flops.GROUPS`: clock, mux, main latch input, master driver, T1, T2/T3, function latch, Q driver,
  shadow latch; n and p each, bounded by the template: each group keeps the finger count its
  schematic width folds into, a finger n <= 0.52, hvt p <= 0.65 um, on a 0.01 um grid; anything
  else is refused by name). VT is no variable: every pfet is HVT (`cells/flops.md`, Device choice). Each candidate is regenerated, checked (Magic and KLayout
  DRC between taps, netgen LVS against the schematic with its widths), extracted with C and measured
  at tt -40/27/125 C (D-to-Q by setup bisection + clk-to-Q, hold, energy, scan-shift energy with
  the logic cone on Q, leakage, sleep leakage; objectives D-to-Q, energy, shift energy, leakage,
  area); a dirty or unroutable candidate is rejected, never scored. The front regenerated with the
  shift energy and every pfet HVT: 13 of 24 sizings, D-to-Q 830-1025 ps, energy 172.0-182.0 fJ, shift
  energy 229.0-235.1 fJ (sdfxtp_1 on the same bench: 294.8), leakage 1.21-1.41 nW (from 68-117 nW
  with regular-VT pull-ups); mean evaluation 205 CPU-s. Sizing #4 was rejected for DRC: the grid
  router left a met1.2 spacing error (Magic 8, KLayout 2) that the recipe's sizing does not have. Search: the recipe + scrambled Sobol
  points, then seeded evolutionary front updates (Dirichlet weights pick a parent, move towards a
  front member, Gaussian step). Results are cached by sizing. Output: `reports/pareto.{md,csv,png}`.
  Cost of one evaluation (CPU, tools included): ngspice 27 s for the three temperatures (mean of the
  last `make size`; from 331 s in 57 decks: the timing is one libngspice session a temperature,
  `sim/flop.py`), layout and checks 16-113 s (mean 39; the grid router's time varies with the
  sizing); `make bench-size`: 49 s (18 layout + 32 ngspice).
  `make size-check` (in `make test`) reruns the first rows (the recipe and the first Sobol point:
  layout, checks, extraction, simulation) and requires the same sizings and every metric within 1 %
  of `reports/pareto.csv`. Sleep leakage is defined so that it has one answer: clock stopped high,
  SAVE pulse, then the switched domain collapsed (VGND driven to VPWR, where a long sleep leaves it)
  and the current from VPWR, VPB and VGND into the true ground by operating point, with the shadow
  latch's SQ checked to still hold the saved value. Every leakage op is seeded from a transient held
  for 1 s (Gear integration, 1 ms steps): seeded at 20 ns, nodes that only leakage sets (stacks, the
  collapsed domain) were far from their DC values and the op could fall into the latch's other
  state (a candidate whose shadow latch held 1 for 20 ms of transient read 0 in the op). The old
  floating-VGND figure is why the rerun was out of CI (22366 nW against 26.4 nW on a clean clone).
  The rule that picks the recipe's sizing is in `reports/pareto.md`; it keeps the recipe's own sizing.
- Liberty checked entry by entry (issue 17): an independent re-simulation (`characterize/resim*.py`,
  its own decks and measurements, what to simulate read from the file) checks every entry type at
  two table points an arc at all five corners, 454 entries a corner, within 5 % (targets.toml:
  liberty-entries); the largest error per type over the corners: delays 0.65 %, transitions 2.0 %,
  output energies 3.4 %, clock-pin energy 4.4 %, setup 2.0 %, hold 2.6 %, pulse widths and the
  SAVE/RESTORE constraints 0.6 %, capacitance 2.6 %, leakage 2.4 %. Damaged copies (a factor 2,
  swapped edges, setup for hold, a best state for the worst, swapped pulse widths) each fail alone.
- Liberty (issue 6, `make characterize`; checked by `make liberty` in `make test`):
  `zipret/characterize/` characterizes every cell on its Magic-extracted netlist with ngspice at
  tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95, tt_n40C_1v80 and tt_125C_1v80 into
  `lib/zipret7t__<corner>.lib`: NLDM delay/transition 5 slews (0.01-1.5 ns) x 5 loads (0.5-181 fF x
  drive), internal energy tables, clock-pin energy, input capacitance, leakage per state (by
  operating point; a flop's states name every input and Q, its retained copy taken at its worse
  value; cell_leakage_power their mean), an arc for each sensitising state of the other inputs where
  there are several (`when`; c12gen_1's differ by up to 27 %), a flop's clock-pin energy the worst over
  its data vectors (bpsdrff_1's is 40 % higher with SE = 1),
  setup/hold (1 x 1 tables at 0.1 ns slews) for D, SI and SE against CLK, each the worst over its
  side cases (every combination of the other two in which the pin decides an output that changes,
  `characterize/arcs.py: constraint_cases`; the case named beside the value) and named by the pin's
  own transition (a hold of a captured 1 is the pin falling: fall_constraint), input capacitance the
  worst over the states in which the pin is used, each from its own operating point (a flop's: SAVE
  = RESTORE = 0; for those two, the clock high; bpsdrff_1's SI: 8.9 fF with SE = 1, 2.0 fF with SE =
  0), energy read from a charge meter on the supply (an `integ` of its current was 3.4 % low on a
  small light-load energy), min_pulse_width on CLK (high and low), SAVE's hold after the last CLK rise and RESTORE's setup
  before CLK resumes (falls), bpsdrff_1's SE -> Q arc (Q takes the main latch's value when SE falls
  with CLK high; the worst over D and SI), power_down_function on every output, pg_pin
  groups (KAGND as backup_ground) with related power/ground pins on every pin, ff groups (two for
  bpsdrff_1: Q and SQ have different capture conditions), `retention_cell`/`retention_pin`. What
  Liberty cannot say (the SAVE/RESTORE sequence with the clock stopped and the footer off, SQ
  following the main latch when SAVE rises with CLK low) is in
  each file's header. `make liberty` re-characterizes into build/char/lib and requires equality with
  the committed files, has OpenSTA and Yosys read each file, and re-simulates every entry type
  (delays, transitions, internal energy, setup/hold, pin capacitance, leakage) at two table points
  an arc with an independent bench that reads what to simulate from the file itself
  (`characterize/resim.py`: worst cases over side states, within 5 % of the simulation).
  One cell at one corner is one libngspice session (`sim/spice.py: Session`, one circuit a worker
  process): one instance, loaded and expanded once, every table point a transient of its own with
  its sources and load changed by `alter`, setup/hold by bisection on the same circuit. The decks it
  replaces (25-30 instances each, a deck a bisection round) spent 58 of a clock table's 92 s expanding
  subcircuits. Time step: ngspice's truncation-error control tightened (trtol 0.1, reltol 3e-5) and
  at most 50 ps (5x the smallest slew); buf_2's table corners are within 0.32 % of a 0.25 ps run,
  where the old 20 ps rule was 57 % off (a light-load transition; `tests/test_timestep.py` requires
  1 % and that the old rule fails it). A fixed 2 ps step also converges (0.58 %) at 14x the time
  points; a step tied to each point's own slew does not (672 %: a buffer's output edge is as fast at
  a slow input). Five corners with the worst cases over side inputs, states and vectors, the
  pulse widths, retention constraints and the SE arc: 81 CPU-min at -j 8 (10.9 min); in `make test` each
  corner's check (re-characterization and the independent re-simulation) costs 1160-1280 CPU-s.
- Block (issue 6, pending): `zipret/block/` (structural netlist of every cell, OpenROAD Tcl for
  floorplan, taps, PDN with KAGND met3 stripes over the cells' KAGND band and met4 straps, place,
  route, merge with Magic, DRC, LVS, OpenSTA, KLayout picture; `make block`). It does not route yet.
  The LEF now gives a signal pin its own-net met1-met3 in its PORT and lists the cut layers (mcon,
  via, via2) as OBS (the LEF-vs-layout check follows the added metal to the labelled pin). Still
  open: TritonRoute cannot reach five li1 pins that other nets' met1 boxes in (buf_2/A, buf_4/A,
  aobuf_2/A, bpsdrff_1/CLK, sdrff_1/SI), and the cells' rail contacts sit off the 0.46 um grid, so
  flipped neighbours' contacts collide on a shared rail. Fixes for both, measured on the block
  (every pin reachable, 38 router violations left at bpsdrff_1's pins), wait in
  `wip/block-pin-access.patch` (see `wip/README.md`): they change every cell's GDS and land with a
  re-characterized Liberty and sizing front. Its acceptance tests
  (`zipret/block/acceptance_test.py`, `make block-accept`) join `make test` when it routes.
- Gates (issue 14): every limit that passes or fails has a case just inside and just past it, on
  each side, in `make test`, on damaged copies in build/ checked by the functions that sign off the
  real cells. `tests/test_gates_layout.py`: DRC spacing (li1, poly; a row cell and bpsdrff_1), width
  (met1 rail), enclosure (li1 over licon, met1 over mcon), implant (psdm spacing: KLayout only, Magic
  rebuilds implants), latch-up (a diffusion 14.985 um from the tap passes, 15.015 um fails in Magic's
  LU.2/LU.3; 15.000/15.005 with a stretched filler), LVS width +-5 nm (0.42, 0.79 and 1.04 um
  devices: the kit's netgen setup allows 1 % on w, which let 5 nm through above 0.5 um, so
  `checks/tcl/lvs_setup.tcl` holds the cells' devices to 0.01 %), broken and added ties of tap/fill
  cells, and the kit XOR (KLayout's, cases built with klayout.db; over every whole-site offset and kit
  cells one site narrower or wider: a kit cell as it lies and padded by a site, and a zipret7t cell
  shifted by a site, are found equal; a kit cell with met1 added to 9.1 % / 11.0 % of the union is
  caught / passes; a pair's two orders give the same ratio).
  `tests/test_gates_views.py`: a LEF pin shifted by 5 nm or 1 nm, dropped, added, its DIRECTION or USE
  changed (the LEF check now compares pins, directions and uses with the recipe); the views and
  Liberty equality with one changed digit; OpenSTA, Yosys and OpenROAD each fed a broken file; the
  kit path `$PDK_ROOT/nokit`. `tests/test_gates.py`: logic levels at 19/21 % and 79/81 % of VDD and
  tie cells at 4/6 % and 94/96 % (ideal sources in a damaged copy of the extracted netlist, run
  through the sign-off bench), tap/fill supply current 9/11 pA, Q stillness 9/11 %, the reference's
  toggle 79/81 %, VGND in sleep 0.89/0.91 VDD, a held state 9/11 %, the one-arc re-simulation 9/11 %
  high and low (the error is now taken relative to the simulation), the sizing rerun +-0.9/1.1 %,
  the Liberty tables' span and shape, and the unmet list and release gate. The voltage gates have one
  definition each (`sim/levels.py`), shared by every bench.
- Runs: no limit in seconds anywhere (a tool is bounded by its own counts: ngspice's stop time,
  iteration limits and smallest step, TritonRoute's `-droute_end_iter`); one ngspice runner
  (`sim/spice.py`: `ngspice -n -b`, no user init file, or a libngspice `Session`); one ngspice thread
  (this ngspice runs two OpenMP threads and ignores OMP_NUM_THREADS: every deck's `.control` starts
  with `set num_threads=1`, written by `spice.control`, and the runner refuses a deck without it; a
  session sets it first); the kit's model library read one section at a time (`sim/models.py`:
  `.lib sky130.lib.spice tt` makes ngspice read every section's includes, 3.9 s of CPU a deck; a file
  in build/models/ with the kit's tt section alone, its includes pointing at the kit, 0.13 s, the same
  numbers: `tests/test_spice.py`); one run folder a characterization job;
  TritonRoute with a fixed `-or_seed`; the extracted netlists in a canonical order (ext2spice wrote the
  parasitic capacitors in another order from run to run, and a Liberty value moved in its fifth
  digit); `.gitignore` hides every generated type.
- Planted faults (`tests/faults/*.patch`, `tests/planted.py`): a fault in the sources is a unified
  diff that its must-fail test applies (`patch -p1`, no fuzz) to a copy of the sources in
  build/faults/<tag>/, and the cell, bench or characterizer is run from that copy (its own build/);
  the working tree is never patched and nothing in `zipret/` knows of a fault. `swap_d_si.patch` and
  `shadow_on_vgnd.patch` (the flop schematic) fail the
  pre-layout bench and the proofs as above; `coarse_timestep.patch` (the characterizer's old 20 ps
  rule) fails the time-step convergence test (the 0.25 ps reference is itself a patch,
  `tests/cases/fine_timestep.patch`). `tests/test_planted.py`: every patch applies to a copy (the
  working tree unchanged) and is planted by a test; a stale patch stops its test naming itself.
  Damaged copies of built files (GDS, LEF, Liberty, netlists) come from `tests/damage.py`.
- LVS alone (`tests/test_lvs_alone.py`, on buf_2 and bpsdrff_1, the layout as built, Magic and
  KLayout DRC 0 shown in every case): netgen compares a property by pd = 2|a - b| / (a + b) and
  fails it when pd > the tolerance (0.0001 for w and l in `checks/tcl/lvs_setup.tcl`); a reference
  device at pd = 1.05 x the tolerance, above and below, for w and for l, fails with one property
  error ("delta=0.0105%, cutoff=0.01%", topology still matching), at 0.95 x it passes (buf_2 XMN0:
  w 0.52 -> 0.5200546 / 0.5200494 um). netgen matches a top cell's pins by name only ("Cell pin lists
  are equivalent" in any order), but the SPICE view is instantiated by position, so `lvs()` also
  compares the cell inside a wrapper that instantiates it by position (`checks/lvs.py`): A/X of
  buf_2 or D/SI of bpsdrff_1 swapped in the reference's `.subckt` line end in "Top level cell failed
  pin matching" with the two pins marked **Mismatch**. That check found the flops' schematics listing
  Q/SQ after the supplies while the layouts list them after the inputs: `lib/zipret7t.spice` now
  gives every cell's ports in the layout's order (inputs, outputs, supplies).
- Reports in CI (issue 29): `make test` runs `make flops-compare` (after the proofs, on their
  worker), `make compare` and `make report` (after drc/lvs/sim/views, on their worker), each metered;
  reports/compare.md, shift_breakdown.md, rowcells_delay.md and rowcells.md are this run's, and the
  unmet list reads D-to-Q, hold, the energy and sleep ratios, the row-cell delay and the run's wall
  minutes from this run's files. targets.toml holds rows for bpsdrff_2, bpsdrff_4, the dual-edge and
  the SCK scan flops, and "make test within 60 minutes". The Liberty check runs a corner at a time
  (`make liberty CORNER=...`, a netlist folder each), the five side by side on the workers instead
  of one after another on one (it was the critical path: 888 s of one worker). `make size-check`
  also replays the loop from the committed table: its Sobol start and both front updates must
  propose the committed sizings in order (no evaluation). `make bench-ci` times a yardstick on the
  same host (one inv_1 Magic extraction and one inv_1 5x5 table through libngspice) and gives the
  run in yardstick units.
- Reports against the committed text: after the stage that writes it, every figure of a report and
  of the generated tables below is compared with `git show HEAD:<file>` (`zipret/figures.py`):
  rowcells.md and this README's tables after `make report`, rowcells_delay.md after `make compare`,
  compare.md and shift_breakdown.md after `make flops-compare`, pareto.md written again from the
  committed pareto.csv with this run's kit flops (the flops-compare bench at the loop's three
  corners) into build/reports/pareto.md, the unmet list once it is written (Makefile); `make
  bench-ci` compares ci-cost.md. A changed figure fails naming the file, line, table row and column
  and both values; a changed word or an added or dropped line fails too. HEAD, not the working tree:
  the stages write in place, so after one run the working tree holds that run's text. Commit what
  the run leaves in reports/ and README.md. Not compared (targets.toml, `unrepeatable`, each with its
  reason): CPU and wall seconds (ci-cost.md's "CPU s" and "wall s" and the minutes and yardsticks
  under them, rowcells.md's step wall times, the unmet list's test-minutes), the commit and date
  bench-ci cloned, and the make size run's CPU time an evaluation and worker count. pareto.csv's
  rows: `make size-check` reruns the first two (same sizings, every metric within 1 %); the others
  and pareto.png are written by `make size` alone.
- Verdicts item by item (issue 28): every check over several items judges each item on its own and
  names it, and a planted case fails exactly one item while the rest pass, on each side and for
  each term (`tests/test_verdicts.py`, fed values; the real benches in `tests/test_gates.py`):
  the chain (`proofs.chain_faults`: count, mismatch, each Q still / each Q toggling, footer off);
  the sign-off simulation (`signoff.sim_faults`: every cell at every corner run, measured,
  matched; an inverter weak at ss alone fails the real bench at ss only); DRC (each cell, the
  array, Magic and KLayout each) and LVS (each cell); the Liberty comparison of one corner of five
  (ss, ff) and one view file of five; the re-simulation verdict over two cells with one bad; one
  tap supply alone through the real bench, and a supply not measured; each term of the OpenSTA,
  Yosys and OpenROAD read checks. Every worst, least or greatest value is tested on unequal inputs
  in both orders (`tests/test_extremes.py`: compare's worst over six points and its D-to-Q as one
  point's sum, Magic's count, the row-cell delay's worse edge, Liberty leakage clamp and mean, the
  unmet figures, the sizing summary, front and choice, the push-out search, the XOR's closest
  offset two sites away). Just-past cases for the capture level, the held-state band's outer
  sides, the 10 % push-out, the compared-count minimums, the sizing bounds at and past both ends, a
  candidate rejected for DRC or LVS, a file older than the run, the block's 0.0 ns slack (it read
  unmet: `0.0 or -1`). The sizing rerun compares the front flag among the rows it reruns.
- CI damage catches (spacing cut, only contact removed, inner node cut, asymmetric inputs swapped,
  LEF pin moved, a Liberty delay halved) and the XOR against the kit (issue 7) run on row cells and
  flops. The XOR is KLayout's (`checks/xor.py`: klayout.db 0.30.8, the KLayout binary's version;
  Region XOR and union of diff 65/20, poly 66/20 and met1 68/20, areas in whole 1 nm^2 units; our
  cells read from the GDS write_gds streams, the kit's where it lies): closest pair zipret7t__inv_2
  against sky130_fd_sc_hd__inv_2, XOR 1.904 um2 = 39.9 % of their union (gate: 10 %), the same pair
  and ratio as the gdstk booleans it replaced (486 pairs, ratios within 4.4e-16). compare_all() took
  1.3-2.3 s (median 2.0 s) against gdstk's 2.3-3.4 s (median 2.7 s), nine runs each on one core.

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
| `zipret/block` | OpenROAD block: netlist, Tcl for place/route/PDN/merge/STA (pending, see Status) |
| `zipret/views` | LEF (cells, SITE fragment) and OpenROAD tracks |
| `tests/` | pytest sign-off; test-only code: `damage.py` (damaged copies of built files), `planted.py` and `faults/*.patch` (planted faults on a copy of the sources), bench scripts a copy runs (`prelayout.py`, `timestep_table.py`); own inputs in `cases/` |
| `lib/` | committed views: `zipret7t.lef`, `zipret7t_site.lef`, `zipret7t.tracks`, `zipret7t.v`, `zipret7t.spice`, `zipret7t__<corner>.lib` |
| `reports/` | short reports written from sign-off runs |
| `zipret/meter.py`, `zipret/unmet.py` | what each `make test` stage costs (CPU, wall, ngspice runs; `make bench-ci`) and the unmet list |

## The template

- Row 2.38 um, site `zipret7t_site` 0.46 x 2.38 (CLASS CORE, SYMMETRY Y, in `lib/zipret7t_site.lef`);
  tracks (li1/met2 0.46 pitch, met1 0.34, met3 0.68) in `lib/zipret7t.tracks`.
- met1 rails VGND (bottom) and VPWR (top), 0.48 um, centred on the row edges; signal pins on li1.
- Diffusion 0.235 um from the row edges (poly endcaps then sit 0.105 um from the edge: poly.2 holds
  in flipped rows); n fingers up to 0.52 um, p fingers up to 0.79 um; wider devices fold.
- A 0.6 um gate-contact channel between the rows carries one poly track and one li1 track; npc is a
  full-width band so that neighbours' npc merge; nsdm/psdm meet at one height in every logic cell and
  run to the cell edges; nwell runs 0.19 um past the VPWR edge (shared with the flipped row).
- Taps: logic cells are tapless. `zipret7t__tap_1` ties the n-well (VPB) to VPWR and the substrate
  (VNB) to KAGND. Latch-up rule obeyed: LU.2/LU.3, every diffusion within 15 um of a tie; policy: tap
  cells at most 28 um apart (edge to edge of what lies between), so nothing is more than 14 um away.
  The tap's implants are swapped and their boundary sits at 0.85 um so that nsdm always shares an edge
  with its neighbours' and psdm stays 0.38 um from theirs.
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
| zipret7t__bpsdrff_1 | 39.56 | 94.153 | sky130_fd_sc_hd__sdfxtp_1 | 26.275 | 3.583 | 72 | 0 | 0 | match | 2/2 pass |
| zipret7t__sdrff_1 | 26.68 | 63.498 | sky130_fd_sc_hd__sdfxtp_1 | 26.275 | 2.417 | 50 | 0 | 0 | match | 2/2 pass |

<!-- end generated: rowcells-cells -->

## Flops beside the kit

<!-- generated: rowcells-flops (make report; make test compares it with the committed text) -->

| cell | W um | area um2 | transistors | Magic DRC | KLayout DRC | LVS | sim tt/ss |
|---|---|---|---|---|---|---|---|
| zipret7t__bpsdrff_1 | 39.56 | 94.153 | 66 | 0 | 0 | match | 2/2 pass |
| zipret7t__sdrff_1 | 26.68 | 63.498 | 46 | 0 | 0 | match | 2/2 pass |
| sky130_fd_sc_hd__dfxtp_1 | 7.36 | 20.019 | 24 | - | - | - | - |
| sky130_fd_sc_hd__sdfxtp_1 | 9.66 | 26.275 | 32 | - | - | - | - |

Abutment array (3 flipped rows, every cell plain and mirrored, taps every <= 28 um): Magic 0, KLayout 0 errors.

<!-- end generated: rowcells-flops -->

What each column means: Magic DRC is `drc(full)` on the cell placed between two tap cells (counts
read from `drc listall`); KLayout DRC is `sky130A_mr.drc` with feol, beol and offgrid on (items in
the report database). LVS is netgen against `lib/zipret7t.spice` (hand-written topology, widths from
the recipes); for the device-less tap and fill cells, where netgen has nothing to compare, the ports
the layout joins (Magic's `.ext` equivs) are compared with the ties the schematic states. "sim" runs
ngspice (`libs.tech/combined/sky130.lib.spice`) on the Magic-extracted netlist with parasitic
capacitance at tt_025C_1v80 and ss_100C_1v60 over every input pattern and every single-input
transition, against the Verilog model run by iverilog on the same stimulus; tie cells must sit within
5% of their rail, tap/fill cells must draw under 10 pA from every supply, and the always-on buffer is
run a second time with VGND pulled to VPWR (footer off).

CI this session (`.ci/run`, clean clone, empty HOME, 8 cores): 293 passed in 9.4 min wall, 34.3
CPU minutes (drc 62 / 32 s, lvs 6 / 3, sim 48 / 25, views 2 / 1, proofs 217 / 125, liberty 1023 /
537, size-check 146 / 111, other tests 534 CPU-s: the planted faults run from copies and count
there); two hours later the same host ran the identical tests 1.7-1.8x slower (test_kit_xor 1.35 ->
2.24 s, the section-library test 4.2 -> 7.5 s), and e5afaed took 297 passed, 15.5 min wall, 60.7
CPU minutes (liberty 1716 / 887, same 65 decks + 55 sessions): about 35 CPU minutes at the earlier
speed. Compare CPU minutes on one host at one time.

What CI costs (issue 15; `make bench-ci`, `reports/ci-cost.md`): `make test` in a clean clone of
a7f0d47 on this machine (8 cores, 4 pytest workers x `-j 2`): 249 passed, **33.3 CPU minutes**
(from 264 at adede6e), 8.9 min wall. Per stage, CPU / wall / ngspice decks + sessions: drc 64 s /
34 s, lvs 6 / 3, sim 47 / 24 / 34 decks, views 2 / 1, proofs 426 / 236 / 22, liberty 1035 / 531 / 65
+ 55 (five corners re-characterized, the critical path), size-check 164 / 127 / 54 + 6, the other
tests 254 CPU-s. What was cut: ngspice's second OpenMP thread (up to +50 % CPU, no wall time), the
model library read whole (3.9 s a deck, every deck), the characterizer's multi-instance decks (most
of their time subcircuit expansion) and its deck a bisection round, the comparison bench's deck a
halving. On two cores (`taskset -c 0,1`, so nproc is 2: 2 workers x `-j 1`), `.ci/run` on a clean
clone of b1ea00d with an empty HOME: 252 passed, 18.5 min wall, 34.1 CPU minutes (user 1983 s + sys
64 s), liberty 1086 s wall, the critical path. The pre-layout
flop benches (`tests/test_flops_prelayout.py`: the schematics against the Verilog model at tt and
ss, the planted faults) now cost 38 CPU-s in all and are kept whole: they prove the schematic
apart from its layout.

`zipret7t__c12gen_1` (C1 = SAVE + SE, C2 = SE*bclk + NSE*SAVE, and their complements) is the first
cell laid out from its hand-written netlist rather than a pair list: each nfet is paired with the pfet
on the same gate net (`cells/pairing.py`), the pair sequence is annealed for fewest diffusion breaks
and lowest channel density (`placement/rows.py: anneal`), then the channel router runs; the first
(seed, spread) that routes is kept (seed 2, spread 0.3: 5 breaks, 22 devices, 15.18 um). The annealer may also swap partners
between devices on one gate net, and a break where only one row's nets differ keeps the other
row's diffusion continuous (no wire for that node). It is always on (KAGND ground) with all
pull-ups pfet_01v8_hvt. HVT policy: hvtp covers each diffusion run of hvt pfets, from break middle
to break middle, and stays 0.19 um inside every cell edge, so hvtp of any two neighbours (side by
side or in the flipped row) is >= 0.38 um apart (hvtp.2); enclosing the gate by 0.18 um then caps an
hvt p finger at 0.65 um. VT changes only at a break of the p row.

Areas against the kit (ratio target 0.875 = 2.38/2.72): inverters, buffers, tie and fill cells meet
it; aobuf_2 (1.09x: its KAGND source pads take the lower met1 level) and tap_1 (two sites: the tap
implants' 0.125 um enclosures need them) do not yet. Delay against the kit on one bench
(`make compare`, both extracted, 4 fF): `reports/rowcells_delay.md`; inverters are 5 to 12 % slower
on the falling edge (n fingers 0.52 um against the kit's 0.65 um), buffers are faster.

The flops are routed by the grid router (`zipret/routing/grid.py`): columns sit on lanes one met1
pitch (0.34 um) apart, so every contact and gate column owns a vertical met1 lane and an li1 column
(a gate's pad in the channel can grow over its own device to any met1 track); met1 (5 tracks),
met2 (7) and met3 (2 tracks clear of KAGND) form a grid whose spacing holds by construction (a
landing pad blocks the two nodes along its long axis and any other pad around it; a via2 pad all
four neighbours; a met3 wire the lanes beside it). PathFinder negotiated congestion reroutes every
net each round until no grid node is shared, and a geometric check with the channel router's
spacing test guards the model. Measured (`python -m zipret.cells.search`-style runs, this session):
sdrff_1 routes for 8 of 9 annealing seeds that admit a tap plan (5-29 s each), bpsdrff_1 for 2 of 6
(22-46 s), the others stop at 1-40 shared nodes after 300 rounds.

