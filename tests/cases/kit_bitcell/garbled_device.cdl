* Small made-up SRAM netlist in the kit's CDL style, with a device line that lacks its bulk.

.SUBCKT RM_IHPSG13_64x64_c2_1P_BITKIT_CORNER NW PW VDD VSS
.ENDS
.SUBCKT RM_IHPSG13_64x64_c2_1P_BITKIT_CELL BLC_BOT BLC_TOP BLT_BOT BLT_TOP LWL NW PW 
+ RWL VDD VSS
MN0 NC NT VSS PW sg13_lv_nmos m=1 w=400.0n l=130.00n ng=1 nrd=0 nrs=0
MN1 NT NC VSS sg13_lv_nmos m=1 w=400.0n l=130.00n ng=1 nrd=0 nrs=0
MN2 BLT_BOT LWL NT PW sg13_lv_nmos m=1 w=250.0n l=130.00n 
+ ng=1 nrd=0 nrs=0
MN3 NC RWL BLC_TOP PW sg13_lv_nmos m=1 w=250.0n l=130.00n ng=1 nrd=0 nrs=0
MP0 NC NT VDD NW sg13_lv_pmos m=1 w=200.00n l=130.00n ng=1 nrd=0 nrs=0
MP1 NT NC VDD NW sg13_lv_pmos m=1 w=200.00n l=130.00n ng=1 nrd=0 nrs=0
R0 BLT_BOT BLT_TOP lvsres w=2.6e-07 l=6e-07
R1 BLC_BOT BLC_TOP lvsres w=2.6e-07 l=6e-07
R2 RWL LWL lvsres w=2.6e-07 l=6e-07
.ENDS
.SUBCKT RM_IHPSG13_64x64_c2_1P_BITKIT_2x1 BLC BLT WL<1> WL<0> VDD VSS
XCELL<1> BLC BLC BLT BLT WL<1> VDD VSS WL<1> VDD VSS / RM_IHPSG13_64x64_c2_1P_BITKIT_CELL
XCELL<0> BLC BLC BLT BLT WL<0> VDD VSS WL<0> VDD VSS / RM_IHPSG13_64x64_c2_1P_BITKIT_CELL
.ENDS
