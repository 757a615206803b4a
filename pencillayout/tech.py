"""SG13G2 layers and drawing rules."""

# Layers as (layer, datatype), from the kit's KLayout layer map
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
TRANS = (26, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
EMWIND = (33, 0)
SUBSTRATE = (40, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)

# Port labels: signoff reads text on the metal's datatype 25 only
LABEL_DATATYPE = 25
METALS = {"Metal1": METAL1, "Metal2": METAL2, "Metal3": METAL3, "Metal4": METAL4,
          "Metal5": METAL5, "TopMetal1": TOPMETAL1, "TopMetal2": TOPMETAL2}

# Database unit is 1 nm; every rule below is in nm.
# SG13G2 Layout Rules, section 3.1: shapes on a 5 nm grid
GRID = 5

# SG13G2 Layout Rules, section 5.5 (Act.a, Act.b)
ACTIV_WIDTH = 150
ACTIV_SPACE = 210

# SG13G2 Layout Rules, section 5.8 (Gat.d)
POLY_TO_ACTIV = 70

# SG13G2 Layout Rules, section 5.10 (pSD.a, pSD.c1)
PSD_WIDTH = 310
PSD_ENCLOSE_ACTIV = 30

# SG13G2 Layout Rules, section 5.12 (EXTB.c)
EXTBLOCK_TO_PSD = 310

# SG13G2 Layout Rules, section 5.14 (Cnt.a, Cnt.b, Cnt.c)
CONT_SIZE = 160
CONT_SPACE = 180
ACTIV_ENCLOSE_CONT = 70

# SG13G2 Layout Rules, section 5.16 (M1.a, M1.b, M1.c1, M1.e)
METAL1_WIDTH = 160
METAL1_SPACE = 180
METAL1_ENDCAP = 50
METAL1_WIDE_SPACE = 220

# SG13G2 Layout Rules, section 5.17 (Mn.a, Mn.b, Mn.c1, Mn.e)
METAL_WIDTH = 200
METAL_SPACE = 210
METAL_ENDCAP = 50
METAL_WIDE_SPACE = 240

# SG13G2 Layout Rules, sections 5.19 and 5.20 (V1.a, V1.b, Vn.a, Vn.b)
VIA_SIZE = 190
VIA_SPACE = 220

# SG13G2 Layout Rules, section 6.1.3 (npnG2.c, npnG2.d1, npnG2.d2, npnG2.e)
NPN_TIE_PSD_ENCLOSE = 200
NPN_POLY_TO_TRANS = 900
NPN_SALBLOCK_TO_TRANS = 900
NPN_CONT_TO_TRANS = 270

# SG13G2 Layout Rules, section 6.3 (Rppd.a)
RPPD_MIN_WIDTH = 500


def snap(value):
    """Round a length in nm to the drawing grid."""
    return int(round(value / GRID)) * GRID
