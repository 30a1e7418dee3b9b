# First-release flops: design notes (schematics in `flops.py`, models in `flops.v`)

Status: transistor-level schematics and behavioural models are written and proven pre-layout
(ngspice on the schematic against the iverilog model, tests/test_flops_prelayout.py). Their layout
does not route yet, so they are not in the library (`recipes.FLOPS`, empty `placement`); the C1/C2
generator, laid out from its netlist by the same path, is (`zipret7t__c12gen_1`, 15.18 um).

What the layout path does and where it stops (measured 2026-12-16, `python -m zipret.cells.search`):
- Pairing by gate net, then annealing (partner swaps on a gate net, one-row bridged breaks, VT
  changes only at p-row breaks): bpsdrff_1 20-23 breaks, worst cut 8 nets; sdrff_1 13-16 breaks,
  worst cut 6 (c12gen_1: 5 breaks, cut 4).
- Routing: seeds 1-12 x spread 0.14-0.8 um, whole cell and cut into slices of 4-16 pairs: none
  routes. The rip-up rounds fail on the mux (D, SI, SE, NSE, mi), the keepers' stack nodes and the
  clocks; the negotiated-congestion fallback plateaus at 11-28 nets in conflict over 40 rounds
  (sdrff_1 12-21, bpsdrff_1 19-28), nearly all met1 wire against wire beside the pin access
  points (n strips reach met1 on track 0.51, p strips on 1.53, gate pads in the channel).
- Static sdrff_1 (58T) placed block by block (mux + clocks | master | slave + Q | balloon, each
  annealed on its own) and routed slice by slice (each slice's outgoing nets get a via stack to a
  met2 landing, met2 levels 0.2/0.85/1.87/2.18 um kept for the joins between slices): at spread
  0.3-0.4 um every slice routes in 8-30 s for about a third of the 64 tries, and the joins between
  slices then fail on one net (CLK, dn, RN, bp or RESTORE). This is the closest the search came;
  the next step is to let the joins between slices rip up slice metal (negotiation across slices).
- Split gates (n and p of one column on different nets) cannot be contacted in this template (one
  gate-contact row), so every transmission gate costs at least two wires.

## zipret7t__bpsdrff_1 (66 transistors; the paper's Fig. 1 has 68)

The copy of the paper has no figure, so the schematic is drawn from the text of section II.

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

Choices the paper leaves open, and why:
- bclk in eq. (2) is taken in phase with CLK (the inverse of the first clock inverter's output).
  Taken literally as !CLK, the shadow latch would open together with the main latch in test mode
  (a race through the scan chain), and eq. (2) would give C2 = 1 in save with T6 then closed,
  contradicting "SAVE transitions high, thereby turning on T6".
- The clock is stopped high for save, sleep and restore: the main latch then holds the state and
  drives it (mo) to both secondary latches; RESTORE writes the main latch and, with CLK high and
  C1 = 0, the function latch follows, so Q is back before the clock resumes.
- T3 and T6 sit behind one clocked switch T2 instead of being gated clocks themselves: C1/C2 come
  three to four gate delays after CLK, and a secondary latch that closed that late would race the
  main latch opening on the falling edge. Behind T2 they only select.
- "C1 isolates the shadow latch in the functional mode" is realised by C1 = 0 keeping T3 on and,
  with C2 = 0, T6 off and the shadow keeper on; in test mode C1 = 1 turns T3 off (Q still).
- The restore path is T5 from sb (= !state) into the main latch node m (= !state); T4 opens the
  main feedback during restore so T5 does not fight it.
- Supplies: what must work with the footer off (C1/C2, RESTORE buffer, T6 gate drive, shadow latch,
  SQ driver) pulls down to KAGND; the main and function latches and Q pull down to VGND. HVT pull-ups
  on the always-on, non-critical gates; the D-to-Q path (mux, T1, im, T2, T3, if, iq) is regular VT.
- 66 rather than 68 devices: the scan mux is two transmission gates and NSE is shared with C2.

## zipret7t__sdrff_1 (58 transistors; the paper's reference has 52)

Conventional mux-scan retention flop, built from static AND-OR-INVERT stages so that every input's
nfet and pfet share one gate net (the one-row placement pairs them with no wire between the halves;
the first, transmission-gate version of 46 devices did not route in the 2.38 um row):
- `mx`: dn = !(D NSE + SI SE), the scan mux.
- `ml` + `mi`: master latch m = !(nclk RN dn + CLK RN mb + RESTORE bp). Transparent while CLK = 0;
  its hold term takes the raw CLK, which rises before nclk falls, so the two terms overlap at the
  latching edge (no glitch on m). RESTORE (RN = !RESTORE cuts both other terms) writes the balloon's
  value back.
- `sl` + `si`: slave latch ss = !(bclk m + nclk ssb), transparent while CLK = 1; bclk falls after
  nclk rises, so the terms overlap at its latching (falling) edge. `iq`: Q = !ss.
- `bl` + `bi` (always-on, KAGND, HVT pull-ups): balloon latch b = !(SAVE ss + SN bp) takes the
  state while SAVE = 1 and holds it with the footer off; with SAVE = 0 its input term is cut, so a
  floating ss cannot disturb it.
- Clock, SE and the two latches on VGND; SAVE/RESTORE buffers and the balloon always-on. Node names
  never differ from a pin name by case only (SPICE folds case: a slave node `sn` once shorted SN).

## Proof (pre-layout, this session)
`tests/cases/*_modes.stim`: functional, shift (Q must not move in BPS-DRFF), capture (SE falls and
rises while CLK is high), save, sleep (footer off 20 ns with VGND pulled towards VPWR through 20 kohm),
restore, for both stored values. The iverilog model gives the expected value of Q and SQ at the end
of every step; X (state lost) is not compared. Must-fail variants: the shadow latch on VGND loses SQ
in sleep; D and SI swapped breaks Q and SQ.
