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
* xtrtol=14, as the other whole-circuit benches: 12 cost 6% more, and which setting runs past
* the simulator's stops changes with the netlist (doc/design_notes.rst).
set xtrtol=14
save vdd i(VDD) phi2e vrefp_c vrefm_c xdut.xmdac.phi1s xdut.xmdac.phi2s
tran 0.1n 5160n 0 1n uic
wrdata clean.dat v(phi2e) v(vrefp_c) v(vrefm_c) v(xdut.xmdac.phi1s) v(xdut.xmdac.phi2s) i(VDD) v(vdd)
.endc
.end
