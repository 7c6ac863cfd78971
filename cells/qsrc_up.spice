* dirty VREFP source, up only, bottom-plate boosted
.subckt qsrc_up RAIL PK UP VDD VSS

* packet capacitor, 0.25 pF
XC top bot cap_cmim w=12.91u l=12.91u
* wire estimate
Cw_top top VSS 2f
Cw_bot bot VSS 2f

* top plate switches
* 8u so the precharge settles in well under the 5 ns low time at ss_cold
XMpre top pre_b VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4
* PMOS alone is enough, the top plate never goes below the 0.95 V rail
XMxf top xf_b RAIL VDD sg13_lv_pmos w=8u l=0.13u ng=4

* bottom plate driver
* A kit inverter lifts the bottom plate through 2 kohm of rppd, a time constant near 0.5 ns,
* while the transfer switch holds the top plate on RAIL. A long-L pull-down on a slowly falling
* gate drove it before, and whole-circuit runs stopped there with a time step too small.
* When the precharge returns the top plate to VDD, the bottom plate briefly rises VDD - RAIL
* above VDD. Only the resistor and the capacitor see it.
Xlift lift boost_b VDD VSS sg13g2_inv_4
XRlift lift bot VSS rppd w=1u l=7.5u

* switch sequencer
Xen en_b PK UP VDD VSS sg13g2_nand2_1
Xpre pre_b xf_done en_b VDD VSS sg13g2_nand2b_1
Xxf xf en_b pre_b VDD VSS sg13g2_nor2b_1
Xxfb xf_b xf VDD VSS sg13g2_inv_2
Xxfd xf_done xf_b VDD VSS sg13g2_inv_1

* boost latch, set once the top plate is on RAIL and cleared once it is back on VDD
Xset boost xf_b boost_b VDD VSS sg13g2_nand2_1
Xrst boost_b pre_b boost VDD VSS sg13g2_nand2_1
.ends qsrc_up
