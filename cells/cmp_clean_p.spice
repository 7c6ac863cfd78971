* Double-tail comparator with integrating PMOS preamplifier, for the clean VREFM loop
.subckt cmp_clean_p INP INN CK RST OUTP OUTN VDD VSS

* input isolation
* The preamplifier's gate charge lands on 1.2 pF per input as common mode, so the
* 2 pF setpoint pin does not move against the reservoir during integration.
XRinp INP ip VDD rppd w=1u l=3.8u
XRinn INN in VDD rppd w=1u l=3.8u
XCinp VDD ip VDD VDD sg13_lv_pmos w=10u l=10u
XCinn VDD in VDD VDD sg13_lv_pmos w=10u l=10u

XIckb ckb CK VDD VSS sg13g2_inv_1

* decision detect, one NOR for each job so both latch nodes see the same load
XIrun run lat_p lat_n VDD VSS sg13g2_nor2_1
XIhold hold lat_n lat_p VDD VSS sg13g2_nor2_1
XIrunb runb run VDD VSS sg13g2_inv_1
XIholdb holdb hold VDD VSS sg13g2_inv_1

* preamplifier tail, current-limited and cut once the latch has decided
XMstop tk runb VDD VDD sg13_lv_pmos w=4u l=0.13u
XMtail cs ckb tk VDD sg13_lv_pmos w=4u l=0.3u

* source node held at VSS in reset
* Left floating it creeps back towards the inputs over tens of ns, and the gate
* charge taken at the next turn-on, so the trip point, would depend on how long
* the clock has been idle.
XMrcs cs ckb VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* input pair, wide for weak inversion
XMinp dip ip cs VDD sg13_lv_pmos w=96u l=0.3u ng=16
XMinn din in cs VDD sg13_lv_pmos w=96u l=0.3u ng=16

* integration capacitors and precharge to VSS
XCip dip VSS cap_cmim w=8u l=8u
XCin din VSS cap_cmim w=8u l=8u
XMrp dip ckb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMrn din ckb VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* second stage, released when dip or din has risen far enough
* The release devices are kept small because their own gate coupling pulls
* the latch the wrong way.
XMt2 lt CK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMlpa la lb VDD VDD sg13_lv_pmos w=2u l=0.13u
XMlpb lb la VDD VDD sg13_lv_pmos w=2u l=0.13u
XMlna la lb lt VSS sg13_lv_nmos w=2u l=0.13u
XMlnb lb la lt VSS sg13_lv_nmos w=2u l=0.13u
XMrla la din rl VDD sg13_lv_pmos w=0.5u l=0.13u
XMrlb lb dip rl VDD sg13_lv_pmos w=0.5u l=0.13u
XMrlk rl holdb VDD VDD sg13_lv_pmos w=2u l=0.13u

* la falls when INP is above INN
XIlp lat_p la VDD VSS sg13g2_inv_1
XIln lat_n lb VDD VSS sg13g2_inv_1

* output latches, held through any number of idle cycles, cleared by RST
XSsp sp lat_p qp VDD VSS sg13g2_nor2_1
XSqp qp lat_n RST sp VDD VSS sg13g2_nor3_1
XSsn sn lat_n qn VDD VSS sg13g2_nor2_1
XSqn qn lat_p RST sn VDD VSS sg13g2_nor3_1
XOp OUTP sp RST VDD VSS sg13g2_nor2_2
XOn OUTN sn RST VDD VSS sg13g2_nor2_2
.ends cmp_clean_p
