# SG13G2 layers used by the hop generators
#
# (layer, datatype) pairs, by the kit's layer names.

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_LABEL = (8, 25)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_LABEL = (10, 25)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_LABEL = (30, 25)
NWELL = (31, 0)
NWELL_LABEL = (31, 0)
SUBSTRATE_LABEL = (40, 25)
TEXT = (63, 0)
HEATTRANS = (51, 0)
PR_BOUNDARY = (189, 4)

METALS = {"Metal1": METAL1, "Metal2": METAL2, "Metal3": METAL3}
PINS = {"Metal1": METAL1_PIN, "Metal2": METAL2_PIN, "Metal3": METAL3_PIN}
LABELS = {"Metal1": METAL1_LABEL, "Metal2": METAL2_LABEL, "Metal3": METAL3_LABEL}
CUTS = {"Via1": VIA1, "Via2": VIA2}
