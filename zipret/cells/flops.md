# First-release flops: design notes (schematics in `flops.py`, models in `flops.v`)

Status (2026-12-17, every pfet HVT): both flops are laid out from these schematics and signed off
(Magic and KLayout DRC 0 between taps and in the flipped abutment array, netgen "Circuits match
uniquely", extracted netlist with C against the latch-level model over every mode at tt and ss).

| cell | transistors | W um | area um2 | in-cell taps | placement (seed) | route |
|---|---|---|---|---|---|---|
| zipret7t__bpsdrff_1 | 66 (72 fingers) | 39.56 | 94.15 | 2 | 3 | grid router |
| zipret7t__sdrff_1 | 46 (50 fingers) | 26.68 | 63.50 | 0 (narrower than the tap pitch) | 2 | grid router |
| sky130_fd_sc_hd__sdfxtp_1 | 32 | 9.66 | 26.28 | - | - | - |
| sky130_fd_sc_hd__dfxtp_1 | 24 | 7.36 | 20.02 | - | - | - |

*A Bypassable Scan Flip-Flop for Low Power Testing With Data Retention Capability*,
sec. III-A, counts 68 transistors in its BPS-DRFF and 52 in the conventional data retention scan
flip-flop (SDRFF) it compares against; why ours differ is under each cell below.

How the layout got there:
- The channel router (one li1 track and one poly track in the channel, a maze on met1/met2 for the
  rest) never routed either flop: its met1 access beside the pins ran out (sessions 1-3).
- The grid router puts every column on a 0.34 um lane (contact to gate 0.34 instead of 0.215, a
  diffusion break two lanes), joins every net through metal on a met1/met2/met3 grid whose spacing
  is legal by construction, and negotiates congestion (PathFinder) with every net rerouted every
  round. With KAGND on met2, sdrff_1 routed for 3 of 12 seeds and bpsdrff_1 for none (6-118 nodes
  left shared); moving KAGND to met3 gave met2 its seven tracks back (sdrff_1: 8 of 9 seeds); met3
  rows 3 and 5 as routing tracks then routed bpsdrff_1 (seeds 2 and 3 of 6).
- The lanes cost area: a gate pitch of 0.68 um against the channel router's 0.43, and the cells are
  wider than the 28 um tap pitch, so each carries two taps (five-lane breaks). bpsdrff_1 is 1.96x
  the specification's limit (48 um2, figure bpsdrff-area of `targets.toml`), sdrff_1 1.93x
  (42 um2, sdrff-area). Ways back, in order of expected gain: two lanes between a gate and a
  contact only where a column needs its own lane, series stacks without a contact at the 0.36 um
  poly pitch, and fewer breaks from a placement cost that sees pads.

## Proof benches (`make proofs`; measured 2026-12-16)

Four Magic-extracted flops in a chain, each Q driving an inv_1 whose output is its D, 2 fF more on
each Q, `tests/cases/chain.stim`, ngspice against the chain's Verilog model at every step:

| | tt -40/27/125 C | ss -40/27/125 C |
|---|---|---|
| bpsdrff_1 chain: mismatches / compared | 0/153 each | 0/153 each |
| bpsdrff_1: largest Q move while shifting (mV) | 41 / 46 / 50 | 27 / 32 / 40 |
| sdrff_1 chain: mismatches / compared | 0/167 each | 0/167 each |
| sdrff_1: Q swing while shifting (mV) | 1830 / 1821 / 1812 | 1628 / 1614 / 1601 |
| VGND at the end of the 1 us sleep (V) | 1.80 | 1.60 |
| chain energy per shift cycle, bpsdrff_1 / sdrff_1 (fJ) | 637.9/643.9, 636.6/640.9, 634.9/640.9 | 503.0/507.5, 501.6/505.0, 499.8/505.1 |
| D/SI-swapped copy, chain mismatches | 64 / 64 / 115 | 107 / 72 / 105 |
| shadow latch on VGND, chain mismatches at 125 C | 1 (SQ lost in sleep) | 1 (SQ lost in sleep) |

What these say:
- Q stays still during shift (< 3 % of VDD), and the retained state comes back after 1 us with
  the footer off at every point.
- The shift-energy saving of BPS-DRFF over the reference on this bench is small (0.7-1.1 %), not
  the 68.5 % that *A Bypassable Scan Flip-Flop for Low Power Testing With Data Retention Capability*
  reports in sec. III-B (Fig. 9), which is the average scan-shift power of a whole AES-128 core:
  here Q drives one inv_1, so the combinational activity the BPS-DRFF saves is tiny beside the two
  flops' own clock and internal energy (the BPS-DRFF's C1/C2 generator and clock buffers toggle on
  every shift cycle). A load standing for a real logic cone on Q is the next bench to add before
  quoting a block-level figure.
- The shadow-on-VGND copy loses the shadow latch's output in sleep (SQ reads 0 V where the model
  holds 1) but its Q comes back after RESTORE: the floating shadow node keeps its level through 1 us
  (its junction leaks to the always-on substrate), so the copy fails the retention bench on SQ only.

## zipret7t__bpsdrff_1 (66 transistors; 68 in *A Bypassable Scan Flip-Flop for Low Power Testing With Data Retention Capability*, sec. III-A)

The text we have of that document carries the caption of Fig. 1 (the schematic) but not the
drawing, so the schematic is drawn from the text of sec. II: eqs. (1) and (2) for C1 and C2, and
II-A (functional mode), II-B (test mode) and II-C (data retention sleep mode), which name the
switches T3 to T6 (T1 and T2 are not named in the text; those names are ours). The count of 68 is
stated in the text of sec. III-A, not read from Fig. 1.

| devices | role | supply |
|---|---|---|
| `ise` | NSE = !SE | always-on (KAGND), HVT pull-up |
| `ick1`, `ick2` | nclk = !CLK, bclk = !nclk (the clock as the secondary latches see it) | always-on |
| `c1` (NOR2) + `c1i` | C1N = !(SAVE + SE), C1 = SAVE + SE, eq. (1) | always-on, HVT |
| `c2` (AOI22) + `c2i` | C2N = !(SE bclk + NSE SAVE), C2, eq. (2) | always-on, HVT |
| `irs` | RN = !RESTORE | always-on, HVT |
| `mxd`, `mxs` | scan mux (transmission gates): D when SE = 0, SI when SE = 1 | switched (VGND) |
| `iin` | input inverter into the main latch | switched |
| **T1** | main latch input switch, open while CLK = 0 | switched |
| `im`, `ifb` | main latch forward inverter (drives mo) and feedback inverter | switched |
| `Tfb` | main latch feedback switch, closed while CLK = 1 | switched |
| **T4** | second switch in the main latch feedback: RESTORE cuts it | switched |
| **T5** | restore switch: the shadow latch (sb) writes the main latch while RESTORE = 1 | switched |
| **T2** | secondary-side clock switch (open while CLK = 1) feeding node t | switched |
| **T3** | function latch select, on while C1 = 0 | switched |
| `if`, `kf` (tri-state, enabled by nclk OR C1), `iq` | function secondary latch and Q driver | switched |
| **T6** | shadow latch select, on while C2 = 1 | always-on gate drive, HVT p |
| `is`, `ks` (tri-state, enabled while C2 = 0), `isq` | shadow secondary latch and SQ driver | always-on, HVT |

Choices that sec. II leaves open, and why:
- bclk in eq. (2) is taken in phase with CLK (the inverse of the first clock inverter's output).
  Taken literally as !CLK, the shadow latch would open together with the main latch in test mode
  (a race through the scan chain), and eq. (2) would give C2 = 1 in save with T6 then closed,
  contradicting "SAVE transitions high, thereby turning on T6" (sec. II-C).
- The clock is stopped high for save, sleep and restore: the main latch then holds the state and
  drives it (mo) to both secondary latches; RESTORE writes the main latch and, with CLK high and
  C1 = 0, the function latch follows, so Q is back before the clock resumes.
- T3 and T6 sit behind one clocked switch T2 instead of being gated clocks themselves: C1/C2 come
  three to four gate delays after CLK, and a secondary latch that closed that late would race the
  main latch opening on the falling edge. Behind T2 they only select.
- "C1 is used to isolate the shadow secondary latch in the functional mode" (sec. II) is realised
  by C1 = 0 keeping T3 on and, with C2 = 0, T6 off and the shadow keeper on; in test mode C1 = 1
  turns T3 off (Q still).
- The restore path is T5 from sb (= !state) into the main latch node m (= !state); T4 opens the
  main feedback during restore so T5 does not fight it.
- Supplies: what must work with the footer off (C1/C2, RESTORE buffer, T6 gate drive, shadow latch,
  SQ driver) pulls down to KAGND; the main and function latches and Q pull down to VGND. Every pfet
  is HVT (Device choice, below).
- 66 rather than 68 devices: the scan mux is two transmission gates and NSE is shared with C2.

## zipret7t__sdrff_1 (46 transistors; 52 in the SDRFF of *A Bypassable Scan Flip-Flop for Low Power Testing With Data Retention Capability*, sec. III-A)

That section compares its BPS-DRFF with a conventional data retention scan flip-flop (SDRFF) of
52 transistors from a foundry library; the text gives no schematic of it, so sdrff_1 is our own
design: the conventional mux-scan retention flop, as a kit scan flop is built, plus a balloon latch.
- `mxd`, `mxs`: a transmission-gate scan mux (D while SE = 0, SI while SE = 1) into `iin`.
- Master: `T1` (transparent while CLK = 0) into m; `im`, `ifb` and the feedback gates `T2`
  (closes while CLK = 1) and `T4` (opens on RESTORE) hold it; `T5` writes the balloon's value
  back into m on RESTORE.
- Slave: `Ts` (transparent while CLK = 1) into f; `if` and the clocked inverter `kf` (driving while
  CLK = 0) hold it; `iq`: Q = f.
- Balloon (always-on, KAGND, HVT pull-ups): `Tb` takes f while SAVE = 1; `ib` and the clocked
  inverter `kb` (driving while SAVE = 0) hold it with the footer off.
- Clock, SE and the two latches on VGND; SAVE/RESTORE buffers and the balloon always-on.

The first sdrff_1 was built from static AND-OR-INVERT stages (58 devices) because this
transmission-gate version did not route in the 2.38 um row with the channel router. The grid
router routes it for every annealing seed tried (1 to 9, 25.30-28.06 um); seed 2 gives 25.30 um,
60.21 um2 (from 34.04 um, 81.02 um2). The AOI master's pull-up was three series 0.42 um pfets, and
its rise setup was 1.5-1.6 ns at ss.

## Proof (pre-layout, this session)
`tests/cases/*_modes.stim`: functional, shift (Q must not move in BPS-DRFF), capture (SE falls and
rises while CLK is high, the sequence of
*A Bypassable Scan Flip-Flop for Low Power Testing With Data Retention Capability*, sec. II-B and Fig. 3),
save, sleep (footer off 20 ns with VGND pulled towards VPWR through 20 kohm), restore, for both
stored values. The iverilog model gives the expected value of Q and SQ at the end of every step; X
(state lost) is not compared. Must fail, planted as patches on a copy of the sources
(`tests/faults/shadow_on_vgnd.patch`, `swap_d_si.patch`): the shadow latch on VGND loses SQ in
sleep; D and SI swapped breaks Q and SQ.

## Device choice: every pfet HVT (issue of 2026-12-17)

At tt 125 C, off with 1.8 V across it (ngspice, the kit's models), a pfet_01v8 leaks 2.80 nA at
0.42 um (5.0 nW) and 19.7 nA at 0.79 um; a pfet_01v8_hvt 12 pA at 0.42 um and 33 pA at 0.65 um. In a
static stage some state always has the pfet off, so one regular-VT pfet is alone over the flops'
2 nW leakage limit (`targets.toml`: bpsdrff-leak, sdrff-leak). The flops had 18 and 22 regular-VT
pfets and leaked 116.7 / 111.3 nW; with every pfet HVT, 1.3 / 1.1 nW. VT is therefore no variable
of the sizing loop (sizing/space.py); speed comes from width. An hvt p finger is at most 0.65 um
(HVT_P_MAX, the hvtp box), so a wider pfet folds into fingers (devices/mos.py `fold`).

The widths were chosen on Magic-extracted layouts with the compare bench (clk-to-Q at a settled
setup, setup by bisection), worst point ss -40 C, D-to-Q rise/fall, against the regular-VT cells
(bpsdrff_1 1687/1561 ps, sdrff_1 1075/1434 ps):

| bpsdrff_1 variant (all HVT) | W um | D-to-Q ss -40 C r/f ps | setup f ss -40 C ps |
|---|---|---|---|
| the regular-VT widths, 0.79 um pfets at 0.65 | 40.94 | 2873/2505 | 1062 |
| + clock, master and Q drivers two fingers | 41.40 | 2052/2136 | 1058 |
| one full finger (0.52/0.65) on mux p, iin, T1, T2, T3, if; im two, iq one | 39.56 | 1883/1859 | 691 |
| the same, placement seeds 3 / 5 | 40.02 / 40.94 | 1917/1821, 1939/1893 | 733 / 765 |
| + bclk's inverter two fingers (0.84/1.30) | 40.02 / 41.40 | 1830/1764, 1960/1766 | 833 / 810 |
| + both clock inverters two fingers | - | no route (8 seeds) | - |
| + bclk's inverter and iin two fingers (**chosen**, seed 3) | 39.56 | 1737/1373 | 484 |

Where the time goes (ss -40 C, a capture of D = 1 / 0, times after the clock's 50 %, internal nets
labelled for the extraction): regular VT nclk 70 / 68, bclk 255 / 266, t 531 / 435, f 791 / 561,
fb 1082 / 819, Q 1238 / 936 ps; all HVT (chosen widths, with the two-finger iq of an earlier try)
nclk 75 / 72, bclk 458 / 482, t 588 / 697, f 857 / 820, fb 1157 / 1129, Q 1360 / 1254 ps. bclk is
the loss on the fall (T2's nfet and the function keeper's release wait for it); the wires are the
rest: f to fb alone is 290-300 ps with either VT. A two-finger bclk inverter takes the fall back to
the regular-VT figure, but its earlier bclk closes T1 sooner and the fall setup grows to 810-833 ps,
past the 750 ps that the 500 MHz energy bench leaves D before each edge (the flop would not run at
500 MHz at ss -40 C). A two-finger iin (the master's input, the pull-up that writes m through T1)
wins that back: fall setup 484 ps, D-to-Q at ss -40 C 1737/1373 ps (regular VT 1687/1561), and
within 10 % of the regular-VT cell's at every point, faster at five of the six.

sdrff_1 (all HVT): one full finger on the clock, mux p, iin, T1; im and iq two fingers: 26.68 um,
D-to-Q ss -40 C 1125/1369 ps (+4.7 % / -4.5 %), within 10 % of the regular-VT cell's at every point.
