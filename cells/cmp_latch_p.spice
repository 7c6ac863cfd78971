* StrongARM comparator, PMOS input pair, for inputs near 0.25 V
.subckt cmp_latch_p INP INN CK OUTP OUTN VDD VSS

XIck ckb CK VDD VSS sg13g2_inv_1

* tail
XMtail tail ckb VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2

* input pair
* W*L = 3 um2 a device: Pelgrom 2.2 mV*um / sqrt(3 um2) = 1.3 mV, so 1.8 mV sigma for the pair
XMinp dp INP tail VDD sg13_lv_pmos w=6u l=0.5u ng=2
XMinn dn INN tail VDD sg13_lv_pmos w=6u l=0.5u ng=2

* regenerative latch
XMpp xp xn dn VDD sg13_lv_pmos w=2u l=0.3u
XMpn xn xp dp VDD sg13_lv_pmos w=2u l=0.3u
XMnp xp xn VSS VSS sg13_lv_nmos w=2u l=0.3u
XMnn xn xp VSS VSS sg13_lv_nmos w=2u l=0.3u

* reset to VSS while CK is low
XMrdp dp ckb VSS VSS sg13_lv_nmos w=1u l=0.13u
XMrdn dn ckb VSS VSS sg13_lv_nmos w=1u l=0.13u
XMrxp xp ckb VSS VSS sg13_lv_nmos w=1u l=0.13u
XMrxn xn ckb VSS VSS sg13_lv_nmos w=1u l=0.13u

* outputs, xp rises when INP is above INN
XIoutp OUTP xp VDD VSS sg13g2_buf_2
XIoutn OUTN xn VDD VSS sg13g2_buf_2
.ends cmp_latch_p
