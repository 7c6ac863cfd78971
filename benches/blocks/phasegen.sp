phase generator timing
VDD vdd 0 {vdd}
VCLK clks 0 pulse(0 {vdd} 1n 100p 100p 9.9n 20n)
RCLK clks clk 50
VRUN runs 0 pulse(0 {vdd} 5n 100p 100p 1u 2u)
RRUN runs run 100
VAMP amps 0 pulse(0 {vdd} 25n 100p 100p 1u 2u)
RAMP amps amp 100
VENC encs 0 {vdd}
RENC encs enc 100
X1 clk run amp enc phi1 phi1b phi1e phi1eb phi2 phi2b phi2e xo xob ckd pkd ckc pkc vdd 0 phasegen

* loads of the switch banks and comparators
CL1 phi1 0 60f
CL2 phi1b 0 60f
CL3 phi1e 0 30f
CL4 phi1eb 0 30f
CL5 phi2 0 60f
CL6 phi2b 0 60f
CL7 phi2e 0 20f
CL8 xo 0 30f
CL9 xob 0 30f
CL10 ckd 0 20f
CL11 pkd 0 30f
CL12 ckc 0 15f
CL13 pkc 0 30f

.control
set num_threads=1
save vdd phi1 phi1e phi2 phi2e xo ckd pkd ckc pkc clk i(VDD)
tran 0.1n 100n 0 1n uic
let half = v(vdd)[10]/2
meas tran t_p2 when v(phi2)=half rise=3
meas tran t_xo when v(xo)=half rise=3
meas tran t_ckd when v(ckd)=half rise=1 td=$&t_xo
meas tran t_pkd when v(pkd)=half rise=1 td=$&t_xo
meas tran t_p1 when v(phi1)=half rise=3
meas tran t_pkc when v(pkc)=half rise=1 td=$&t_p1
meas tran t_ckc when v(ckc)=half rise=1 td=$&t_p1
meas tran t_p2ef when v(phi2e)=half fall=1 td=$&t_xo
meas tran t_p2f when v(phi2)=half fall=1 td=$&t_xo
meas tran t_p1f when v(phi1)=half fall=3
meas tran t_p2r when v(phi2)=half rise=1 td=$&t_p1f
meas tran t_p1er when v(phi1e)=half rise=1 td=$&t_p2f
meas tran ivdd avg i(VDD) from=40n to=100n
let xo = (t_xo - t_p2)*1e9
let ckdx = (t_ckd - t_xo)*1e9
let pkdx = (t_pkd - t_xo)*1e9
let pkcx = (t_pkc - t_p1)*1e9
let ckcx = (t_ckc - t_p1)*1e9
let early = (t_p2f - t_p2ef)*1e9
let window = (t_p2ef - t_xo)*1e9
let no12 = (t_p2r - t_p1f)*1e12
let no21 = (t_p1er - t_p2f)*1e12
let p = -ivdd*v(vdd)[10]*1e6
echo "xo_ns = $&xo"
echo "ckd_after_xo_ns = $&ckdx"
echo "pkd_after_xo_ns = $&pkdx"
echo "pkc_after_phi1_ns = $&pkcx"
echo "ckc_after_phi1_ns = $&ckcx"
echo "phi2e_early_ns = $&early"
echo "clean_window_ns = $&window"
echo "nonoverlap_12_ps = $&no12"
echo "nonoverlap_21_ps = $&no21"
echo "power_uw = $&p"
let points = length(time)
echo "points = $&points"
.endc
.end
