* nenreg top: dirty loops, VCM loop, chargers, phases, sequencer and first-stage MDAC
.subckt nenreg VDD VDDA VSS CLK PD DEC3 DEC2 DEC1 DEC0 VSETP_C VSETP_D VSETM_C VSETM_D VSETCM
+ IBIAS VINP VINN DP DM VOUTP VOUTN PHI2E VREFP_C VREFM_C VREFP_D VREFM_D VCM

* phases
XPG CLK run amp enc phi1 phi1b phi1e phi1eb phi2 phi2b PHI2E xo xob ckd pkd ckc pkc VDD VSS phasegen

* sequencer, co-simulated; every output reaches the analog blocks through a kit buffer
XSQI0 clkq CLK VDD VSS sg13g2_buf_1
ASQI [belowcm belowm belowp abovecm abovem abovep DEC3 DEC2 DEC1 DEC0 PD clkq]
+ [dbcm dbm dbp dacm dam dap dd3 dd2 dd1 dd0 dpd dclk] seqin
ASEQ [dbcm dbm dbp dacm dam dap dd3 dd2 dd1 dd0 dpd dclk]
+ [dpull dsm dsp dccm dcm dcp denc damp drun] seqlogic
ASQO [dpull dsm dsp dccm dcm dcp denc damp drun]
+ [qpull qsm qsp qccm qcm qcp qenc qamp qrun] seqout
.model seqin adc_bridge in_low={vdd/2} in_high={vdd/2}
.model seqlogic d_cosim simulation="ivlng" sim_args=["$ROOT/build/nenreg_seq.vvp"]
.model seqout dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
XSQ0 run qrun VDD VSS sg13g2_buf_1
XSQ1 amp qamp VDD VSS sg13g2_buf_1
XSQ2 enc qenc VDD VSS sg13g2_buf_1
XSQ3 chgp qcp VDD VSS sg13g2_buf_1
XSQ4 chgm qcm VDD VSS sg13g2_buf_1
XSQ5 chgcm qccm VDD VSS sg13g2_buf_1
XSQ6 shortp qsp VDD VSS sg13g2_buf_1
XSQ7 shortm qsm VDD VSS sg13g2_buf_1
XSQ9 pullp qpull VDD VSS sg13g2_buf_1
XSQ8 rst run VDD VSS sg13g2_inv_1

* dirty VREFP loop
XCDP VREFP_D VSETP_D ckd abovep belowp VDD VSS cmp_latch_n
XSDP VREFP_D pkd belowp VDD VSS qsrc_up
* 30 pF: 141.4 um square
XCRDP VREFP_D VSS cap_cmim w=141.4u l=141.4u

* start-up pull-down on VREFP, only while shorted to the clean rail
* With no draw from the MDAC nothing else brings an overshot VREFP pair back down
* through the dirty trip point, so the short would never open. 0.35 pF charges to
* about 0.65 V through its NMOS switch, -1.7 mV a packet on the shorted 130 pF.
XPDG pulldn abovep pullp VDD VSS sg13g2_and2_1
XSDP2 VREFP_D pkd pulldn VDD VSS qsrc_dn c=0.35p

* dirty VREFM loop
XCDM VREFM_D VSETM_D ckd abovem belowm VDD VSS cmp_latch_p
XSDM VREFM_D pkd abovem VDD VSS qsrc_dn
* 20 pF: 115.5 um square
XCRDM VREFM_D VSS cap_cmim w=115.5u l=115.5u

* VCM loop
XCCM VCM VSETCM ckd abovecm belowcm VDD VSS cmp_latch_n wp=12u ngp=4 wl=4u ll=0.13u ngl=1 wt=8u
XSCM VCM pkc belowcm abovecm VDD VSS qsrc_vcm
* 8 pF: 73.0 um square
XCRCM VCM VSS cap_cmim w=73u l=73u

* start-up chargers
XCHP VREFP_D pkd chgp belowp VDD VSS qsrc_start c=10p
XCHM VREFM_D pkd chgm belowm VDD VSS qsrc_start c=2p
XCHC VCM pkd chgcm belowcm VDD VSS qsrc_start c=0.5p

* setpoint decoupling, 2 pF MOS each: NMOS in inversion above 0.6 V, PMOS below
XKCP VSS VSETP_C VSS VSS sg13_lv_nmos w=12u l=12u
XKDP VSS VSETP_D VSS VSS sg13_lv_nmos w=12u l=12u
XKCM VDD VSETM_C VDD VDD sg13_lv_pmos w=12u l=12u
XKDM VDD VSETM_D VDD VDD sg13_lv_pmos w=12u l=12u
XKCC VSS VSETCM VSS VSS sg13_lv_nmos w=12u l=12u

* drawn core
XCORE VREFP_C VREFM_C VREFP_D VREFM_D VCM VSETP_C VSETM_C bpp bpn DP DM phi2 xo ckc pkc rst
+ shortp shortm VDD VSS nenreg_core

* first-stage MDAC
XMDAC VINP VINN bpp bpn VOUTP VOUTN VCM IBIAS phi1 phi1b phi1e phi1eb phi2 phi2b VDDA VSS mdac

* wire estimates, dirty rails and phase lines
CWDP VREFP_D VSS 30f
CWDM VREFM_D VSS 30f
CWCM VCM VSS 30f
.ends nenreg
