"""GDS layer/datatype pairs of sky130A (sky130A.lyp, Magic sky130A-GDS.tech)."""

NWELL = (64, 20)
NWELL_PIN = (64, 16)
PWELL_PIN = (122, 16)   # Magic's SUBPIN: a port label on the substrate (VNB)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI1 = (67, 20)
LI1_PIN = (67, 16)
MCON = (67, 44)
MET1 = (68, 20)
MET1_PIN = (68, 16)
VIA = (68, 44)
MET2 = (69, 20)
MET2_PIN = (69, 16)
VIA2 = (69, 44)
MET3 = (70, 20)
MET3_PIN = (70, 16)
NSDM = (93, 44)
PSDM = (94, 20)
HVTP = (78, 44)
NPC = (95, 20)
STDC = (81, 4)          # areaid.standardc
BOUNDARY = (235, 4)     # prBoundary

PIN_OF = {LI1: LI1_PIN, MET1: MET1_PIN, MET2: MET2_PIN, MET3: MET3_PIN, NWELL: NWELL_PIN}
