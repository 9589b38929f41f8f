"""Layout rules the generators draw to, one constant a rule, in nanometres (areas in nm^2).

Every value is from "SG13G2 Layout Rules" (Rev. 0.4), cited by section and rule name.
Where a generator keeps more than the minimum, the extra is named and explained where it is used.
"""

# Section 3.1, Grid Rules: every feature on a 5 nm drawing grid
GRID = 5

# Section 5.1, NWell
NW_A = 620             # NW.a   min. NWell width
NW_C = 310             # NW.c   min. NWell enclosure of P+Activ not inside ThickGateOx
NW_E = 240             # NW.e   min. NWell enclosure of an NWell tie surrounded entirely by NWell

# Section 5.3, nBuLay (the kit's Magic output draws it under every NWell that holds an ntap)
NBL_A = 1000           # NBL.a  min. nBuLay width

# Section 5.5, Activ
ACT_A = 150            # Act.a  min. Activ width
ACT_B = 210            # Act.b  min. Activ space or notch
ACT_C = 230            # Act.c  min. Activ drain/source extension past the gate
ACT_D_NM2 = 122_000    # Act.d  min. Activ area, 0.122 um^2

# Section 5.8, GatPoly
GAT_A = 130            # Gat.a  min. GatPoly width
GAT_A1 = 130           # Gat.a1 min. GatPoly width for channel length of the 1.2 V NFET
GAT_A2 = 130           # Gat.a2 min. GatPoly width for channel length of the 1.2 V PFET
GAT_B = 180            # Gat.b  min. GatPoly space or notch
GAT_C = 180            # Gat.c  min. GatPoly extension over Activ (end cap)
GAT_D = 70             # Gat.d  min. GatPoly space to Activ
GAT_E_NM2 = 90_000     # Gat.e  min. GatPoly area, 0.09 um^2

# Section 5.10, pSD
PSD_A = 310            # pSD.a  min. pSD width
PSD_C = 180            # pSD.c  min. pSD enclosure of P+Activ in NWell (the PMOS diffusion)
PSD_C1 = 30            # pSD.c1 min. pSD enclosure of P+Activ in PWell (the ptap ring)
PSD_D = 180            # pSD.d  min. pSD space to unrelated N+Activ in PWell
PSD_D1 = 30            # pSD.d1 min. pSD space to N+Activ in NWell (the ntap ring)
PSD_I = 300            # pSD.i  min. pSD enclosure of PFET gate not inside ThickGateOx
PSD_J = 300            # pSD.j  min. pSD space to NFET gate not inside ThickGateOx

# Section 5.12, EXTBlock
EXTB_B = 310           # EXTB.b min. EXTBlock space or notch

# Section 5.13, SalBlock
SAL_C = 200            # Sal.c  min. SalBlock extension over Activ or GatPoly
SAL_D = 200            # Sal.d  min. SalBlock space to unrelated Activ or GatPoly

# Section 5.14, Cont
CNT_A = 160            # Cnt.a  min. and max. Cont width
CNT_B = 180            # Cnt.b  min. Cont space
CNT_C = 70             # Cnt.c  min. Activ enclosure of Cont
CNT_D = 70             # Cnt.d  min. GatPoly enclosure of Cont
CNT_E = 140            # Cnt.e  min. Cont on GatPoly space to Activ
CNT_F = 110            # Cnt.f  min. Cont on Activ space to GatPoly

# Section 5.16, Metal1
M1_A = 160             # M1.a   min. Metal1 width
M1_B = 180             # M1.b   min. Metal1 space or notch
M1_C = 0               # M1.c   min. Metal1 enclosure of Cont
M1_C1 = 50             # M1.c1  min. Metal1 endcap enclosure of Cont
M1_D_NM2 = 90_000      # M1.d   min. Metal1 area, 0.09 um^2
M1_E = 220             # M1.e   min. space where one line is wider than 0.3 um
M1_WIDE = 300          #        the width above which M1.e applies
M1_E_RUN = 1000        #        the parallel run above which M1.e applies
M1_F = 600             # M1.f   min. space where one line is wider than 10 um over a run above 10 um
M1_F_WIDE = 10_000
M1_F_RUN = 10_000

# Section 5.17, Metal(n=2-5)
MN_A = 200             # Mn.a   min. Metal(n) width
MN_B = 210             # Mn.b   min. Metal(n) space or notch
MN_C = 5               # Mn.c   min. Metal(n) enclosure of Via(n-1)
MN_C1 = 50             # Mn.c1  min. Metal(n) endcap enclosure of Via(n-1)
MN_D_NM2 = 144_000     # Mn.d   min. Metal(n) area, 0.144 um^2
MN_E = 240             # Mn.e   min. space where one line is wider than 0.39 um over a run above 1 um
MN_WIDE = 390
MN_E_RUN = 1000
MN_F = 600             # Mn.f   min. space where one line is wider than 10 um over a run above 10 um
MN_F_WIDE = 10_000
MN_F_RUN = 10_000

# Section 5.25, TopMetal2
TM2_BR = 5000          # TM2.bR min. space where one line is wider than 5 um over a run above 50 um
TM2_WIDE = 5000
TM2_BR_RUN = 50_000

# Section 5.19, Via1
V1_A = 190             # V1.a   min. and max. Via1 width
V1_B = 220             # V1.b   min. Via1 space
V1_C = 10              # V1.c   min. Metal1 enclosure of Via1
V1_C1 = 50             # V1.c1  min. Metal1 endcap enclosure of Via1

# Section 6.3, Rppd
RPPD_A = 500           # Rppd.a min. GatPoly width
RPPD_B = 180           # Rppd.b min. pSD enclosure of GatPoly
RPPD_C = 200           # Rppd.c min. and max. SalBlock space to Cont
RPPD_D = 180           # Rppd.d min. EXTBlock enclosure of GatPoly
RPPD_E = 500           # Rppd.e min. SalBlock length

# Section 6.4, Rhigh
RHI_A = 500            # Rhi.a  min. GatPoly width
RHI_C = 180            # Rhi.c  min. pSD and nSD enclosure of GatPoly
RHI_D = 200            # Rhi.d  min. and max. SalBlock space to Cont
RHI_E = 180            # Rhi.e  min. EXTBlock enclosure of GatPoly
RHI_F = 500            # Rhi.f  min. SalBlock length

# Section 6.2, Rsil
RSIL_A = 500           # Rsil.a min. GatPoly width
RSIL_B = 120           # Rsil.b min. RES space to Cont
RSIL_D = 180           # Rsil.d min. pSD space to GatPoly
RSIL_E = 180           # Rsil.e min. EXTBlock enclosure of GatPoly
RSIL_F = 500           # Rsil.f min. RES length

# Section 6.11, MIM
MIM_A = 1140           # MIM.a  min. MIM width
MIM_C = 600            # MIM.c  min. Metal5 enclosure of MIM
MIM_G_NM2 = 5_625_000_000   # MIM.g  max. MIM area per MIM device, 5625 um^2

# Section 7.2.2, Additional Rules for Substrate and NWell Ties
LU_B = 20_000          # LU.b   max. space from any portion of N+Activ in PWell to a substrate tie
