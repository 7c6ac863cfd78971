nenreg clean reference band, warm start, pseudo-random codes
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
* At xtrtol=14 the run at tt stopped with a time step too small at 5.166 us; at 12 the
* runs at every corner finish, at 6% more CPU (doc/design_notes.rst).
set xtrtol=12
save vdd i(VDD) phi2e vrefp_c vrefm_c xdut.xmdac.phi1s xdut.xmdac.phi2s
tran 0.1n 5360n 0 1n uic
wrdata clean.dat v(phi2e) v(vrefp_c) v(vrefm_c) v(xdut.xmdac.phi1s) v(xdut.xmdac.phi2s) i(VDD) v(vdd)
.endc
.end
