* Decision hold for a StrongARM that resets every cycle: keeps the last decision through idle
* cycles and clears on RST
.subckt cmp_hold ABOVE_RAW BELOW_RAW RST ABOVE BELOW VDD VSS
XHA1 ABOVE BELOW_RAW RST above_b VDD VSS sg13g2_nor3_1
XHA2 above_b ABOVE_RAW ABOVE VDD VSS sg13g2_nor2_1
XHB1 BELOW ABOVE_RAW RST below_b VDD VSS sg13g2_nor3_1
XHB2 below_b BELOW_RAW BELOW VDD VSS sg13g2_nor2_1
.ends cmp_hold
