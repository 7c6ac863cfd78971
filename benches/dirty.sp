nenreg dirty references, warm start, full-scale alternating code
.include ../cells/nenreg.spice
.include ../cells/nenreg_core.spice
.include ../cells/mdac.spice
.include harness.spice
.include ../tests/cases/codes_alternating.spice

VPD pd_s 0 pwl(0 {vdd} 25n {vdd} 25.1n 0)
VDEC dec3_s 0 0
VDEC2 dec2_s 0 0
VDEC1 dec1_s 0 0
VDEC0 dec0_s 0 0

.include preset.spice

.control
set num_threads=1
set xtrtol=14
save vdd phi2e vrefp_d vrefm_d
tran 0.1n 680n 0 1n uic
wrdata dirty.dat v(phi2e) v(vrefp_d) v(vrefm_d) v(vdd)
.endc
.end
