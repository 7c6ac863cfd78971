* dirty VREFM source, down only
.subckt qsrc_dn RAIL PK DN VDD VSS c=1p

* packet capacitor, 1 pF for VREFM, shorted between packets
XC top VSS cap_cmim w={sqrt(c/1.5e-15)*1e-6} l={sqrt(c/1.5e-15)*1e-6}
* wire estimate
Cw_top top VSS 3f

* switches
* 4u settles the 1 pF well inside the 5 ns low time at ss_cold
XMpre top pre VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMxf top xf_g RAIL VSS sg13_lv_nmos w=4u l=0.13u ng=2
* The NMOS alone stops near VDD - Vth, about 0.4 V short of a 0.95 V rail at ss_cold, so the
* PMOS completes the 0.35 pF start-up pull-down on VREFP. On VREFM it stays off.
XMxfp top xf_b RAIL VDD sg13_lv_pmos w=2u l=0.13u

* switch sequencer
Xen en_b PK DN VDD VSS sg13g2_nand2_1
Xpre pre xf_g en_b VDD VSS sg13g2_nor2b_1
Xxf xf en_b pre VDD VSS sg13g2_nor2_1
Xxfb xf_b xf VDD VSS sg13g2_inv_1
Xxfg xf_g xf_b VDD VSS sg13g2_inv_2
.ends qsrc_dn
