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

* warm start: every reservoir at its setpoint. With uic an initial condition must sit on the
* capacitor's own node, behind the model's series resistor, and the nodes that share charge
* with a rail at t = 0 (setpoint pins, comparator input filters) start at their levels too.
.ic v(xdut.xcore.xcrp.1)=0.95 v(xdut.xcrdp.1)=0.95 v(xdut.xcore.xcrm.1)=0.25 v(xdut.xcrdm.1)=0.25
+ v(xdut.xcrcm.1)=0.6 v(vrefp_c)=0.95 v(vrefp_d)=0.95 v(vrefm_c)=0.25 v(vrefm_d)=0.25 v(vcm)=0.6
+ v(vsetp_c)=0.95 v(vsetp_d)=0.95 v(vsetm_c)=0.25 v(vsetm_d)=0.25 v(vsetcm)=0.6
+ v(xdut.xcore.xcmpp.ip)=0.95 v(xdut.xcore.xcmpp.in)=0.95
+ v(xdut.xcore.xcmpm.ip)=0.25 v(xdut.xcore.xcmpm.in)=0.25
+ v(xdut.xcdp.ip)=0.95 v(xdut.xcdp.in)=0.95 v(xdut.xcdm.ip)=0.25 v(xdut.xcdm.in)=0.25
+ v(xdut.xccm.ip)=0.6 v(xdut.xccm.in)=0.6
.options acct
.control
set num_threads=1
set xtrtol=7
save vrefp_c vrefm_c
tran 0.1n 440n 0 1n uic
rusage all
echo "cycles = 22"
.endc
.end
