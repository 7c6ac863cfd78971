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
* The pull-up gate is discharged through a weak long NMOS, so the bottom plate rises in
* about 1 ns and the top plate, held by the transfer switch, stays close to RAIL.
* min W, 2 um L: slow fall of lift_b
XMgn lift_b boost VSS VSS sg13_lv_nmos w=0.15u l=2u
* min size: fast turn-off of the pull-up
XMgp lift_b boost VDD VDD sg13_lv_pmos w=0.3u l=0.13u
* as wide as the precharge switch, so the bottom plate moves little when the top returns to VDD
XMbp bot lift_b VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4
* pull-down, its speed does not matter because the top plate is then held at VDD
XMbn bot boost_b VSS VSS sg13_lv_nmos w=1u l=0.13u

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
