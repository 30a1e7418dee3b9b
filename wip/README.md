# Work in progress that changes cell layouts

`block-pin-access.patch` (against 570781e, apply with `git apply -3`): what the block needs from the
cells (issue 6), kept out of main because it changes every cell's GDS, so it must land together with
a re-characterized Liberty (`make characterize`) and a regenerated sizing front (`make size`).

- Rail contacts on the site grid: a full-width li1 strip on each rail and an mcon at every site
  centre (0.23 + 0.46 k), so the contacts of flipped neighbours on a shared rail coincide (the block's
  ct.1/ct.2/li.3 faults). Fillers carry the logic implants (nsdm.1/psdm.1 beside a flop's tap window).
- `zipret/routing/access.py`: every signal pin must be reachable from outside (an L1M1 landing on
  its li1 clear of other nets' met1, or an M1M2 via on its own met1); the channel router lands a
  boxed-in pin before the joins; the grid router gives single-island pins a landing pad and, where
  the recipe allows, a "chimney" (via to a met2 pad, the met3 node above left for the block router).
- Measured on the block with it (helper session, 2026-12-16): every pin has access; TritonRoute
  38 violations after 12 iterations, all at bpsdrff_1 CLK/RESTORE/SAVE (it climbs through the
  flop's own met2/met3); Magic 44 (met2.2 32, met1.2 12), KLayout 6 (m1.2, m2.2); LVS no match
  (those shorts); WNS setup +2.37 ns, hold +1.03 ns at 10 ns, tt. bpsdrff_1 routes with chimneys
  only for annealing seed 9 (38.64 um wide, DRC 0/0, LVS match), not yet tried in the block cleanly.

# Flops with every pfet HVT (issue 16, item 1: not landed)

`flops-all-hvt.patch` (against the commit that adds it, apply with `git apply`): every pfet of
bpsdrff_1, sdrff_1 and the in-cell C1/C2 generator pfet_01v8_hvt, the 0.79 um pull-ups at the hvt
finger limit 0.65 um. The reason is measured. At tt 125 C, with the pfet off and 1.8 V across it
(ngspice, the kit's models):
- pfet_01v8: 2.80 nA at 0.42 um (5.0 nW), 19.7 nA at 0.79 um;
- pfet_01v8_hvt: 12 pA at 0.42 um, 33 pA at 0.65 um.

So one regular-VT pfet that is off already exceeds the flops' 2 nW leakage limit on its own.

Measured with the patch (session 9, the compare bench's settled search):
- **sdrff_1**:
  - routes at the same width, 34.04 um;
  - leaks 0.82 / 0.76 nW at tt 125 C (Q = 0 / 1), and 0.82 nW in sleep: the 2 nW limit is met;
  - D-to-Q is slower. At ss -40 C, rise is 1961 + 651 = 2612 ps, against 2137 ps with regular-VT
    pull-ups (+22 %). At tt 27 C, rise is 1048 + 392 ps.
- **bpsdrff_1**:
  - routes 3 sites wider, 40.94 um (97.44 um2), annealing seed 3 or 2, after 239 s;
  - clk-to-Q at tt 27 C is 929 / 798 ps, against 598 / 564;
  - **at ss 27 C and ss -40 C it never captures D = 1**, even with setup 32 ns (NoCapture). At
    ss 125 C it does (1545 / 1305 ps).

  A path through a weak hvt pull-up loses at ss: this must be found and sized (or kept regular-VT
  where the sizing loop shows it pays) before the patch can land. The patch also needs the
  swap_d_si fault patch re-made (its context includes the `im` line), the shadow_on_vgnd seeds
  re-checked, and a re-characterized Liberty, proofs, compare and sizing front.
