nenreg VCM with an idle input, warm start, D = 0 every cycle
.include ../cells/nenreg.spice
.include ../cells/nenreg_core.spice
.include ../cells/mdac.spice
.include harness.spice

* mid-scale input, 10 mV differential, inside the D = 0 range
VINPS vinp_s 0 0.605
VINNS vinn_s 0 0.595
VDPS dp_s 0 0
VDMS dm_s 0 0

VPD pd_s 0 pwl(0 {vdd} 25n {vdd} 25.1n 0)
VDEC dec3_s 0 0
VDEC2 dec2_s 0 0
VDEC1 dec1_s 0 0
VDEC0 dec0_s 0 0

.include preset.spice

.control
set num_threads=1
set xtrtol=14
save vdd pd phi2e vcm xdut.xscm.xu_n xdut.xscm.xd_n
tran 0.1n 960n 0 1n uic
wrdata idle.dat v(phi2e) v(vcm) v(pd) v(vdd) v(xdut.xscm.xu_n) v(xdut.xscm.xd_n)
.endc
.end
