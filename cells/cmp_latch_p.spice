* StrongARM comparator with PMOS input pair, for the dirty VREFM loop
.subckt cmp_latch_p INP INN CK OUTP OUTN VDD VSS

* input isolation
* The pair's channel charge lands on 1.2 pF per input as common mode instead of
* moving the 2 pF setpoint pin against the reservoir.
XRinp INP ip VDD rppd w=1u l=3.8u
XRinn INN in VDD rppd w=1u l=3.8u
XCinp VDD ip VDD VDD sg13_lv_pmos w=10u l=10u
XCinn VDD in VDD VDD sg13_lv_pmos w=10u l=10u

XIckb ckb CK VDD VSS sg13g2_inv_4

* tail, current-limited, pulled to VSS in reset so the pair loses its channel at once
* A 0.5 um tail keeps the gain ahead of the latch up; the switch tail and 0.13 um latch
* of the first cut gave 10 to 12 mV of offset sigma.
XMtail tail ckb VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2
XMrtail tail ckb VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* input pair, 8 um2 a device: 0.8 mV sigma each
XMinp dp ip tail VDD sg13_lv_pmos w=16u l=0.5u ng=4
XMinn dn in tail VDD sg13_lv_pmos w=16u l=0.5u ng=4

* regenerative latch, 4 um2 a device against Vt and length mismatch
XMpp xp xn dn VDD sg13_lv_pmos w=16u l=0.26u ng=4
XMpn xn xp dp VDD sg13_lv_pmos w=16u l=0.26u ng=4
XMnp xp xn VSS VSS sg13_lv_nmos w=16u l=0.26u ng=4
XMnn xn xp VSS VSS sg13_lv_nmos w=16u l=0.26u ng=4

* reset to VSS while CK is low
XMrdp dp ckb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMrdn dn ckb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMrxp xp ckb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMrxn xn ckb VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* channel charge dummies
* Same size as the pair, channel formed while CK is low, so the charge the pair
* returns at reset is taken back at once.
XIckd ckd CK VDD VSS sg13g2_inv_2
XMdp ckd ip ckd VDD sg13_lv_pmos w=16u l=0.5u ng=4
XMdn ckd in ckd VDD sg13_lv_pmos w=16u l=0.5u ng=4

* outputs, xp rises when INP is above INN
XIoutp OUTP xp VDD VSS sg13g2_buf_2
XIoutn OUTN xn VDD VSS sg13g2_buf_2
.ends cmp_latch_p
