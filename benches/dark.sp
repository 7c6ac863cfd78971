nenreg dark start from power-down with every reservoir at 0 V, D = 0 throughout
.include ../cells/nenreg.spice
.include ../cells/nenreg_core.spice
.include ../cells/mdac.spice
.include harness.spice

* no input and no code, so the MDAC draws nothing from either reference
VINPS vinp_s 0 0.6
VINNS vinn_s 0 0.6
VDPS dp_s 0 0
VDMS dm_s 0 0

VPD pd_s 0 pwl(0 {vdd} 25n {vdd} 25.1n 0)
VDEC dec3_s 0 0
VDEC2 dec2_s 0 0
VDEC1 dec1_s 0 0
VDEC0 dec0_s 0 0

* cold start: uic leaves every reservoir at 0 V

.control
set num_threads=1
set xtrtol=14
save vdd pd phi2e vrefp_c vrefm_c
tran 0.1n 2025n 0 1n uic
wrdata dark.dat v(phi2e) v(vrefp_c) v(vrefm_c) v(pd) v(vdd)
.endc
.end
