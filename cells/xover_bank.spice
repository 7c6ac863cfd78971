* nenreg dirty/clean crossover switch bank for the two sampling-capacitor bottom plates
.subckt xover_bank BPP BPN VREFP_D VREFP_C VREFM_D VREFM_C VCM DP DM PHI2 XO VDD VSS

* crossover edges: dirty opens two gates after XO, clean closes three gates after XO
XIX0 xob XO VDD VSS sg13g2_inv_2
XIX1 xod xob VDD VSS sg13g2_inv_2

* code decode; D = 0 sends both plates to VCM for the whole amplify phase
XDC0 nocode DP DM VDD VSS sg13g2_nor2_1
XDC1 cmon PHI2 nocode VDD VSS sg13g2_and2_2
XDC2 cmonb cmon VDD VSS sg13g2_inv_2

* P side drivers: DP to VREFP, DM to VREFM
XPG1 gpd_p PHI2 xob DP VDD VSS sg13g2_nand3_1
XPG2 gpc_p xod DP VDD VSS sg13g2_nand2_1
XPG3 gmdb_p PHI2 xob DM VDD VSS sg13g2_nand3_1
XPG4 gmd_p gmdb_p VDD VSS sg13g2_inv_2
XPG5 gmcb_p xod DM VDD VSS sg13g2_nand2_1
XPG6 gmc_p gmcb_p VDD VSS sg13g2_inv_1
XPG7 gpcd_p gpc_p VDD VSS sg13g2_inv_1

* N side drivers: DM to VREFP, DP to VREFM
XNG1 gpd_n PHI2 xob DM VDD VSS sg13g2_nand3_1
XNG2 gpc_n xod DM VDD VSS sg13g2_nand2_1
XNG3 gmdb_n PHI2 xob DP VDD VSS sg13g2_nand3_1
XNG4 gmd_n gmdb_n VDD VSS sg13g2_inv_2
XNG5 gmcb_n xod DP VDD VSS sg13g2_nand2_1
XNG6 gmc_n gmcb_n VDD VSS sg13g2_inv_1
XNG7 gpcd_n gpc_n VDD VSS sg13g2_inv_1

* P side switches
* dirty switches carry the slewing charge, up to 175 fC in 4 ns
XMPD_P BPP gpd_p VREFP_D VDD sg13_lv_pmos w=12u l=0.13u ng=4
XMMD_P BPP gmd_p VREFM_D VSS sg13_lv_nmos w=6u l=0.13u ng=2
* clean switches only settle the tail, kept small for injection
XMPC_P BPP gpc_p VREFP_C VDD sg13_lv_pmos w=4u l=0.13u ng=2
XMMC_P BPP gmc_p VREFM_C VSS sg13_lv_nmos w=2u l=0.13u ng=1
* half-size dummies clocked against the clean switches
XDPC_P BPP gpcd_p BPP VDD sg13_lv_pmos w=2u l=0.13u ng=1
XDMC_P BPP gmcb_p BPP VSS sg13_lv_nmos w=1u l=0.13u ng=1
* VCM gate drive is only 0.48 V at ss_cold, hence the wide pair
XMCN_P BPP cmon VCM VSS sg13_lv_nmos w=12u l=0.13u ng=4
XMCP_P BPP cmonb VCM VDD sg13_lv_pmos w=24u l=0.13u ng=8

* N side switches, mirrored
XMPD_N BPN gpd_n VREFP_D VDD sg13_lv_pmos w=12u l=0.13u ng=4
XMMD_N BPN gmd_n VREFM_D VSS sg13_lv_nmos w=6u l=0.13u ng=2
XMPC_N BPN gpc_n VREFP_C VDD sg13_lv_pmos w=4u l=0.13u ng=2
XMMC_N BPN gmc_n VREFM_C VSS sg13_lv_nmos w=2u l=0.13u ng=1
XDPC_N BPN gpcd_n BPN VDD sg13_lv_pmos w=2u l=0.13u ng=1
XDMC_N BPN gmcb_n BPN VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMCN_N BPN cmon VCM VSS sg13_lv_nmos w=12u l=0.13u ng=4
XMCP_N BPN cmonb VCM VDD sg13_lv_pmos w=24u l=0.13u ng=8

* wire estimates, bottom-plate runs to the capacitor arrays
CWBP BPP VSS 10f
CWBN BPN VSS 10f
CWX xod VSS 3f
.ends xover_bank
