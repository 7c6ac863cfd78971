MDAC residue and reference charge after idle cycles, runs of equal codes and alternating codes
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

* inputs and codes, one cycle each:
*   0-3 idle (D = 0, no input), 4-7 four at +1, 8-9 idle, 10 +1,
*   11-14 four at -1, 15-16 idle, 17 -1, 18-21 alternating +1 and -1, 22-23 D = 0 at +-0.15 V
* Inputs move in the middle of phi2, codes follow phi2.
Vinp vinp_s 0 pwl(0n 0.6 75n 0.6 75.5n 0.85 155n 0.85 155.5n 0.6 195n 0.6 195.5n 0.85 215n 0.85 215.5n 0.35
+ 295n 0.35 295.5n 0.6 335n 0.6 335.5n 0.35 355n 0.35 355.5n 0.725 375n 0.725 375.5n 0.475 395n
+ 0.475 395.5n 0.725 415n 0.725 415.5n 0.475 435n 0.475 435.5n 0.675 455n 0.675 455.5n 0.525)
Vinn vinn_s 0 pwl(0n 0.6 75n 0.6 75.5n 0.35 155n 0.35 155.5n 0.6 195n 0.6 195.5n 0.35 215n 0.35 215.5n 0.85
+ 295n 0.85 295.5n 0.6 335n 0.6 335.5n 0.85 355n 0.85 355.5n 0.475 375n 0.475 375.5n 0.725 395n
+ 0.725 395.5n 0.475 415n 0.475 415.5n 0.725 435n 0.725 435.5n 0.525 455n 0.525 455.5n 0.675)
Rinp vinp_s vinp 50
Rinn vinn_s vinn 50

Vxpp xpp_s 0 pwl(0n 0 90.15n 0 90.25n {vdd} 99.6n {vdd} 99.7n 0 110.15n 0 110.25n {vdd} 119.6n {vdd} 119.7n 0
+ 130.15n 0 130.25n {vdd} 139.6n {vdd} 139.7n 0 150.15n 0 150.25n {vdd} 159.6n {vdd} 159.7n 0
+ 210.15n 0 210.25n {vdd} 219.6n {vdd} 219.7n 0 370.15n 0 370.25n {vdd} 379.6n {vdd} 379.7n 0
+ 410.15n 0 410.25n {vdd} 419.6n {vdd} 419.7n 0)
Vxppb xppb_s 0 pwl(0n {vdd} 90.15n {vdd} 90.25n 0 99.6n 0 99.7n {vdd} 110.15n {vdd} 110.25n 0 119.6n 0 119.7n
+ {vdd} 130.15n {vdd} 130.25n 0 139.6n 0 139.7n {vdd} 150.15n {vdd} 150.25n 0 159.6n 0 159.7n
+ {vdd} 210.15n {vdd} 210.25n 0 219.6n 0 219.7n {vdd} 370.15n {vdd} 370.25n 0 379.6n 0 379.7n
+ {vdd} 410.15n {vdd} 410.25n 0 419.6n 0 419.7n {vdd})
Rxpp xpp_s xpp 100
Rxppb xppb_s xppb 100
Vxpz xpz_s 0 pwl(0n 0 10.15n 0 10.25n {vdd} 19.6n {vdd} 19.7n 0 30.15n 0 30.25n {vdd} 39.6n {vdd} 39.7n 0
+ 50.15n 0 50.25n {vdd} 59.6n {vdd} 59.7n 0 70.15n 0 70.25n {vdd} 79.6n {vdd} 79.7n 0 170.15n 0
+ 170.25n {vdd} 179.6n {vdd} 179.7n 0 190.15n 0 190.25n {vdd} 199.6n {vdd} 199.7n 0 310.15n 0
+ 310.25n {vdd} 319.6n {vdd} 319.7n 0 330.15n 0 330.25n {vdd} 339.6n {vdd} 339.7n 0 450.15n 0
+ 450.25n {vdd} 459.6n {vdd} 459.7n 0 470.15n 0 470.25n {vdd} 479.6n {vdd} 479.7n 0)
Vxpzb xpzb_s 0 pwl(0n {vdd} 10.15n {vdd} 10.25n 0 19.6n 0 19.7n {vdd} 30.15n {vdd} 30.25n 0 39.6n 0 39.7n {vdd}
+ 50.15n {vdd} 50.25n 0 59.6n 0 59.7n {vdd} 70.15n {vdd} 70.25n 0 79.6n 0 79.7n {vdd} 170.15n
+ {vdd} 170.25n 0 179.6n 0 179.7n {vdd} 190.15n {vdd} 190.25n 0 199.6n 0 199.7n {vdd} 310.15n
+ {vdd} 310.25n 0 319.6n 0 319.7n {vdd} 330.15n {vdd} 330.25n 0 339.6n 0 339.7n {vdd} 450.15n
+ {vdd} 450.25n 0 459.6n 0 459.7n {vdd} 470.15n {vdd} 470.25n 0 479.6n 0 479.7n {vdd})
Rxpz xpz_s xpz 100
Rxpzb xpzb_s xpzb 100
Vxpm xpm_s 0 pwl(0n 0 230.15n 0 230.25n {vdd} 239.6n {vdd} 239.7n 0 250.15n 0 250.25n {vdd} 259.6n {vdd}
+ 259.7n 0 270.15n 0 270.25n {vdd} 279.6n {vdd} 279.7n 0 290.15n 0 290.25n {vdd} 299.6n {vdd}
+ 299.7n 0 350.15n 0 350.25n {vdd} 359.6n {vdd} 359.7n 0 390.15n 0 390.25n {vdd} 399.6n {vdd}
+ 399.7n 0 430.15n 0 430.25n {vdd} 439.6n {vdd} 439.7n 0)
Vxpmb xpmb_s 0 pwl(0n {vdd} 230.15n {vdd} 230.25n 0 239.6n 0 239.7n {vdd} 250.15n {vdd} 250.25n 0 259.6n 0
+ 259.7n {vdd} 270.15n {vdd} 270.25n 0 279.6n 0 279.7n {vdd} 290.15n {vdd} 290.25n 0 299.6n 0
+ 299.7n {vdd} 350.15n {vdd} 350.25n 0 359.6n 0 359.7n {vdd} 390.15n {vdd} 390.25n 0 399.6n 0
+ 399.7n {vdd} 430.15n {vdd} 430.25n 0 439.6n 0 439.7n {vdd})
Rxpm xpm_s xpm 100
Rxpmb xpmb_s xpmb 100
Vxnp xnp_s 0 pwl(0n 0 230.15n 0 230.25n {vdd} 239.6n {vdd} 239.7n 0 250.15n 0 250.25n {vdd} 259.6n {vdd}
+ 259.7n 0 270.15n 0 270.25n {vdd} 279.6n {vdd} 279.7n 0 290.15n 0 290.25n {vdd} 299.6n {vdd}
+ 299.7n 0 350.15n 0 350.25n {vdd} 359.6n {vdd} 359.7n 0 390.15n 0 390.25n {vdd} 399.6n {vdd}
+ 399.7n 0 430.15n 0 430.25n {vdd} 439.6n {vdd} 439.7n 0)
Vxnpb xnpb_s 0 pwl(0n {vdd} 230.15n {vdd} 230.25n 0 239.6n 0 239.7n {vdd} 250.15n {vdd} 250.25n 0 259.6n 0
+ 259.7n {vdd} 270.15n {vdd} 270.25n 0 279.6n 0 279.7n {vdd} 290.15n {vdd} 290.25n 0 299.6n 0
+ 299.7n {vdd} 350.15n {vdd} 350.25n 0 359.6n 0 359.7n {vdd} 390.15n {vdd} 390.25n 0 399.6n 0
+ 399.7n {vdd} 430.15n {vdd} 430.25n 0 439.6n 0 439.7n {vdd})
Rxnp xnp_s xnp 100
Rxnpb xnpb_s xnpb 100
Vxnz xnz_s 0 pwl(0n 0 10.15n 0 10.25n {vdd} 19.6n {vdd} 19.7n 0 30.15n 0 30.25n {vdd} 39.6n {vdd} 39.7n 0
+ 50.15n 0 50.25n {vdd} 59.6n {vdd} 59.7n 0 70.15n 0 70.25n {vdd} 79.6n {vdd} 79.7n 0 170.15n 0
+ 170.25n {vdd} 179.6n {vdd} 179.7n 0 190.15n 0 190.25n {vdd} 199.6n {vdd} 199.7n 0 310.15n 0
+ 310.25n {vdd} 319.6n {vdd} 319.7n 0 330.15n 0 330.25n {vdd} 339.6n {vdd} 339.7n 0 450.15n 0
+ 450.25n {vdd} 459.6n {vdd} 459.7n 0 470.15n 0 470.25n {vdd} 479.6n {vdd} 479.7n 0)
Vxnzb xnzb_s 0 pwl(0n {vdd} 10.15n {vdd} 10.25n 0 19.6n 0 19.7n {vdd} 30.15n {vdd} 30.25n 0 39.6n 0 39.7n {vdd}
+ 50.15n {vdd} 50.25n 0 59.6n 0 59.7n {vdd} 70.15n {vdd} 70.25n 0 79.6n 0 79.7n {vdd} 170.15n
+ {vdd} 170.25n 0 179.6n 0 179.7n {vdd} 190.15n {vdd} 190.25n 0 199.6n 0 199.7n {vdd} 310.15n
+ {vdd} 310.25n 0 319.6n 0 319.7n {vdd} 330.15n {vdd} 330.25n 0 339.6n 0 339.7n {vdd} 450.15n
+ {vdd} 450.25n 0 459.6n 0 459.7n {vdd} 470.15n {vdd} 470.25n 0 479.6n 0 479.7n {vdd})
Rxnz xnz_s xnz 100
Rxnzb xnzb_s xnzb 100
Vxnm xnm_s 0 pwl(0n 0 90.15n 0 90.25n {vdd} 99.6n {vdd} 99.7n 0 110.15n 0 110.25n {vdd} 119.6n {vdd} 119.7n 0
+ 130.15n 0 130.25n {vdd} 139.6n {vdd} 139.7n 0 150.15n 0 150.25n {vdd} 159.6n {vdd} 159.7n 0
+ 210.15n 0 210.25n {vdd} 219.6n {vdd} 219.7n 0 370.15n 0 370.25n {vdd} 379.6n {vdd} 379.7n 0
+ 410.15n 0 410.25n {vdd} 419.6n {vdd} 419.7n 0)
Vxnmb xnmb_s 0 pwl(0n {vdd} 90.15n {vdd} 90.25n 0 99.6n 0 99.7n {vdd} 110.15n {vdd} 110.25n 0 119.6n 0 119.7n
+ {vdd} 130.15n {vdd} 130.25n 0 139.6n 0 139.7n {vdd} 150.15n {vdd} 150.25n 0 159.6n 0 159.7n
+ {vdd} 210.15n {vdd} 210.25n 0 219.6n 0 219.7n {vdd} 370.15n {vdd} 370.25n 0 379.6n 0 379.7n
+ {vdd} 410.15n {vdd} 410.25n 0 419.6n 0 419.7n {vdd})
Rxnm xnm_s xnm 100
Rxnmb xnmb_s xnmb 100

* crossover bank, a meter on every reference switch
Vqpp refp refp_pp 0
Vqnp refp refp_np 0
Vqpm refm refm_pm 0
Vqnm refm refm_nm 0
XMxppn refp_pp xpp bpp 0 sg13_lv_nmos w=24u l=0.13u ng=6
XMxppp refp_pp xppb bpp vdda sg13_lv_pmos w=48u l=0.13u ng=6
XMxpzn vcm xpz bpp 0 sg13_lv_nmos w=24u l=0.13u ng=6
XMxpzp vcm xpzb bpp vdda sg13_lv_pmos w=48u l=0.13u ng=6
XMxpmn refm_pm xpm bpp 0 sg13_lv_nmos w=24u l=0.13u ng=6
XMxpmp refm_pm xpmb bpp vdda sg13_lv_pmos w=48u l=0.13u ng=6
XMxnpn refp_np xnp bpn 0 sg13_lv_nmos w=24u l=0.13u ng=6
XMxnpp refp_np xnpb bpn vdda sg13_lv_pmos w=48u l=0.13u ng=6
XMxnzn vcm xnz bpn 0 sg13_lv_nmos w=24u l=0.13u ng=6
XMxnzp vcm xnzb bpn vdda sg13_lv_pmos w=48u l=0.13u ng=6
XMxnmn refm_nm xnm bpn 0 sg13_lv_nmos w=24u l=0.13u ng=6
XMxnmp refm_nm xnmb bpn vdda sg13_lv_pmos w=48u l=0.13u ng=6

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
save voutp voutn i(vqpp) i(vqnp) i(vqpm) i(vqnm) i(vidd) xdut.vincm xdut.tp xdut.tn
tran 10p 491n 0 20p

let vd = v(voutp) - v(voutn)
let tcm = (v(xdut.tp) + v(xdut.tn))/2
* charge drawn from each reference
let qp = integ(i(vqpp) + i(vqnp))
let qm = integ(i(vqpm) + i(vqnm))
let qdd = integ(i(vidd))
linearize vd tcm qp qm qdd xdut.vincm

* Per cycle k, on the 10 ps grid: residue at the next-stage sampling edge (18.6 ns), charge drawn
* over a whole cycle from 10.1 ns, so that the switches' channel charge cancels, charge pushed
* back into each reference between a 4 ns XO and the opening of its switch (14.15 to 19.55 ns),
* which the clean rail would take, top-plate reset level as PHI1E opens (9.4 ns) and top-plate
* common-mode shift over phi2 and after XO.
* compose reads a minus sign between values as a subtraction, so codes and inputs are offset by one.
compose code_up values 1 1 1 1 2 2 2 2 1 1 2 0 0 0 0 1 1 0 2 0 2 0 1 1
let code = code_up - 1
compose vin_up values 1 1 1 1 1.5 1.5 1.5 1.5 1 1 1.5 0.5 0.5 0.5 0.5 1 1 0.5 1.25 0.75 1.25 0.75 1.15 0.85
let vin = vin_up - 1
let n = length(code)
let res_err_mv = vector(n)
let qp_fc = vector(n)
let qm_fc = vector(n)
let qp_xo_fc = vector(n)
let qm_xo_fc = vector(n)
let vincm_mv = vector(n)
let top_shift_mv = vector(n)
let top_xo_mv = vector(n)
let k = 0
while k < n
  let base = 2000*k
  let res_err_mv[k] = 1e3*(vd[base + 1860] - (2*vin[k] - 0.7*code[k]))
  let qp_fc[k] = 1e15*(qp[base + 3010] - qp[base + 1010])
  let qm_fc[k] = 1e15*(qm[base + 3010] - qm[base + 1010])
  let qp_xo_fc[k] = 1e15*(qp[base + 1415] - qp[base + 1955])
  let qm_xo_fc[k] = 1e15*(qm[base + 1415] - qm[base + 1955])
  let vincm_mv[k] = 1e3*v(xdut.vincm)[base + 940]
  let top_shift_mv[k] = 1e3*(tcm[base + 1955] - tcm[base + 940])
  let top_xo_mv[k] = 1e3*(tcm[base + 1955] - tcm[base + 1415])
  let k = k + 1
end
print code res_err_mv qp_fc qm_fc qp_xo_fc qm_xo_fc vincm_mv top_shift_mv top_xo_mv

* Memory: the same code and input after two idle cycles (10 and 17) against the end of a run of
* four (7 and 14), and the first +1 after four idle cycles (4).
let mem_res_p1_mv = res_err_mv[10] - res_err_mv[7]
let mem_res_m1_mv = res_err_mv[17] - res_err_mv[14]
let mem_res_first_mv = res_err_mv[4] - res_err_mv[7]
let mem_qp_xo_p1_fc = qp_xo_fc[10] - qp_xo_fc[7]
let mem_qp_xo_m1_fc = qp_xo_fc[17] - qp_xo_fc[14]
let mem_qm_xo_p1_fc = qm_xo_fc[10] - qm_xo_fc[7]
let mem_qm_xo_m1_fc = qm_xo_fc[17] - qm_xo_fc[14]
echo "mem_res_p1_mv = $&mem_res_p1_mv"
echo "mem_res_m1_mv = $&mem_res_m1_mv"
echo "mem_res_first_mv = $&mem_res_first_mv"
echo "mem_qp_xo_p1_fc = $&mem_qp_xo_p1_fc"
echo "mem_qp_xo_m1_fc = $&mem_qp_xo_m1_fc"
echo "mem_qm_xo_p1_fc = $&mem_qm_xo_p1_fc"
echo "mem_qm_xo_m1_fc = $&mem_qm_xo_m1_fc"

* residues after the OTA has come up (cycle 2 on)
let res_after = res_err_mv[2,23]
let res_err_max_mv = vecmax(abs(res_after))
let res_err_p1_mv = res_err_mv[7]
let res_err_m1_mv = res_err_mv[14]
let res_err_idle_mv = res_err_mv[9]
let res_err_alt_max_mv = vecmax(abs(res_err_mv[18,21]))
echo "res_err_p1_mv = $&res_err_p1_mv"
echo "res_err_m1_mv = $&res_err_m1_mv"
echo "res_err_idle_mv = $&res_err_idle_mv"
echo "res_err_alt_max_mv = $&res_err_alt_max_mv"
echo "res_err_max_mv = $&res_err_max_mv"

* charge of a +1 cycle at the end of the run, and the part after XO
let q_vrefp_p1_fc = qp_fc[7]
let q_vrefp_xo_p1_fc = qp_xo_fc[7]
let q_vrefp_xo_max_fc = vecmax(abs(qp_xo_fc[2,23]))
let q_vrefm_xo_max_fc = vecmax(abs(qm_xo_fc[2,23]))
echo "q_vrefp_p1_fc = $&q_vrefp_p1_fc"
echo "q_vrefp_xo_p1_fc = $&q_vrefp_xo_p1_fc"
echo "q_vrefp_xo_max_fc = $&q_vrefp_xo_max_fc"
echo "q_vrefm_xo_max_fc = $&q_vrefm_xo_max_fc"

* top-plate reset level over the record
let vincm_after = vincm_mv[2,23]
let vincm_mean_mv = mean(vincm_after)
let vincm_span_mv = vecmax(vincm_after) - vecmin(vincm_after)
echo "vincm_mean_mv = $&vincm_mean_mv"
echo "vincm_span_mv = $&vincm_span_mv"

* OTA supply, averaged from cycle 2 to the end
let ota_idd_ua = 1e6*(qdd[48000] - qdd[4000])/(22*20e-9)
echo "ota_idd_ua = $&ota_idd_ua"
.endc
.end
