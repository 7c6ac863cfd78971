nenreg simulation cost, 22 cycles of the clean bench with accounting
.include ../cells/nenreg.spice
.include ../cells/nenreg_core.spice
.include ../cells/mdac.spice
.include harness.spice
.include ../tests/cases/codes_random.spice

VPD pd_s 0 pwl(0 {vdd} 25n {vdd} 25.1n 0)
VDEC dec3_s 0 0
VDEC2 dec2_s 0 0
VDEC1 dec1_s 0 0
VDEC0 dec0_s 0 0

.include preset.spice

.control
set num_threads=1
set xtrtol=14
save vrefp_c vrefm_c
tran 0.1n 440n 0 1n uic
rusage all
echo "cycles = 22"
.endc
.end
