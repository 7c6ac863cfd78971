MDAC residue, reference charge and settling over six codes
.include $ROOT/cells/mdac.spice

* supplies and bias
Vdd vdda 0 {vdd}
Vidd vdda vdda_ota 0
Ib vdda ib 20u

* reference reservoirs, 100 pF each behind 10 Ohm
Vrefp refp_s 0 0.95
Rrefp refp_s refp 10
Crefp refp 0 100p
Vrefm refm_s 0 0.25
Rrefm refm_s refm 10
Crefm refm 0 100p
Vvcm vcm_s 0 0.6
Rvcm vcm_s vcm 10
Cvcm vcm 0 100p

* clocks, 20 ns period
Vphi1 phi1_s 0 pulse({vdd} 0 9.6n 0.1n 0.1n 10.45n 20n)
Vphi1b phi1b_s 0 pulse(0 {vdd} 9.6n 0.1n 0.1n 10.45n 20n)
Vphi1e phi1e_s 0 pulse({vdd} 0 9.4n 0.1n 0.1n 10.65n 20n)
Vphi1eb phi1eb_s 0 pulse(0 {vdd} 9.4n 0.1n 0.1n 10.65n 20n)
Vphi2 phi2_s 0 pulse(0 {vdd} 10.15n 0.1n 0.1n 9.35n 20n)
Vphi2b phi2b_s 0 pulse({vdd} 0 10.15n 0.1n 0.1n 9.35n 20n)
Vphi2e phi2e_s 0 pulse(0 {vdd} 10.15n 0.1n 0.1n 8.35n 20n)
Vphi2eb phi2eb_s 0 pulse({vdd} 0 10.15n 0.1n 0.1n 8.35n 20n)
Rphi1 phi1_s phi1 100
Rphi1b phi1b_s phi1b 100
Rphi1e phi1e_s phi1e 100
Rphi1eb phi1eb_s phi1eb 100
Rphi2 phi2_s phi2 100
Rphi2b phi2b_s phi2b 100
Rphi2e phi2e_s phi2e 100
Rphi2eb phi2eb_s phi2eb 100

* inputs, one level pair per cycle: codes 0 0 +1 +1 0 0 -1 -1
Vinp vinp_s 0 pwl(0n 0.6 15n 0.6 15.5n 0.6 35n 0.6 35.5n 0.85 55n 0.85 55.5n 0.725 75n 0.725 75.5n 0.675 95n 0.675 95.5n 0.525 115n 0.525 115.5n 0.35 135n 0.35 135.5n 0.475)
Vinn vinn_s 0 pwl(0n 0.6 15n 0.6 15.5n 0.6 35n 0.6 35.5n 0.35 55n 0.35 55.5n 0.475 75n 0.475 75.5n 0.525 95n 0.525 95.5n 0.675 115n 0.675 115.5n 0.85 135n 0.85 135.5n 0.725)
Rinp vinp_s vinp 50
Rinn vinn_s vinn 50

* crossover gates, on during PHI2 for the cycle's code
Vxpp xpp_s 0 pwl(0n 0 50.15n 0 50.25n {vdd} 59.6n {vdd} 59.7n 0 70.15n 0 70.25n {vdd} 79.6n {vdd} 79.7n 0)
Vxppb xppb_s 0 pwl(0n {vdd} 50.15n {vdd} 50.25n 0 59.6n 0 59.7n {vdd} 70.15n {vdd} 70.25n 0 79.6n 0 79.7n {vdd})
Rxpp xpp_s xpp 100
Rxppb xppb_s xppb 100
Vxpz xpz_s 0 pwl(0n 0 10.15n 0 10.25n {vdd} 19.6n {vdd} 19.7n 0 30.15n 0 30.25n {vdd} 39.6n {vdd} 39.7n 0 90.15n 0 90.25n {vdd} 99.6n {vdd} 99.7n 0 110.15n 0 110.25n {vdd} 119.6n {vdd} 119.7n 0)
Vxpzb xpzb_s 0 pwl(0n {vdd} 10.15n {vdd} 10.25n 0 19.6n 0 19.7n {vdd} 30.15n {vdd} 30.25n 0 39.6n 0 39.7n {vdd} 90.15n {vdd} 90.25n 0 99.6n 0 99.7n {vdd} 110.15n {vdd} 110.25n 0 119.6n 0 119.7n {vdd})
Rxpz xpz_s xpz 100
Rxpzb xpzb_s xpzb 100
Vxpm xpm_s 0 pwl(0n 0 130.15n 0 130.25n {vdd} 139.6n {vdd} 139.7n 0 150.15n 0 150.25n {vdd} 159.6n {vdd} 159.7n 0)
Vxpmb xpmb_s 0 pwl(0n {vdd} 130.15n {vdd} 130.25n 0 139.6n 0 139.7n {vdd} 150.15n {vdd} 150.25n 0 159.6n 0 159.7n {vdd})
Rxpm xpm_s xpm 100
Rxpmb xpmb_s xpmb 100
Vxnp xnp_s 0 pwl(0n 0 130.15n 0 130.25n {vdd} 139.6n {vdd} 139.7n 0 150.15n 0 150.25n {vdd} 159.6n {vdd} 159.7n 0)
Vxnpb xnpb_s 0 pwl(0n {vdd} 130.15n {vdd} 130.25n 0 139.6n 0 139.7n {vdd} 150.15n {vdd} 150.25n 0 159.6n 0 159.7n {vdd})
Rxnp xnp_s xnp 100
Rxnpb xnpb_s xnpb 100
Vxnz xnz_s 0 pwl(0n 0 10.15n 0 10.25n {vdd} 19.6n {vdd} 19.7n 0 30.15n 0 30.25n {vdd} 39.6n {vdd} 39.7n 0 90.15n 0 90.25n {vdd} 99.6n {vdd} 99.7n 0 110.15n 0 110.25n {vdd} 119.6n {vdd} 119.7n 0)
Vxnzb xnzb_s 0 pwl(0n {vdd} 10.15n {vdd} 10.25n 0 19.6n 0 19.7n {vdd} 30.15n {vdd} 30.25n 0 39.6n 0 39.7n {vdd} 90.15n {vdd} 90.25n 0 99.6n 0 99.7n {vdd} 110.15n {vdd} 110.25n 0 119.6n 0 119.7n {vdd})
Rxnz xnz_s xnz 100
Rxnzb xnzb_s xnzb 100
Vxnm xnm_s 0 pwl(0n 0 50.15n 0 50.25n {vdd} 59.6n {vdd} 59.7n 0 70.15n 0 70.25n {vdd} 79.6n {vdd} 79.7n 0)
Vxnmb xnmb_s 0 pwl(0n {vdd} 50.15n {vdd} 50.25n 0 59.6n 0 59.7n {vdd} 70.15n {vdd} 70.25n 0 79.6n 0 79.7n {vdd})
Rxnm xnm_s xnm 100
Rxnmb xnmb_s xnmb 100

* crossover bank, with meters on the VREFP side
Vqp refp refp_p 0
Vqn refp refp_n 0
XMxppn refp_p xpp bpp 0 sg13_lv_nmos w=24u l=0.13u ng=6
XMxppp refp_p xppb bpp vdda sg13_lv_pmos w=48u l=0.13u ng=6
XMxpzn vcm xpz bpp 0 sg13_lv_nmos w=24u l=0.13u ng=6
XMxpzp vcm xpzb bpp vdda sg13_lv_pmos w=48u l=0.13u ng=6
XMxpmn refm xpm bpp 0 sg13_lv_nmos w=24u l=0.13u ng=6
XMxpmp refm xpmb bpp vdda sg13_lv_pmos w=48u l=0.13u ng=6
XMxnpn refp_n xnp bpn 0 sg13_lv_nmos w=24u l=0.13u ng=6
XMxnpp refp_n xnpb bpn vdda sg13_lv_pmos w=48u l=0.13u ng=6
XMxnzn vcm xnz bpn 0 sg13_lv_nmos w=24u l=0.13u ng=6
XMxnzp vcm xnzb bpn vdda sg13_lv_pmos w=48u l=0.13u ng=6
XMxnmn refm xnm bpn 0 sg13_lv_nmos w=24u l=0.13u ng=6
XMxnmp refm xnmb bpn vdda sg13_lv_pmos w=48u l=0.13u ng=6

Xdut vinp vinn bpp bpn voutp voutn vcm ib phi1 phi1b phi1e phi1eb phi2 phi2b vdda_ota 0 mdac

* next stage
XMlpn voutp phi2e nextp 0 sg13_lv_nmos w=4u l=0.13u
XMlpp voutp phi2eb nextp vdda sg13_lv_pmos w=8u l=0.13u
XMlnn voutn phi2e nextn 0 sg13_lv_nmos w=4u l=0.13u
XMlnp voutn phi2eb nextn vdda sg13_lv_pmos w=8u l=0.13u
XClp 0 nextp cap_cmim w=18.26u l=18.26u
XCln 0 nextn cap_cmim w=18.26u l=18.26u

* The CMFB node has no DC path in the operating point, so it starts at a typical VBP.
.ic v(xdut.xota.cmc)={vdd-0.54} v(nextp)=0.6 v(nextn)=0.6

.control
set num_threads=1
save voutp voutn refp refp_p refp_n i(vqp) i(vqn) i(vidd) xdut.xota.cmc xdut.tp
tran 10p 160n 0 20p
let vd = v(voutp) - v(voutn)
let vc = (v(voutp) + v(voutn))/2

* residue at the next-stage sampling edge, 18.6 ns into each cycle
meas tran vd_p1 find vd at=58.6n
meas tran vd_p1_lo find vd at=78.6n
meas tran vd_0 find vd at=98.6n
meas tran vd_0_neg find vd at=118.6n
meas tran vd_m1 find vd at=138.6n
meas tran vd_m1_lo find vd at=158.6n
meas tran vc_end find vc at=158.6n
let res_err_p1_mv = (vd_p1 - (2*0.5 - 0.7))*1e3
let res_err_p1_lo_mv = (vd_p1_lo - (2*0.25 - 0.7))*1e3
let res_err_0_mv = (vd_0 - 2*0.15)*1e3
let res_err_0_neg_mv = (vd_0_neg + 2*0.15)*1e3
let res_err_m1_mv = (vd_m1 - (-2*0.5 + 0.7))*1e3
let res_err_m1_lo_mv = (vd_m1_lo - (-2*0.25 + 0.7))*1e3
let out_cm_err_mv = (vc_end - 0.6)*1e3
echo "res_err_p1_mv = $&res_err_p1_mv"
echo "res_err_p1_lo_mv = $&res_err_p1_lo_mv"
echo "res_err_0_mv = $&res_err_0_mv"
echo "res_err_0_neg_mv = $&res_err_0_neg_mv"
echo "res_err_m1_mv = $&res_err_m1_mv"
echo "res_err_m1_lo_mv = $&res_err_m1_lo_mv"
echo "out_cm_err_mv = $&out_cm_err_mv"

* charge out of the VREFP reservoir over one cycle
meas tran q_p1 integ i(vqp) from=50n to=70n
meas tran q_m1 integ i(vqn) from=130n to=150n
let q_vrefp_p1_fc = q_p1*1e15
let q_vrefp_m1_fc = q_m1*1e15
echo "q_vrefp_p1_fc = $&q_vrefp_p1_fc"
echo "q_vrefp_m1_fc = $&q_vrefp_m1_fc"

* OTA supply, averaged over the measured cycles
meas tran idd_avg avg i(vidd) from=40n to=160n
let ota_idd_ua = idd_avg*1e6
echo "ota_idd_ua = $&ota_idd_ua"

* settling to 0.5 mV, from PHI2 rising to the last exit of the band
let err1 = abs(vd - vd_p1)
let err2 = abs(vd - vd_m1)
meas tran tlast_p1 when err1=0.5m cross=last from=50.2n to=58.6n
meas tran tlast_m1 when err2=0.5m cross=last from=130.2n to=138.6n
let settle_p1_ns = (tlast_p1 - 50.2n)*1e9
let settle_m1_ns = (tlast_m1 - 130.2n)*1e9
echo "settle_p1_ns = $&settle_p1_ns"
echo "settle_m1_ns = $&settle_m1_ns"
.endc
.end
