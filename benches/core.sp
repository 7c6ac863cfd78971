nenreg core: capacitance at VREFP_C and VREFM_C, reservoir, wiring and every load on the rails

XCORE vrefp_c vrefm_c vrefp_d vrefm_d vcm vsetp_c vsetm_c bpp bpn dp dm phi2 xo ckc pkc rst
+ shortp shortm vdd 0 nenreg_core

* supplies and held rails
VDD vdd 0 {vdd}
VPD vrefp_d 0 0.95
VMD vrefm_d 0 0.25
VCM vcm 0 0.6
VSP vsetp_c 0 0.95
VSM vsetm_c 0 0.25
VBP bpp 0 0.6
VBN bpn 0 0.6

* clocks and codes idle, shorts open
VDP dp 0 0
VDM dm 0 0
VPH phi2 0 0
VXO xo 0 0
VCK ckc 0 0
VPK pkc 0 0
VRS rst 0 0
VSHP shortp 0 0
VSHM shortm 0 0

* clean rails at their setpoints, one probed at a time
VP vrefp_c 0 dc 0.95 ac 1
VM vrefm_c 0 dc 0.25 ac 0

.control
set num_threads=1
ac lin 1 1meg 1meg
let cp = -imag(i(vp)) / (2 * pi * 1e6) * 1e12
echo "reservoir_pf = $&cp"
alter @vp[acmag] = 0
alter @vm[acmag] = 1
ac lin 1 1meg 1meg
let cm = -imag(i(vm)) / (2 * pi * 1e6) * 1e12
echo "reservoir_pf = $&cm"
.endc
.end
