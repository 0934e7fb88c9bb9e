# SG13G2 layers and rules

# GDS layers as (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
THICKGATEOX = (44, 0)
NWELL = (31, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
PIN = 2
TEXT = 25

METALS = {1: METAL1, 2: METAL2, 3: METAL3, 4: METAL4, 5: METAL5}
VIAS = {1: VIA1, 2: VIA2, 3: VIA3, 4: VIA4}

# Rule values in um, named as in the kit's rule document
ACT_B = 0.21      # Activ space
CNT_A = 0.16      # Cont width
CNT_B = 0.18      # Cont space
CNT_C = 0.07      # Activ enclosure of Cont
CNT_D = 0.07      # GatPoly enclosure of Cont
CNT_E = 0.14      # Cont on GatPoly space to Activ
CNT_G2 = 0.09     # pSD overlap of Cont on pSD-Activ
GAT_D = 0.07      # GatPoly space to Activ
PSD_A = 0.31      # pSD width
PSD_C1 = 0.03     # pSD enclosure of P+Activ in PWell
M1_B = 0.18       # Metal1 space
M1_D = 0.09       # Metal1 area
M2_B = 0.21       # Metal2 to Metal5 space
V_A = 0.19        # Via1 to Via4 width
V_B = 0.22        # Via1 to Via4 space
V_B1 = 0.29       # Via1 to Via4 space in a large array
V_C1 = 0.05       # metal endcap enclosure of a via
M_D = 0.144       # Metal2 to Metal5 area
TV1_A = 0.42      # TopVia1 width
TV1_B = 0.42      # TopVia1 space
TV1_C = 0.10      # Metal5 enclosure of TopVia1
TV1_D = 0.42      # TopMetal1 enclosure of TopVia1
TM1_A = 1.64      # TopMetal1 width
TM1_B = 1.64      # TopMetal1 space
MIM_C = 0.60      # Metal5 enclosure of MIM
LU_B = 20.0       # N+Activ to a substrate tie, at most

# Derived sizes
VIA_PAD = V_A + 2 * V_C1
GRID = 0.25
TRACK = 0.24
