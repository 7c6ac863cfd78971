* StrongARM comparator with NMOS input pair, for the dirty VREFP and VCM loops
* Defaults are the VREFP sizes; VCM has no offset budget and takes the small ones.
.subckt cmp_latch_n INP INN CK OUTP OUTN VDD VSS wp=24u ngp=8 wl=16u ll=0.26u ngl=4 wt=4u

* input isolation
* The setpoint pin has only 2 pF behind 1 kohm while the rail side has a
* reservoir, so the pair's channel charge would move the two inputs by different
* amounts (about 4 mV of offset). Each input first lands on its own 1.2 pF, so
* the charge arrives as common mode and leaks out only after the decision.
XRinp INP ip VSS rppd w=1u l=3.8u
XRinn INN in VSS rppd w=1u l=3.8u
XCinp VSS ip VSS VSS sg13_lv_nmos w=10u l=10u
XCinn VSS in VSS VSS sg13_lv_nmos w=10u l=10u

* tail, current-limited, pulled to VDD in reset so the pair loses its channel at once
* A 0.5 um tail keeps the pair near weak inversion at a 0.95 V input, which raises the
* gain ahead of the latch; with a switch tail the latch's mismatch gave 9 mV sigma alone.
XMtail tail CK VSS VSS sg13_lv_nmos w={wt} l=0.5u
XMrtail tail CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* input pair, 12 um2 a device: 1.1 mV sigma each
XMinp dp ip tail VSS sg13_lv_nmos w={wp} l=0.5u ng={ngp}
XMinn dn in tail VSS sg13_lv_nmos w={wp} l=0.5u ng={ngp}

* regenerative latch, 4 um2 a device against Vt and length mismatch
XMnp xp xn dp VSS sg13_lv_nmos w={wl} l={ll} ng={ngl}
XMnn xn xp dn VSS sg13_lv_nmos w={wl} l={ll} ng={ngl}
XMpp xp xn VDD VDD sg13_lv_pmos w={wl} l={ll} ng={ngl}
XMpn xn xp VDD VDD sg13_lv_pmos w={wl} l={ll} ng={ngl}

* reset to VDD while CK is low
XMrdp dp CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMrdn dn CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMrxp xp CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMrxn xn CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* channel charge dummies
* Same size as the pair, channel formed while CK is low, so the charge the pair
* returns at reset is taken back at once and need not settle through the
* setpoint's 1 kohm before the next decision. Without them the trip point moved
* by 8 mV.
XIckb ckb CK VDD VSS sg13g2_inv_1
XIckd ckd ckb VDD VSS sg13g2_inv_2
XMdp ckd ip ckd VSS sg13_lv_nmos w={wp} l=0.5u ng={ngp}
XMdn ckd in ckd VSS sg13_lv_nmos w={wp} l=0.5u ng={ngp}

* outputs, xp falls when INP is above INN
XIoutp OUTP xp VDD VSS sg13g2_inv_2
XIoutn OUTN xn VDD VSS sg13g2_inv_2
.ends cmp_latch_n
