* clean reference source, up and down; defaults for VREFP
.subckt qsrc_bidir RAIL PK UP DN VDD VSS c_up=4.5f c_dn=12.5f

* up capacitor, bottom-plate boosted
* A boosted packet C*(2*VDD - V) changes far less over the VDD corners at 0.95 V than C*(VDD - V).
XCu top_u bot_u cap_cmim w={sqrt(c_up/1.5e-15)*1e-6} l={sqrt(c_up/1.5e-15)*1e-6}
* Wire estimates from the drawn core: its extracted packets exceed this cell's by 1.2 to 3.3 fC up
* and 1.1 to 3.8 fC down at tt with 1 fF here, which about 4 fF more on each top plate accounts for.
Cw_topu top_u VSS 5f
Cw_botu bot_u VSS 1f

* up switches
* minimum size everywhere, to keep charge injection small against a 12 fC packet
XMpu top_u pre_ub VDD VDD sg13_lv_pmos w=0.3u l=0.13u
* transmission gate, the same cell works on 0.25 V and 0.95 V
XMxun top_u xu_n RAIL VSS sg13_lv_nmos w=0.3u l=0.13u
XMxup top_u xu_b RAIL VDD sg13_lv_pmos w=0.3u l=0.13u

* up bottom plate driver
* A kit inverter lifts the bottom plate through 50 kohm, so it rises with a 0.5 ns time
* constant and the top plate, already on RAIL, overshoots little. The earlier long-L pull-down
* on a slowly falling gate was where whole-circuit runs stopped with a time step too small.
Xlift lift boost_b VDD VSS sg13g2_inv_1
XRlift lift bot_u VSS rhigh w=0.5u l=18.4u

* up sequencer and boost latch
Xenu en_ub PK UP VDD VSS sg13g2_nand2_1
Xpreu pre_ub en_ub xu_b VDD VSS sg13g2_nand2_1
Xxu xu en_ub pre_ub VDD VSS sg13g2_nor2b_1
Xxun xu_n xu VDD VSS sg13g2_buf_1
Xxub xu_b xu_n VDD VSS sg13g2_inv_1
Xset boost xu_b boost_b VDD VSS sg13g2_nand2_1
Xrst boost_b pre_ub boost VDD VSS sg13g2_nand2_1

* down capacitor, shorted between packets
XCd top_d VSS cap_cmim w={sqrt(c_dn/1.5e-15)*1e-6} l={sqrt(c_dn/1.5e-15)*1e-6}
* wire estimate, as above
Cw_topd top_d VSS 5f

* down switches, minimum size as above
XMpd top_d pre_d VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMxdn top_d xd_n RAIL VSS sg13_lv_nmos w=0.3u l=0.13u
XMxdp top_d xd_b RAIL VDD sg13_lv_pmos w=0.3u l=0.13u

* down sequencer
Xend en_db PK DN VDD VSS sg13g2_nand2_1
Xpred pre_d xd_b en_db VDD VSS sg13g2_and2_1
Xxd xd en_db pre_d VDD VSS sg13g2_nor2_1
Xxdn xd_n xd VDD VSS sg13g2_buf_1
Xxdb xd_b xd_n VDD VSS sg13g2_inv_1
.ends qsrc_bidir
