"""Layers and design rules of SG13G2, in nanometres."""

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
THICK_OXIDE = (44, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
MIM = (36, 0)
VMIM = (129, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TEXT = (63, 0)

LABEL_PURPOSE = 25  # the net label layer that Magic and signoff read on each metal

METALS = [METAL1, METAL2, METAL3, METAL4, METAL5]
VIAS = [VIA1, VIA2, VIA3, VIA4]

GRID = 5


def nm(microns):
    """Microns to nanometres on the 5 nm grid."""
    return GRID * round(microns * 1000 / GRID)


def label_layer(metal):
    return (metal[0], LABEL_PURPOSE)


# FRONT END
CONT_SIZE = 160
CONT_SPACE = 180
CONT_IN_ACTIV = 70  # Cnt.c
CONT_IN_POLY = 70  # Cnt.d
CONT_ACTIV_TO_POLY = 110  # Cnt.f
POLY_ENDCAP = 180  # Gat.c
OXIDE_OVER_GATE = 340  # TGO.c
MIN_FINGER_WIDTH = 300

# BACK END
VIA_SIZE = 190
VIA_ENDCAP = 50
TOPVIA1_SIZE = 420
TOPMETAL1_OVER_TOPVIA1 = 420
TOPMETAL1_WIDTH = 1640

# MIM
MIM_METAL5_OVER = 600  # Mim.c
MIM_OVER_VIA = 360  # Mim.d
VMIM_SIZE = 420
VMIM_SPACE = 840
