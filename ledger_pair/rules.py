"""Layout rules of SG13G2, named as in the kit's layout rules document.

Every value is an integer count of the 5 nm grid.
"""

GRID_UM = 0.005


def um(value):
    """Grid count of a length in um, refusing one that is off the grid."""
    count = round(value / GRID_UM)
    if abs(count * GRID_UM - value) > 1e-9:
        raise ValueError(f"{value} um is not on the 5 nm grid")
    return count


# Activ
Act_a = 30     # width 0.15
Act_b = 42     # space 0.21
Act_c = 46     # drain/source extension 0.23

# GatPoly
Gat_a = 26     # width 0.13
Gat_b = 36     # space 0.18
Gat_c = 36     # end cap over Activ 0.18
Gat_d = 14     # space to Activ 0.07

# Cont
Cnt_a = 32     # width 0.16
Cnt_b = 36     # space 0.18
Cnt_c = 14     # Activ enclosure 0.07
Cnt_d = 14     # GatPoly enclosure 0.07
Cnt_e = 28     # Cont on GatPoly to Activ 0.14
Cnt_f = 22     # Cont on Activ to GatPoly 0.11

# Metal1
M1_a = 32      # width 0.16
M1_b = 36      # space 0.18
M1_c1 = 10     # endcap over Cont 0.05
M1_d = 3600    # area 0.09 um2, in grid units squared

# Via1, Metal2, Via2, Metal3
V1_a = 38      # 0.19
V1_b = 44      # 0.22
V1_c = 2       # Metal1 enclosure 0.01
V1_c1 = 10     # Metal1 endcap 0.05
Mn_a = 40      # 0.20
Mn_b = 42      # 0.21
Mn_c1 = 10     # endcap over Via 0.05
Mn_d = 5760    # area 0.144 um2, in grid units squared
Vn_a = 38      # 0.19

# NWell
NW_a = 124     # width 0.62
NW_c = 62      # enclosure of P+Activ 0.31
NW_d = 62      # space to N+Activ 0.31
NW_e = 48      # enclosure of NWell tie 0.24
NW_f = 48      # space to substrate tie 0.24

# pSD
pSD_a = 62     # width 0.31
pSD_b = 62     # space or notch 0.31
pSD_c = 36     # enclosure of P+Activ in NWell 0.18
pSD_d = 36     # space to N+Activ 0.18
pSD_i = 60     # enclosure of PFET gate 0.30
pSD_j = 60     # space to NFET gate 0.30
pSD_k = 10000  # area 0.25 um2, in grid units squared

# nSD
# N+ Activ is Activ outside pSD, so the kit has no nSD.* rules for it; pSD.d,
# pSD.j, NW.d and NW.e bound it. nSD:block (nSDB.*) is never drawn here.

# Latch-up
LU_a = 4000    # P+Activ in NWell to NWell tie 20.0
LU_b = 4000    # N+Activ in PWell to substrate tie 20.0
LU_c = 1200    # abutted NWell tie beyond Cont 6.0
LU_c1 = 1200   # abutted substrate tie beyond Cont 6.0
LU_d = 1200    # NWell tie Activ beyond Cont 6.0
LU_d1 = 1200   # substrate tie Activ beyond Cont 6.0
