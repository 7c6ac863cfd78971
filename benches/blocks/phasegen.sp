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

* the MDAC's switch drivers on VDDA, and the crossover bank's gates on PHI2
* The loads have supplies of their own, so that power_uw stays the phase generator's.
Vdda vdda 0 {vdda}
Vdd_load vdd_load 0 {vdd}
XBP1 phi1s phi1 vdda 0 sg13g2_buf_8
XBP1B phi1bs phi1b vdda 0 sg13g2_buf_16
XBP1E phi1es phi1e vdda 0 sg13g2_buf_2
XBP1EB phi1ebs phi1eb vdda 0 sg13g2_buf_1
XBP2 phi2s phi2 vdda 0 sg13g2_buf_2
XBP2B phi2bs phi2b vdda 0 sg13g2_buf_4
Vnocode nocode 0 0
XXB1 xb1 phi2 nocode vdd_load 0 sg13g2_and2_2
XXB2 xb2 phi2 xob vdd_load vdd_load 0 sg13g2_nand3_1
XXB3 xb3 phi2 xob vdd_load vdd_load 0 sg13g2_nand3_1
XXB4 xb4 phi2 xob vdd_load vdd_load 0 sg13g2_nand3_1
XXB5 xb5 phi2 xob vdd_load vdd_load 0 sg13g2_nand3_1
CL1 phi1 0 10f
CL2 phi1b 0 10f
CL5 phi2 0 20f
CL6 phi2b 0 10f

* other loads
CL7 phi2e 0 20f
CL8 xo 0 30f
CL9 xob 0 30f
CL10 ckd 0 20f
CL11 pkd 0 30f
CL13 pkc 0 30f

* The clean decisions are resolved at 0.2 mV, so the truncation error must be tighter than
* the project's 1e-3, as in the cmp_clean bench.
.option reltol=1e-4

* clean comparators on CKC
Cwck ckc 0 4f

* RST clears the output latches in every phi2, so each decision is a fresh rising edge.
Vrst rst_src 0 pulse(0 {vdd} 14n 100p 100p 2n 20n)
Xrst rst rst_src vdd_load 0 sg13g2_buf_1

* rails through 100 ohm onto 100 pF, setpoints through 1 kohm onto the 2 pF MOS of the top level
* Each comparator has its own rail and setpoint, the setpoint 0.2 mV below the rail for the
* above case and 0.2 mV above it for the below case.
Vrail_na rail_na_src 0 0.95
Rrail_na rail_na_src rail_na 100
XCrna rail_na 0 cap_cmim w=258.2u l=258.2u
Vset_na set_na_src 0 0.9498
Rset_na set_na_src set_na 1k
XKna 0 set_na 0 0 sg13_lv_nmos w=12u l=12u
Xna rail_na set_na ckc rst up_na dn_na vdd_load 0 cmp_clean_n

Vrail_nb rail_nb_src 0 0.95
Rrail_nb rail_nb_src rail_nb 100
XCrnb rail_nb 0 cap_cmim w=258.2u l=258.2u
Vset_nb set_nb_src 0 0.9502
Rset_nb set_nb_src set_nb 1k
XKnb 0 set_nb 0 0 sg13_lv_nmos w=12u l=12u
Xnb rail_nb set_nb ckc rst up_nb dn_nb vdd_load 0 cmp_clean_n

Vrail_pa rail_pa_src 0 0.25
Rrail_pa rail_pa_src rail_pa 100
XCrpa rail_pa 0 cap_cmim w=258.2u l=258.2u
Vset_pa set_pa_src 0 0.2498
Rset_pa set_pa_src set_pa 1k
XKpa vdd_load set_pa vdd_load vdd_load sg13_lv_pmos w=12u l=12u
Xpa rail_pa set_pa ckc rst up_pa dn_pa vdd_load 0 cmp_clean_p

Vrail_pb rail_pb_src 0 0.25
Rrail_pb rail_pb_src rail_pb 100
XCrpb rail_pb 0 cap_cmim w=258.2u l=258.2u
Vset_pb set_pb_src 0 0.2502
Rset_pb set_pb_src set_pb 1k
XKpb vdd_load set_pb vdd_load vdd_load sg13_lv_pmos w=12u l=12u
Xpb rail_pb set_pb ckc rst up_pb dn_pb vdd_load 0 cmp_clean_p

* The transient starts from uic, as the operating point of the whole bench fails at ss_cold.
* Switches hold the rails, setpoints and comparator inputs at their levels until 2 ns, since
* from 0 V the 100 pF rails would still be 15 mV low by the third cycle.
Vhold hold 0 pwl(0 1 2n 1 2.1n 0)
.model preset sw vt=0.5 ron=1 roff=1e15
Sr_na rail_na_src rail_na hold 0 preset
Ss_na set_na_src set_na hold 0 preset
Sip_na rail_na_src xna.ip hold 0 preset
Sin_na set_na_src xna.in hold 0 preset
Sr_nb rail_nb_src rail_nb hold 0 preset
Ss_nb set_nb_src set_nb hold 0 preset
Sip_nb rail_nb_src xnb.ip hold 0 preset
Sin_nb set_nb_src xnb.in hold 0 preset
Sr_pa rail_pa_src rail_pa hold 0 preset
Ss_pa set_pa_src set_pa hold 0 preset
Sip_pa rail_pa_src xpa.ip hold 0 preset
Sin_pa set_pa_src xpa.in hold 0 preset
Sr_pb rail_pb_src rail_pb hold 0 preset
Ss_pb set_pb_src set_pb hold 0 preset
Sip_pb rail_pb_src xpb.ip hold 0 preset
Sin_pb set_pb_src xpb.in hold 0 preset

* UP and DN gates of qsrc_bidir with their wires
XLna1 lna1 up_na vdd_load vdd_load 0 sg13g2_nand2_1
XLna2 lna2 dn_na vdd_load vdd_load 0 sg13g2_nand2_1
XLnb1 lnb1 up_nb vdd_load vdd_load 0 sg13g2_nand2_1
XLnb2 lnb2 dn_nb vdd_load vdd_load 0 sg13g2_nand2_1
XLpa1 lpa1 up_pa vdd_load vdd_load 0 sg13g2_nand2_1
XLpa2 lpa2 dn_pa vdd_load vdd_load 0 sg13g2_nand2_1
XLpb1 lpb1 up_pb vdd_load vdd_load 0 sg13g2_nand2_1
XLpb2 lpb2 dn_pb vdd_load vdd_load 0 sg13g2_nand2_1
Cwo1 up_na 0 2f
Cwo2 dn_na 0 2f
Cwo3 up_nb 0 2f
Cwo4 dn_nb 0 2f
Cwo5 up_pa 0 2f
Cwo6 dn_pa 0 2f
Cwo7 up_pb 0 2f
Cwo8 dn_pb 0 2f

.control
set num_threads=1
save vdd phi1 phi1e phi2 phi2e xo ckd pkd ckc pkc clk i(VDD) up_na dn_na up_nb dn_nb up_pa dn_pa up_pb dn_pb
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
* clean decisions in the cycle of t_p1 and the next, each from its own phi1 rising edge
meas tran t_p1n when v(phi1)=half rise=4
meas tran t_pkcn when v(pkc)=half rise=1 td=$&t_p1n
meas tran t_pkcf when v(pkc)=half fall=1 td=$&t_pkc
* A failed measure keeps its old value, so each one is named once and checked below.
meas tran t_na3 when v(up_na)=half rise=1 td=$&t_p1
meas tran t_nb3 when v(dn_nb)=half rise=1 td=$&t_p1
meas tran t_pa3 when v(up_pa)=half rise=1 td=$&t_p1
meas tran t_pb3 when v(dn_pb)=half rise=1 td=$&t_p1
meas tran t_na4 when v(up_na)=half rise=1 td=$&t_p1n
meas tran t_nb4 when v(dn_nb)=half rise=1 td=$&t_p1n
meas tran t_pa4 when v(up_pa)=half rise=1 td=$&t_p1n
meas tran t_pb4 when v(dn_pb)=half rise=1 td=$&t_p1n
let t_read = t_p1n + 8n
meas tran w_na find v(dn_na) at=$&t_read
meas tran w_nb find v(up_nb) at=$&t_read
meas tran w_pa find v(dn_pa) at=$&t_read
meas tran w_pb find v(up_pb) at=$&t_read
let dec_n = 1e9*max(max(t_na3, t_nb3) - t_p1, max(t_na4, t_nb4) - t_p1n)
let dec_p = 1e9*max(max(t_pa3, t_pb3) - t_p1, max(t_pa4, t_pb4) - t_p1n)
let wrong = (w_na gt half) + (w_nb gt half) + (w_pa gt half) + (w_pb gt half)
let late = (t_na3 gt t_p1n) + (t_nb3 gt t_p1n) + (t_pa3 gt t_p1n) + (t_pb3 gt t_p1n)
let wrong = wrong + late + (dec_n lt 0) + (dec_p lt 0)
let pkcn = (t_pkcn - t_p1n)*1e9
let pkc_first = min(pkcx, pkcn)
let margin = pkc_first - max(dec_n, dec_p)
let pkc_window = (t_pkcf - t_pkc)*1e9
echo "decision_n_ns = $&dec_n"
echo "decision_p_ns = $&dec_p"
echo "decision_errors = $&wrong"
echo "packet_margin_ns = $&margin"
echo "pkc_window_ns = $&pkc_window"
let points = length(time)
echo "points = $&points"
.endc
.end
