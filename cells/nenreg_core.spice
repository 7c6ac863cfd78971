* nenreg core: clean regulator pair, clean reservoirs, crossover bank and start-up shorts
.subckt nenreg_core VREFP_C VREFM_C VREFP_D VREFM_D VCM VSETP_C VSETM_C BPP BPN DP DM
+ PHI2 XO CKC PKC RST SHORTP SHORTM VDD VSS

* clean VREFP loop
XCMPP VREFP_C VSETP_C CKC RST abovep belowp VDD VSS cmp_clean_n
XSRCP VREFP_C PKC belowp abovep VDD VSS qsrc_bidir
* 100 pF: 16 units of 64.55 um square, as drawn
XCRP VREFP_C VSS cap_cmim w=64.55u l=64.55u m=16

* clean VREFM loop
XCMPM VREFM_C VSETM_C CKC RST abovem belowm VDD VSS cmp_clean_p
XSRCM VREFM_C PKC belowm abovem VDD VSS qsrc_bidir c_up=2.5f c_dn=54f
XCRM VREFM_C VSS cap_cmim w=64.55u l=64.55u m=16

* crossover bank
XXO BPP BPN VREFP_D VREFP_C VREFM_D VREFM_C VCM DP DM PHI2 XO VDD VSS xover_bank

* start-up shorts; transmission gates because the rails start from 0 V
* Wide enough that a 3 pC charger packet on the dirty rail is shared with the clean reservoir
* within about 1 ns, before the dirty comparator decides; 4 um switches took 11 ns, so the
* comparator saw the dirty rail's spike, stopped the charger early and opened the short with
* the clean rail 40 mV low.
XSPI shortpb SHORTP VDD VSS sg13g2_inv_2
XSPN VREFP_C SHORTP VREFP_D VSS sg13_lv_nmos w=40u l=0.13u ng=8
XSPP VREFP_C shortpb VREFP_D VDD sg13_lv_pmos w=80u l=0.13u ng=16
XSMI shortmb SHORTM VDD VSS sg13g2_inv_2
XSMN VREFM_C SHORTM VREFM_D VSS sg13_lv_nmos w=40u l=0.13u ng=8
XSMP VREFM_C shortmb VREFM_D VDD sg13_lv_pmos w=80u l=0.13u ng=16

.ends nenreg_core
