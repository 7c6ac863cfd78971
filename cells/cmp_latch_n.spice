* StrongARM comparator with NMOS input pair, for the dirty VREFP and VCM loops
.subckt cmp_latch_n INP INN CK OUTP OUTN VDD VSS

* input isolation
* The setpoint pin has only 2 pF behind 1 kohm while the rail side has a
* reservoir, so the pair's channel charge would move the two inputs by different
* amounts (about 4 mV of offset). Each input first lands on its own 1.2 pF, so
* the charge arrives as common mode and leaks out only after the decision.
XRinp INP ip VSS rppd w=1u l=3.8u
XRinn INN in VSS rppd w=1u l=3.8u
XCinp VSS ip VSS VSS sg13_lv_nmos w=10u l=10u
XCinn VSS in VSS VSS sg13_lv_nmos w=10u l=10u

* tail, pulled to VDD in reset so the pair loses its channel at once
XMtail tail CK VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2
XMrtail tail CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* input pair
* W*L = 6 um2 a device, Pelgrom 3.9 mV*um / sqrt(6 um2) = 1.6 mV,
* 2.25 mV sigma for the pair
XMinp dp ip tail VSS sg13_lv_nmos w=12u l=0.5u ng=4
XMinn dn in tail VSS sg13_lv_nmos w=12u l=0.5u ng=4

* regenerative latch
XMnp xp xn dp VSS sg13_lv_nmos w=4u l=0.13u
XMnn xn xp dn VSS sg13_lv_nmos w=4u l=0.13u
XMpp xp xn VDD VDD sg13_lv_pmos w=4u l=0.13u
XMpn xn xp VDD VDD sg13_lv_pmos w=4u l=0.13u

* reset to VDD while CK is low
XMrdp dp CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMrdn dn CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMrxp xp CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMrxn xn CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* channel charge dummies
* Same size as the pair, channel formed while CK is low, so the charge the pair
* returns at reset is taken back at once and need not settle through the
* setpoint's 1 kohm before the next decision.
XIckb ckb CK VDD VSS sg13g2_inv_1
XIckd ckd ckb VDD VSS sg13g2_inv_2
XMdp ckd ip ckd VSS sg13_lv_nmos w=12u l=0.5u ng=4
XMdn ckd in ckd VSS sg13_lv_nmos w=12u l=0.5u ng=4

* outputs, xp falls when INP is above INN
XIoutp OUTP xp VDD VSS sg13g2_inv_2
XIoutn OUTN xn VDD VSS sg13g2_inv_2
.ends cmp_latch_n
