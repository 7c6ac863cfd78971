* VCM source, up from VDD and down from VSS
.subckt qsrc_vcm RAIL PK UP DN VDD VSS

* up capacitor, charged to VDD between packets
* 24 fF drawn, about 30 fF with the switches and wiring
XCu top_u VSS cap_cmim w=4u l=4u
* wire estimate
Cw_topu top_u VSS 1f

* up switches
XMpu top_u pre_ub VDD VDD sg13_lv_pmos w=0.3u l=0.13u
* At 0.6 V both halves of the gate are barely on at ss_cold (1.08 V, -20 C). 2u settles
* the packet to 0.3 mV inside the 7.5 ns window, 0.3u left about 100 mV.
XMxun top_u xu_n RAIL VSS sg13_lv_nmos w=2u l=0.13u
XMxup top_u xu_b RAIL VDD sg13_lv_pmos w=2u l=0.13u

* up sequencer
Xenu en_ub PK UP VDD VSS sg13g2_nand2_1
Xpreu pre_ub en_ub xu_b VDD VSS sg13g2_nand2_1
Xxu xu en_ub pre_ub VDD VSS sg13g2_nor2b_1
Xxun xu_n xu VDD VSS sg13g2_buf_1
Xxub xu_b xu_n VDD VSS sg13g2_inv_1

* down capacitor, shorted between packets
* With D = 0 every cycle the MDAC pushes up to 29 fC a cycle into VCM, more than a 30 fF
* packet takes out. 73.5 fF drawn, about 80 fF with the switches, takes out at least 1.6 times
* that at every corner. The up side stays small because no code draws from VCM.
XCd top_d VSS cap_cmim w=7u l=7u
* wire estimate
Cw_topd top_d VSS 1f

* down switches, three times the up path's for three times the plate
XMpd top_d pre_d VSS VSS sg13_lv_nmos w=1u l=0.13u
XMxdn top_d xd_n RAIL VSS sg13_lv_nmos w=6u l=0.13u
XMxdp top_d xd_b RAIL VDD sg13_lv_pmos w=6u l=0.13u

* down sequencer
Xend en_db PK DN VDD VSS sg13g2_nand2_1
Xpred pre_d xd_b en_db VDD VSS sg13g2_and2_1
Xxd xd en_db pre_d VDD VSS sg13g2_nor2_1
Xxdn xd_n xd VDD VSS sg13g2_buf_1
Xxdb xd_b xd_n VDD VSS sg13g2_inv_1
.ends qsrc_vcm
