* Small made-up SRAM netlist in the kit's CDL style, without the bitcell.

.SUBCKT RM_IHPSG13_64x64_c2_1P_BITKIT_CORNER NW PW VDD VSS
.ENDS
.SUBCKT RM_IHPSG13_64x64_c2_1P_BITKIT_2x1 BLC BLT WL<1> WL<0> VDD VSS
XCELL<1> BLC BLC BLT BLT WL<1> VDD VSS WL<1> VDD VSS / RM_IHPSG13_64x64_c2_1P_BITKIT_CELL
XCELL<0> BLC BLC BLT BLT WL<0> VDD VSS WL<0> VDD VSS / RM_IHPSG13_64x64_c2_1P_BITKIT_CELL
.ENDS
