* Dynamic-bias PMOS preamplifier and StrongARM latch, for the clean VREFM loop
.subckt cmp_clean_p INP INN CK RST OUTP OUTN VDD VSS

* input isolation, about 5 kohm onto 1.2 pF per input
* The pair's gate charge lands on the 1.2 pF as common mode and only a small part
* of it reaches the 2 pF setpoint pin within the decision.
XRinp INP ip VDD rppd w=1u l=19u
XRinn INN in VDD rppd w=1u l=19u
XCinp VDD ip VDD VDD sg13_lv_pmos w=10u l=10u
XCinn VDD in VDD VDD sg13_lv_pmos w=10u l=10u

XIckb ckb CK VDD VSS sg13g2_inv_1

* preamplifier clock, high from CK rising until the latch has decided
* Ending the integration at the decision returns the pair's gate charge within
* about a nanosecond of drawing it, so the setpoint's 1 kohm and 2 pF see a short
* doublet that has died out by the next decision.
XIpab pab CK lat_pb lat_nb VDD VSS sg13g2_nand3_1
XIpa pa pab VDD VSS sg13g2_inv_1

* input pair, 24 um2 for 0.6 mV of offset, wide for weak inversion
XMinp dip ip cs VDD sg13_lv_pmos w=48u l=0.5u ng=12
XMinn din in cs VDD sg13_lv_pmos w=48u l=0.5u ng=12

* integrating nodes, precharged to VSS
XCip dip VSS cap_cmim w=6u l=6u
XCin din VSS cap_cmim w=6u l=6u
XMrp dip pab VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMrn din pab VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* dynamic tail
* The pair discharges ct from VDD until its own gate drive runs out, so the charge
* per decision is bounded by the capacitor ratio. The source node is held at VSS in
* reset, which keeps the pair off.
XMrcs cs pab VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMtail cs pab ct VDD sg13_lv_pmos w=8u l=0.13u
XCt ct VSS cap_cmim w=14u l=14u
XMrct ct pa VDD VDD sg13_lv_pmos w=2u l=0.13u

* latch clock, low from about 0.7 ns after CK rises, once the preamplifier has
* built most of its gain
XDck1 ckm ckb VDD VSS sg13g2_dlygate4sd3_1
XDck2 ckdb ckm VDD VSS sg13g2_dlygate4sd3_1

* StrongARM latch on the integrating nodes
* Its pair sits near VSS, far inside its own headroom, and its offset is divided
* by the preamplifier's gain.
* tail sized for the delay at ss_cold
XMt2 ts ckdb VDD VDD sg13_lv_pmos w=8u l=0.13u
XMsp xp dip ts VDD sg13_lv_pmos w=8u l=0.5u ng=2
XMsn xn din ts VDD sg13_lv_pmos w=8u l=0.5u ng=2
XMpp sa_p sa_n xp VDD sg13_lv_pmos w=2u l=0.26u
XMpn sa_n sa_p xn VDD sg13_lv_pmos w=2u l=0.26u
* The NMOS pair turns on near its threshold, where its mismatch counts most. A longer
* channel matches better and weakens it, at the cost of some regeneration speed.
XMnp sa_p sa_n VSS VSS sg13_lv_nmos w=1.5u l=0.4u
XMnn sa_n sa_p VSS VSS sg13_lv_nmos w=1.5u l=0.4u
XMrxp xp ckdb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMrxn xn ckdb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMrsp sa_p ckdb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMrsn sa_n ckdb VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* lat_pb falls when INP is above INN
XIlp lat_pb sa_p VDD VSS sg13g2_inv_1
XIln lat_nb sa_n VDD VSS sg13g2_inv_1

* output latches, held through any number of idle cycles, cleared by RST
XIrstb rstb RST VDD VSS sg13g2_inv_1
XSp up lat_pb vp VDD VSS sg13g2_nand2_1
XSpb vp up lat_nb rstb VDD VSS sg13g2_nand3_1
XSn un lat_nb vn VDD VSS sg13g2_nand2_1
XSnb vn un lat_pb rstb VDD VSS sg13g2_nand3_1
XOp OUTP vp VDD VSS sg13g2_inv_2
XOn OUTN vn VDD VSS sg13g2_inv_2
.ends cmp_clean_p
