"""SKY130 periphery rules used by the generator, in um, with the kit's rule names."""

GRID = 0.005            # x.1b offgrid

DIFF_WIDTH = 0.15       # difftap.1
DIFF_SPACE = 0.27       # difftap.3
GATE_W_MIN = 0.42       # smallest continuous-model width (sky130_fd_pr__nfet_01v8 bins)
DIFF_NWELL_SPACE = 0.34  # difftap.9  n+ diff to nwell
NWELL_ENC_PDIFF = 0.18  # difftap.8
NWELL_ENC_NTAP = 0.18   # difftap.10
PTAP_NWELL_SPACE = 0.13  # difftap.11

POLY_WIDTH = 0.15       # poly.1a (gate length of the 1.8 V devices)
POLY_SPACE = 0.21       # poly.2
POLY_DIFF_SPACE = 0.075  # poly.4
POLY_DIFF_EXT = 0.25    # poly.7  diff beyond gate
POLY_ENDCAP = 0.13      # poly.8  poly beyond diff

LICON = 0.17            # licon.1
LICON_SPACE = 0.17      # licon.2
DIFF_ENC_LICON = 0.04   # licon.5a
DIFF_ENC_LICON_END = 0.06  # licon.5c (one direction)
TAP_ENC_LICON_END = 0.12   # licon.7 (one direction)
POLY_ENC_LICON = 0.05   # licon.8
POLY_ENC_LICON_END = 0.08  # licon.8a (one direction)
PLICON_PSDM_SPACE = 0.11   # licon.9
LICON_GATE_SPACE = 0.055   # licon.11
PLICON_DIFF_SPACE = 0.19   # licon.14
NPC_ENC_PLICON = 0.1    # licon.15
NPC_WIDTH = 0.27        # npc.1
NPC_GATE_SPACE = 0.09   # npc.4

IMPLANT_WIDTH = 0.38    # nsd.1 / psd.1
IMPLANT_SPACE = 0.38    # nsd.2 / psd.2
IMPLANT_ENC_DIFF = 0.125  # nsd.5a / psd.5a

LI_WIDTH = 0.17         # li.1
LI_SPACE = 0.17         # li.3
LI_ENC_LICON_END = 0.08  # li.5 (two opposite edges)
LI_AREA = 0.0561        # li.6

MCON = 0.17             # ct.1
MCON_SPACE = 0.19       # ct.2
M1_WIDTH = 0.14         # m1.1
M1_SPACE = 0.14         # m1.2
M1_ENC_MCON = 0.03      # m1.4
M1_ENC_MCON_END = 0.06  # m1.5 (two opposite edges)
M1_AREA = 0.083         # m1.6
M1_HOLE = 0.14          # m1.7 (area of a hole the layer encloses)

VIA = 0.15              # via.1a
M1_ENC_VIA = 0.055      # via.4a
M1_ENC_VIA_END = 0.085  # via.5a
M2_WIDTH = 0.14         # m2.1
M2_SPACE = 0.14         # m2.2
M2_ENC_VIA = 0.055      # m2.4
M2_ENC_VIA_END = 0.085  # m2.5
M2_HOLE = 0.14          # m2.7

VIA2 = 0.2              # via2.1a
VIA2_SPACE = 0.2        # via2.2
M2_ENC_VIA2 = 0.04      # via2.4
M2_ENC_VIA2_END = 0.085  # via2.4a
M3_WIDTH = 0.3          # met3.1
M3_SPACE = 0.3          # met3.2
M3_ENC_VIA2 = 0.065     # met3.4
M3_AREA = 0.24          # met3.6

HVTP_ENC_PFET = 0.18    # hvtp.2 (hvtp enclosure of pfet gate)
NWELL_WIDTH = 0.84      # nwell.1

# Latch-up: every n/p diffusion within LU_DIST of a well/substrate tie (LU.2/LU.3, as Magic checks them).
LU_DIST = 15.0


def snap(v: float) -> float:
    """Round to the 5 nm manufacturing grid (x.1b)."""
    return round(round(v / GRID) * GRID, 3)
