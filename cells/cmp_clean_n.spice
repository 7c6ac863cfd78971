* Double-tail comparator with integrating NMOS preamplifier, for the clean VREFP loop
.subckt cmp_clean_n INP INN CK RST OUTP OUTN VDD VSS

* input isolation
* The preamplifier's gate charge lands on 1.2 pF per input as common mode, so the
* 2 pF setpoint pin does not move against the reservoir during integration.
XRinp INP ip VSS rppd w=1u l=3.8u
XRinn INN in VSS rppd w=1u l=3.8u
XCinp VSS ip VSS VSS sg13_lv_nmos w=10u l=10u
XCinn VSS in VSS VSS sg13_lv_nmos w=10u l=10u

XIckb ckb CK VDD VSS sg13g2_inv_1

* decision detect, one NOR for each job so both latch nodes see the same load
XIrun run lat_p lat_n VDD VSS sg13g2_nor2_1
XIhold hold lat_n lat_p VDD VSS sg13g2_nor2_1

* preamplifier tail, current-limited and cut once the latch has decided
XMtail cs CK tk VSS sg13_lv_nmos w=2u l=0.5u
XMstop tk run VSS VSS sg13_lv_nmos w=2u l=0.13u

* source node held at VDD in reset
* Left floating it creeps back towards the inputs over tens of ns, and the gate
* charge taken at the next turn-on, so the trip point, would depend on how long
* the clock has been idle.
XMrcs cs CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* input pair, wide for weak inversion
XMinp dip ip cs VSS sg13_lv_nmos w=32u l=0.5u ng=8
XMinn din in cs VSS sg13_lv_nmos w=32u l=0.5u ng=8

* integration capacitors and precharge to VDD
XCip dip VSS cap_cmim w=8u l=8u
XCin din VSS cap_cmim w=8u l=8u
XMrp dip CK VDD VDD sg13_lv_pmos w=1u l=0.13u
XMrn din CK VDD VDD sg13_lv_pmos w=1u l=0.13u

* second stage, released when dip or din has fallen far enough
* The release devices are kept small because their own gate coupling pulls
* the latch the wrong way.
XMt2 lt ckb VDD VDD sg13_lv_pmos w=1u l=0.13u
XMlpp lat_p lat_n lt VDD sg13_lv_pmos w=2u l=0.13u
XMlpn lat_n lat_p lt VDD sg13_lv_pmos w=2u l=0.13u
XMlnp lat_p lat_n VSS VSS sg13_lv_nmos w=2u l=0.13u
XMlnn lat_n lat_p VSS VSS sg13_lv_nmos w=2u l=0.13u
XMrlp lat_p dip rl VSS sg13_lv_nmos w=0.5u l=0.5u
XMrln lat_n din rl VSS sg13_lv_nmos w=0.5u l=0.5u
XMrlk rl hold VSS VSS sg13_lv_nmos w=2u l=0.13u

* output latches, held through any number of idle cycles, cleared by RST
XSsp sp lat_p qp VDD VSS sg13g2_nor2_1
XSqp qp lat_n RST sp VDD VSS sg13g2_nor3_1
XSsn sn lat_n qn VDD VSS sg13g2_nor2_1
XSqn qn lat_p RST sn VDD VSS sg13g2_nor3_1
XOp OUTP sp RST VDD VSS sg13g2_nor2_2
XOn OUTN sn RST VDD VSS sg13g2_nor2_2
.ends cmp_clean_n
