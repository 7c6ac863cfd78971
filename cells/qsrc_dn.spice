* dirty VREFM source, down only
.subckt qsrc_dn RAIL PK DN VDD VSS c=1p

* packet capacitor, 1 pF for VREFM, shorted between packets
XC top VSS cap_cmim w={sqrt(c/1.5e-15)*1e-6} l={sqrt(c/1.5e-15)*1e-6}
* wire estimate
Cw_top top VSS 3f

* switches
* 4u settles the 1 pF well inside the 5 ns low time at ss_cold
XMpre top pre VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
* NMOS alone is enough on a 0.25 V rail
XMxf top xf_g RAIL VSS sg13_lv_nmos w=4u l=0.13u ng=2

* switch sequencer
Xen en_b PK DN VDD VSS sg13g2_nand2_1
Xpre pre xf_g en_b VDD VSS sg13g2_nor2b_1
Xxf xf en_b pre VDD VSS sg13g2_nor2_1
Xxfg xf_g xf VDD VSS sg13g2_buf_2
.ends qsrc_dn
