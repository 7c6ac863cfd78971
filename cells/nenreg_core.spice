* nenreg core: clean regulator pair, clean reservoirs, crossover bank and start-up shorts
.subckt nenreg_core VREFP_C VREFM_C VREFP_D VREFM_D VCM VSETP_C VSETM_C BPP BPN DP DM
+ PHI2 XO CKC PKC RST SHORTP SHORTM VDD VSS

* clean VREFP loop
XCMPP VREFP_C VSETP_C CKC RST abovep belowp VDD VSS cmp_clean_n
XSRCP VREFP_C PKC belowp abovep VDD VSS qsrc_bidir
* 100 pF: 258.2 um square
XCRP VREFP_C VSS cap_cmim w=258.2u l=258.2u

* clean VREFM loop
XCMPM VREFM_C VSETM_C CKC RST abovem belowm VDD VSS cmp_clean_p
XSRCM VREFM_C PKC belowm abovem VDD VSS qsrc_bidir c_up=5f c_dn=51f
XCRM VREFM_C VSS cap_cmim w=258.2u l=258.2u

* crossover bank
XXO BPP BPN VREFP_D VREFP_C VREFM_D VREFM_C VCM DP DM PHI2 XO VDD VSS xover_bank

* start-up shorts; transmission gates because the rails start from 0 V
XSPI shortpb SHORTP VDD VSS sg13g2_inv_1
XSPN VREFP_C SHORTP VREFP_D VSS sg13_lv_nmos w=4u l=0.13u ng=2
XSPP VREFP_C shortpb VREFP_D VDD sg13_lv_pmos w=8u l=0.13u ng=2
XSMI shortmb SHORTM VDD VSS sg13g2_inv_1
XSMN VREFM_C SHORTM VREFM_D VSS sg13_lv_nmos w=4u l=0.13u ng=2
XSMP VREFM_C shortmb VREFM_D VDD sg13_lv_pmos w=8u l=0.13u ng=2

* wire estimates, rail straps across the reservoirs
CWP VREFP_C VSS 40f
CWM VREFM_C VSS 40f
.ends nenreg_core
