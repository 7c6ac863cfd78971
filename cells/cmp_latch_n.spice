* StrongARM comparator, NMOS input pair, for inputs from 0.6 V to 0.95 V
.subckt cmp_latch_n INP INN CK OUTP OUTN VDD VSS

* tail, held at VDD in reset so the pair has no channel
XMtail tail CK VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1
XMrtail tail CK VDD VDD sg13_lv_pmos w=1u l=0.13u

* input pair
* W*L = 6 um2 a device: Pelgrom 3.9 mV*um / sqrt(6 um2) = 1.6 mV, so 2.25 mV sigma for the pair
XMinp dp INP tail VSS sg13_lv_nmos w=12u l=0.5u ng=4
XMinn dn INN tail VSS sg13_lv_nmos w=12u l=0.5u ng=4

* regenerative latch
XMnp xp xn dp VSS sg13_lv_nmos w=2u l=0.3u
XMnn xn xp dn VSS sg13_lv_nmos w=2u l=0.3u
XMpp xp xn VDD VDD sg13_lv_pmos w=2u l=0.3u
XMpn xn xp VDD VDD sg13_lv_pmos w=2u l=0.3u

* reset to VDD while CK is low
XMrdp dp CK VDD VDD sg13_lv_pmos w=1u l=0.13u
XMrdn dn CK VDD VDD sg13_lv_pmos w=1u l=0.13u
XMrxp xp CK VDD VDD sg13_lv_pmos w=1u l=0.13u
XMrxn xn CK VDD VDD sg13_lv_pmos w=1u l=0.13u

* kickback cancellation
* The pair takes its channel charge from INP and INN as the tail and then the
* drains fall, and the 2 pF setpoint pin would move by about 15 mV against the
* reservoir. Same-size dummies, their channels formed in reset, give it back.
* Each dummy's source follows the inverted tail and its drain the inverted drain
* of its own input device, so both halves of the charge return in step.
XIks ks tail VDD VSS sg13g2_inv_4
XIkp kp dp VDD VSS sg13g2_inv_2
XIkn kn dn VDD VSS sg13g2_inv_2
XMdp kp INP ks VSS sg13_lv_nmos w=12u l=0.5u ng=4
XMdn kn INN ks VSS sg13_lv_nmos w=12u l=0.5u ng=4

* outputs, xp falls when INP is above INN
XIoutp OUTP xp VDD VSS sg13g2_inv_2
XIoutn OUTN xn VDD VSS sg13g2_inv_2
.ends cmp_latch_n
