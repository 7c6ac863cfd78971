* start-up charger, MOS gate capacitor, up only
.subckt qsrc_start RAIL PK EN BELOW VDD VSS c=10p

* The capacitor and its switches come in slices of 0.25 pF (gate capacitance at VDD, tt),
* c/0.25p of them, so every size settles at the same speed.

* gate capacitor, 2 um L so the channel resistance stays small against the switches
XMc VSS top VSS VSS sg13_lv_nmos w=9.5u l=2u m={max(1, floor(c/0.25e-12+0.5))}
* wire estimate
Cw_top top VSS 5f

* switches, sized per slice for a precharge well inside 5 ns at ss_cold
XMpre top pre_g VDD VDD sg13_lv_pmos w=2u l=0.13u m={max(1, floor(c/0.25e-12+0.5))}
* transmission gate, RAIL can be anywhere from 0 V to 1 V. Near 0.6 V both halves are
* weak at ss_cold, and 2u/4u a slice is needed to settle within a 12 ns window.
XMxn top xf_n RAIL VSS sg13_lv_nmos w=2u l=0.13u m={max(1, floor(c/0.25e-12+0.5))}
XMxp top xf_b RAIL VDD sg13_lv_pmos w=4u l=0.13u m={max(1, floor(c/0.25e-12+0.5))}

* switch sequencer, x8 drivers for the 10 pF size
Xen en_b PK EN BELOW VDD VSS sg13g2_nand3_1
Xpre pre_b en_b xf_b VDD VSS sg13g2_nand2_1
Xpreg pre_g pre_b VDD VSS sg13g2_buf_8
Xxf xf en_b pre_g VDD VSS sg13g2_nor2b_1
Xxfi xf_i xf VDD VSS sg13g2_inv_2
Xxfn xf_n xf_i VDD VSS sg13g2_inv_8
Xxfb xf_b xf_n VDD VSS sg13g2_inv_8
.ends qsrc_start
