* nenreg dirty/clean crossover switch bank for the two sampling-capacitor bottom plates
.subckt xover_bank BPP BPN VREFP_D VREFP_C VREFM_D VREFM_C VCM DP DM PHI2 XO VDD VSS

* crossover edges
* The dirty switches open one gate after XO and their dummies close one gate later. The clean
* switches close two gates after that (xod) but open on xoc, so they are off before phi1.
XIX0 xob XO VDD VSS sg13g2_inv_2
XIX1 xoc xob VDD VSS sg13g2_inv_2
XIX2 xod xoc VDD VSS sg13g2_buf_1

* code decode; D = 0 sends both plates to VCM for the whole amplify phase
XDC0 nocode DP DM VDD VSS sg13g2_nor2_1
XDC1 cmon PHI2 nocode VDD VSS sg13g2_and2_2
XDC2 cmonb cmon VDD VSS sg13g2_inv_2

* P side drivers: DP to VREFP, DM to VREFM
* Every dummy gate is the inverse of its switch gate, so it moves after the switch has cut off.
XPG1 gpd_p PHI2 xob DP VDD VSS sg13g2_nand3_1
XPG2 gpdd_p gpd_p VDD VSS sg13g2_inv_1
XPG3 gpc_p xoc xod DP VDD VSS sg13g2_nand3_1
XPG4 gpcd_p gpc_p VDD VSS sg13g2_inv_1
XPG5 gmdb_p PHI2 xob DM VDD VSS sg13g2_nand3_1
XPG6 gmd_p gmdb_p VDD VSS sg13g2_inv_2
XPG7 gmdd_p gmd_p VDD VSS sg13g2_inv_1
XPG8 gmcb_p xoc xod DM VDD VSS sg13g2_nand3_1
XPG9 gmc_p gmcb_p VDD VSS sg13g2_inv_1
XPG10 gmcd_p gmc_p VDD VSS sg13g2_inv_1

* N side drivers: DM to VREFP, DP to VREFM
XNG1 gpd_n PHI2 xob DM VDD VSS sg13g2_nand3_1
XNG2 gpdd_n gpd_n VDD VSS sg13g2_inv_1
XNG3 gpc_n xoc xod DM VDD VSS sg13g2_nand3_1
XNG4 gpcd_n gpc_n VDD VSS sg13g2_inv_1
XNG5 gmdb_n PHI2 xob DP VDD VSS sg13g2_nand3_1
XNG6 gmd_n gmdb_n VDD VSS sg13g2_inv_2
XNG7 gmdd_n gmd_n VDD VSS sg13g2_inv_1
XNG8 gmcb_n xoc xod DP VDD VSS sg13g2_nand3_1
XNG9 gmc_n gmcb_n VDD VSS sg13g2_inv_1
XNG10 gmcd_n gmc_n VDD VSS sg13g2_inv_1

* P side switches
* dirty switches carry the slewing charge, up to 175 fC in 4 ns
XMPD_P BPP gpd_p VREFP_D VDD sg13_lv_pmos w=12u l=0.13u ng=4
XMMD_P BPP gmd_p VREFM_D VSS sg13_lv_nmos w=6u l=0.13u ng=2
* The dirty switch's charge lands on the floating plate and would reach the clean rail. The
* dummies close on the floating plate and take it back; widths trimmed in the xover bench.
XDPD_P BPP gpdd_p BPP VDD sg13_lv_pmos w=6.6u l=0.13u ng=2
XDMD_P BPP gmdd_p BPP VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
* clean switches only settle the tail, kept small for injection
XMPC_P BPP gpc_p VREFP_C VDD sg13_lv_pmos w=4u l=0.13u ng=2
XMMC_P BPP gmc_p VREFM_C VSS sg13_lv_nmos w=2u l=0.13u ng=1
* half size; they open while the clean switch is on and close once it is off
XDPC_P BPP gpcd_p BPP VDD sg13_lv_pmos w=2u l=0.13u ng=1
XDMC_P BPP gmcd_p BPP VSS sg13_lv_nmos w=1u l=0.13u ng=1
* VCM gate drive is only 0.48 V at ss_cold, hence the wide pair
XMCN_P BPP cmon VCM VSS sg13_lv_nmos w=12u l=0.13u ng=4
XMCP_P BPP cmonb VCM VDD sg13_lv_pmos w=24u l=0.13u ng=8

* N side switches, mirrored
XMPD_N BPN gpd_n VREFP_D VDD sg13_lv_pmos w=12u l=0.13u ng=4
XMMD_N BPN gmd_n VREFM_D VSS sg13_lv_nmos w=6u l=0.13u ng=2
XDPD_N BPN gpdd_n BPN VDD sg13_lv_pmos w=6.6u l=0.13u ng=2
XDMD_N BPN gmdd_n BPN VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XMPC_N BPN gpc_n VREFP_C VDD sg13_lv_pmos w=4u l=0.13u ng=2
XMMC_N BPN gmc_n VREFM_C VSS sg13_lv_nmos w=2u l=0.13u ng=1
XDPC_N BPN gpcd_n BPN VDD sg13_lv_pmos w=2u l=0.13u ng=1
XDMC_N BPN gmcd_n BPN VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMCN_N BPN cmon VCM VSS sg13_lv_nmos w=12u l=0.13u ng=4
XMCP_N BPN cmonb VCM VDD sg13_lv_pmos w=24u l=0.13u ng=8

* wire estimates, bottom-plate runs to the capacitor arrays
CWBP BPP VSS 10f
CWBN BPN VSS 10f
CWX xod VSS 3f
.ends xover_bank
