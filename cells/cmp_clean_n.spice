* Dynamic-bias NMOS preamplifier and StrongARM latch, for the clean VREFP loop
.subckt cmp_clean_n INP INN CK RST OUTP OUTN VDD VSS

* input isolation, about 5 kohm onto 1.2 pF per input
* The pair's gate charge lands on the 1.2 pF as common mode and only a small part
* of it reaches the 2 pF setpoint pin within the decision.
XRinp INP ip VSS rppd w=1u l=19u
XRinn INN in VSS rppd w=1u l=19u
XCinp VSS ip VSS VSS sg13_lv_nmos w=10u l=10u
XCinn VSS in VSS VSS sg13_lv_nmos w=10u l=10u

* preamplifier clock, high from CK rising until the latch has decided
* Ending the integration at the decision returns the pair's gate charge within
* about a nanosecond of drawing it, so the setpoint's 1 kohm and 2 pF see a short
* doublet that has died out by the next decision, instead of a kick and a return
* 9 ns apart.
XIckb ckb CK VDD VSS sg13g2_inv_1
XIpa pa ckb lat_p lat_n VDD VSS sg13g2_nor3_1
XIpab pab pa VDD VSS sg13g2_inv_1

* input pair, 32 um2 for about 1 mV of offset, wide for weak inversion
XMinp dip ip cs VSS sg13_lv_nmos w=64u l=0.5u ng=16
XMinn din in cs VSS sg13_lv_nmos w=64u l=0.5u ng=16

* integrating nodes, precharged to VDD
XCip dip VSS cap_cmim w=6u l=6u
XCin din VSS cap_cmim w=6u l=6u
XMrp dip pa VDD VDD sg13_lv_pmos w=1u l=0.13u
XMrn din pa VDD VDD sg13_lv_pmos w=1u l=0.13u

* dynamic tail
* The pair charges ct from VSS until its own gate drive runs out, so the charge per
* decision is bounded by the capacitor ratio. The source node is held at VDD in
* reset, which keeps the pair off.
XMrcs cs pa VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMtail cs pa ct VSS sg13_lv_nmos w=4u l=0.13u
XCt ct VSS cap_cmim w=13u l=13u
XMrct ct pab VSS VSS sg13_lv_nmos w=1u l=0.13u

* latch clock, about 1 ns after CK
* The third cell lets the integrating nodes fall by about 0.35 V before the latch
* fires, which roughly doubles the gain that divides the latch's offset. The decision
* still lands well inside the packet window at ss_cold.
XDck1 ckm CK VDD VSS sg13g2_dlygate4sd3_1
XDck2 ckm2 ckm VDD VSS sg13g2_dlygate4sd3_1
XDck3 ckd ckm2 VDD VSS sg13g2_dlygate4sd1_1

* StrongARM latch on the integrating nodes
* Its pair sits near VDD, far inside its own headroom, and its offset is divided
* by the preamplifier's gain.
XMt2 ts ckd VSS VSS sg13_lv_nmos w=2u l=0.13u
* pair wide enough to sit near weak inversion
XMsp xp din ts VSS sg13_lv_nmos w=8u l=0.5u ng=2
XMsn xn dip ts VSS sg13_lv_nmos w=8u l=0.5u ng=2
* The cross-coupled NMOS in series with the pair set most of the offset at
* 1/0.13 um. 1.2 um2 at 0.3 um keeps them clear of the short-channel length spread.
XMnp sa_p sa_n xp VSS sg13_lv_nmos w=4u l=0.3u
XMnn sa_n sa_p xn VSS sg13_lv_nmos w=4u l=0.3u
XMpp sa_p sa_n VDD VDD sg13_lv_pmos w=1u l=0.13u
XMpn sa_n sa_p VDD VDD sg13_lv_pmos w=1u l=0.13u
XMrxp xp ckd VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMrxn xn ckd VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMrsp sa_p ckd VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMrsn sa_n ckd VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* lat_p rises when INP is above INN
XIlp lat_p sa_p VDD VSS sg13g2_inv_1
XIln lat_n sa_n VDD VSS sg13g2_inv_1

* output latches, held through any number of idle cycles, cleared by RST
* The set inputs are buffered. Loaded directly by the latch, lat_p and lat_n saw a gate
* load that depended on the held state, and through the inverters that reached sa_p and
* sa_n as about 0.1 mV of hysteresis.
XIbp lat_pb lat_p VDD VSS sg13g2_inv_1
XIbn lat_nb lat_n VDD VSS sg13g2_inv_1
XIrstb rstb RST VDD VSS sg13g2_inv_1
XSp vp lat_pb up VDD VSS sg13g2_nand2_1
XSpb up vp lat_nb rstb VDD VSS sg13g2_nand3_1
XSn vn lat_nb un VDD VSS sg13g2_nand2_1
XSnb un vn lat_pb rstb VDD VSS sg13g2_nand3_1
XOp OUTP up VDD VSS sg13g2_inv_2
XOn OUTN un VDD VSS sg13g2_inv_2
.ends cmp_clean_n
