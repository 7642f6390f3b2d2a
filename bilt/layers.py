"""Layer map of IHP SG13G2, as in the kit's sg13g2.lyp (layer, datatype)."""

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
PSD = (14, 0)
EXTBLOCK = (111, 0)
NWELL = (31, 0)
NBULAY = (32, 0)

METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
VIA3 = (49, 0)
METAL4 = (50, 0)
METAL4_PIN = (50, 2)
METAL4_TEXT = (50, 25)
VIA4 = (66, 0)
METAL5 = (67, 0)
METAL5_PIN = (67, 2)
METAL5_TEXT = (67, 25)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TOPMETAL1_PIN = (126, 2)
TOPMETAL1_TEXT = (126, 25)

PR_BOUNDARY = (189, 4)

# routing layers by lef name, with their pin and text purposes
ROUTING = {
    "Metal1": (METAL1, METAL1_PIN, METAL1_TEXT),
    "Metal2": (METAL2, METAL2_PIN, METAL2_TEXT),
    "Metal3": (METAL3, METAL3_PIN, METAL3_TEXT),
    "Metal4": (METAL4, METAL4_PIN, METAL4_TEXT),
    "Metal5": (METAL5, METAL5_PIN, METAL5_TEXT),
    "TopMetal1": (TOPMETAL1, TOPMETAL1_PIN, TOPMETAL1_TEXT),
}

# cut layers between consecutive routing layers, bottom up
CUTS = {
    ("Metal1", "Metal2"): VIA1,
    ("Metal2", "Metal3"): VIA2,
    ("Metal3", "Metal4"): VIA3,
    ("Metal4", "Metal5"): VIA4,
    ("Metal5", "TopMetal1"): TOPVIA1,
}

STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
