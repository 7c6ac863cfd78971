nenreg start-up from power-down with every reservoir at 0 V, pseudo-random codes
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

* cold start: uic leaves every reservoir at 0 V

.control
set num_threads=1
* At xtrtol=14 the run at tt stopped with a time step too small at 425 ns.
set xtrtol=12
save vdd pd phi2e vrefp_c vrefm_c xdut.xcore.belowp xdut.xcore.abovep xdut.xcore.belowm xdut.xcore.abovem
tran 0.1n 2225n 0 1n uic
wrdata startup.dat v(phi2e) v(vrefp_c) v(vrefm_c) v(pd) v(vdd) v(xdut.xcore.belowp) v(xdut.xcore.abovep) v(xdut.xcore.belowm) v(xdut.xcore.abovem)
.endc
.end
