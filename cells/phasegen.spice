* nenreg phase generator, kit standard cells only
.subckt phasegen CLK RUN AMP ENC PHI1 PHI1B PHI1E PHI1EB PHI2 PHI2B PHI2E XO XOB CKD PKD CKC PKC VDD VSS wl=2.7u

* clock input
XIC0 clkb CLK VDD VSS sg13g2_inv_2
XIC1 clki clkb VDD VSS sg13g2_inv_2

* phi1 pair, early edge first; RUN arrives just after CLK rises, so the first phi1 after
* power-down starts late by a gate delay
XN1 n1 clki RUN p2bk VDD VSS sg13g2_nand3_1
XP1E PHI1E n1 VDD VSS sg13g2_inv_2
XP1EB PHI1EB PHI1E VDD VSS sg13g2_inv_1
XP1 PHI1 PHI1EB VDD VSS sg13g2_inv_2
XP1B PHI1B PHI1 VDD VSS sg13g2_inv_1

* non-overlap delays, one cell in each cross-coupling
* The MDAC's switches sit behind their own VDDA buffers, whose sharp edges left less gap than
* the slow switch lines did. One sd2 cell restores at least the earlier gap at the switch gates.
XK1 p1bk PHI1B VDD VSS sg13g2_dlygate4sd2_1
XK2 p2bk PHI2B VDD VSS sg13g2_dlygate4sd2_1

* phi2 pair; PHI2 falls one delay cell after the early end PHI2E
XN2 n2 clkb AMP p1bk VDD VSS sg13g2_nand3_1
XP2R p2raw n2 VDD VSS sg13g2_inv_2
XP2D p2late p2raw VDD VSS sg13g2_dlygate4sd1_1
XP2 PHI2 p2raw p2late VDD VSS sg13g2_or2_2
XP2B PHI2B PHI2 VDD VSS sg13g2_inv_1
XP2E PHI2E p2raw VDD VSS sg13g2_buf_4

* crossover delay chain, about 4 ns at tt
* Four delay cells, each slowed by MOS gate load, in place of eleven bare ones: every cell
* switching costs time points in every whole-circuit cycle, a loaded edge costs few.
* The chain starts behind a copy of the MDAC's PHI2 buffer and its NMOS switch gates, so XO
* keeps its distance from phi2 at the switches, which lag this PHI2 by 0.14 ns at tt.
XD0 p2x PHI2 VDD VSS sg13g2_buf_2
XD0L VSS p2x VSS VSS sg13_lv_nmos w=22u l=0.13u ng=4 $ the 22 um of NMOS gates on the MDAC's phi2
XD1 xd1 p2x VDD VSS sg13g2_dlygate4sd3_1
XD2 xd2 xd1 VDD VSS sg13g2_dlygate4sd3_1
XD3 xd3 xd2 VDD VSS sg13g2_dlygate4sd3_1
XD4 xd4 xd3 VDD VSS sg13g2_dlygate4sd3_1
* gate loads, NMOS for the rising edge and PMOS for the falling one
XL1N VSS xd1 VSS VSS sg13_lv_nmos w={wl} l={wl}
XL1P VDD xd1 VDD VDD sg13_lv_pmos w={wl} l={wl}
XL2N VSS xd2 VSS VSS sg13_lv_nmos w={wl} l={wl}
XL2P VDD xd2 VDD VDD sg13_lv_pmos w={wl} l={wl}
XL3N VSS xd3 VSS VSS sg13_lv_nmos w={wl} l={wl}
XL3P VDD xd3 VDD VDD sg13_lv_pmos w={wl} l={wl}
XL4N VSS xd4 VSS VSS sg13_lv_nmos w={wl} l={wl}
XL4P VDD xd4 VDD VDD sg13_lv_pmos w={wl} l={wl}
XXO XO PHI2 xd4 VDD VSS sg13g2_and2_2
XXOB XOB XO VDD VSS sg13g2_inv_2

* dirty comparator clock, high from XO + 0.4 ns to the next phi2
XD12 xd12 xd4 VDD VSS sg13g2_dlygate4sd3_1
XCKD1 ckdn xd12 PHI2 VDD VSS sg13g2_nand2b_1
XCKD2 CKD ckdn RUN VDD VSS sg13g2_and2_2

* dirty packet window, from XO + 0.8 ns to the next phi2
XD13 xd13 xd12 VDD VSS sg13g2_dlygate4sd3_1
XPKD1 pkdn xd13 PHI2 VDD VSS sg13g2_nand2b_1
XPKD2 PKD pkdn RUN VDD VSS sg13g2_and2_2

* clean comparator clock, decimated without clipping a pulse
XGTC CKC PHI1 ENC VDD VSS sg13g2_lgcp_1

* clean packet window, opened by the falling PHI2 at the end of the XO chain
* At xd3 the window opened just as cmp_clean_n decided at ss_cold. xd4 adds one loaded
* cell, about 1 ns at tt and 1.4 ns at ss_cold, and still leaves a window of 4.5 ns or more.
XPKC PKC PHI1B xd4 VDD VSS sg13g2_nor2_2

* wire estimates
CW1 PHI1 VSS 5f
CW2 PHI2 VSS 5f
CW3 XO VSS 5f
CW4 CKD VSS 4f
CW5 PKD VSS 4f
CW6 PKC VSS 4f
.ends phasegen
