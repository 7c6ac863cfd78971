nenreg regulator power by block, 20 cycles of the clean bench at tt
.include $ROOT/build/power/nenreg.spice
.include $ROOT/cells/nenreg_core.spice
.include $ROOT/build/power/mdac.spice
.include $ROOT/benches/harness.spice
.include $ROOT/tests/cases/codes_random.spice

VPD pd_s 0 pwl(0 {vdd} 25n {vdd} 25.1n 0)
VDEC dec3_s 0 0
VDEC2 dec2_s 0 0
VDEC1 dec1_s 0 0
VDEC0 dec0_s 0 0

.include $ROOT/benches/preset.spice

.control
set num_threads=1
set xtrtol=14
save vdd i(VDD) i(VDDA) i(v.xdut.vphasegen) i(v.xdut.vcore) i(v.xdut.vcomparators)
+ i(v.xdut.vsources) i(v.xdut.vchargers) i(v.xdut.vsequencer) i(v.xdut.vsetpoints)
+ i(v.xdut.xmdac.vdrive)
tran 0.1n 425n 0 1n uic

* mean power over the last 16 cycles, in uW
let supply = v(vdd)[0]
meas tran vdd_avg avg i(VDD) from=105n to=425n
meas tran vdda_avg avg i(VDDA) from=105n to=425n
meas tran phasegen_avg avg i(v.xdut.vphasegen) from=105n to=425n
meas tran core_avg avg i(v.xdut.vcore) from=105n to=425n
meas tran comparators_avg avg i(v.xdut.vcomparators) from=105n to=425n
meas tran sources_avg avg i(v.xdut.vsources) from=105n to=425n
meas tran chargers_avg avg i(v.xdut.vchargers) from=105n to=425n
meas tran sequencer_avg avg i(v.xdut.vsequencer) from=105n to=425n
meas tran setpoints_avg avg i(v.xdut.vsetpoints) from=105n to=425n
meas tran drive_avg avg i(v.xdut.xmdac.vdrive) from=105n to=425n
let vdd_uw = -1e6*supply*vdd_avg
let phasegen_uw = 1e6*supply*phasegen_avg
let core_uw = 1e6*supply*core_avg
let comparators_uw = 1e6*supply*comparators_avg
let sources_uw = 1e6*supply*sources_avg
let chargers_uw = 1e6*supply*chargers_avg
let sequencer_uw = 1e6*supply*sequencer_avg
let setpoints_uw = 1e6*supply*setpoints_avg
let unassigned_uw = vdd_uw - phasegen_uw - core_uw - comparators_uw - sources_uw - chargers_uw - sequencer_uw - setpoints_uw
let vdda_uw = -1e6*supply*vdda_avg
let mdac_drive_uw = 1e6*supply*drive_avg
let ota_uw = vdda_uw - mdac_drive_uw
echo "vdd_uw = $&vdd_uw"
echo "phasegen_uw = $&phasegen_uw"
echo "core_uw = $&core_uw"
echo "dirty_vcm_comparators_uw = $&comparators_uw"
echo "dirty_vcm_sources_uw = $&sources_uw"
echo "chargers_uw = $&chargers_uw"
echo "sequencer_buffers_uw = $&sequencer_uw"
echo "setpoint_mos_uw = $&setpoints_uw"
echo "unassigned_uw = $&unassigned_uw"
echo "vdda_uw = $&vdda_uw"
echo "mdac_drive_uw = $&mdac_drive_uw"
echo "ota_uw = $&ota_uw"
.endc
.end
