crossover bank: charge into each clean rail per crossover, dirty and clean rails at one level
.include $ROOT/cells/mdac.spice

* supplies and bias
Vdd vdd 0 {vdd}
Vdda vdda 0 {vdda}
Ib vdda ib 20u

* clock and sequencer enables
VCLK clk_s 0 pulse(0 {vdd} 1n 100p 100p 9.9n 20n)
RCLK clk_s clk 50
VRUN run_s 0 pulse(0 {vdd} 5n 100p 100p 1u 2u)
RRUN run_s run 100
VAMP amp_s 0 pulse(0 {vdd} 25n 100p 100p 1u 2u)
RAMP amp_s amp 100
VENC enc_s 0 {vdd}
RENC enc_s enc 100

XPG clk run amp enc phi1 phi1b phi1e phi1eb phi2 phi2b phi2e xo xob ckd pkd ckc pkc vdd 0 phasegen

* comparator clocks and packet windows, loaded as in the core
CLCKD ckd 0 20f
CLPKD pkd 0 30f
CLCKC ckc 0 15f
CLPKC pkc 0 30f

* Both rails of a reference come from one source, so Cs sees no dirty-to-clean step and the
* meters read injection alone.
Vrefp refp_s 0 0.95
Rrefpd refp_s refp_d 10
Crefpd refp_d 0 30p
Rrefpc refp_s refp_c 10
Crefpc refp_c 0 100p
Vqp refp_c refp_cx 0

Vrefm refm_s 0 0.25
Rrefmd refm_s refm_d 10
Crefmd refm_d 0 20p
Rrefmc refm_s refm_c 10
Crefmc refm_c 0 100p
Vqm refm_c refm_cx 0

Vvcm vcm_s 0 0.6
Rvcm vcm_s vcm 10
Cvcm vcm 0 8p

* Each input level holds for a run of cycles. The 0.3 V residue has settled by the real XO, but
* an XO taken a nanosecond into phi2 would leave its slewing charge to the clean rail. Codes:
* five cycles at D = 0 while the OTA comes up, then four at +1, four at -1 and four alternating
* +1 and -1. Levels and codes change 1 ns into phi1.
.param vhp = 0.7 vhn = 0.5
Vinp vinp_s 0 pwl(0 0.6 102n 0.6 102.1n {vhp} 182n {vhp} 182.1n {vhn}
+ 262n {vhn} 262.1n {vhp} 282n {vhp} 282.1n {vhn} 302n {vhn} 302.1n {vhp} 322n {vhp} 322.1n {vhn})
Vinn vinn_s 0 pwl(0 0.6 102n 0.6 102.1n {vhn} 182n {vhn} 182.1n {vhp}
+ 262n {vhp} 262.1n {vhn} 282n {vhn} 282.1n {vhp} 302n {vhp} 302.1n {vhn} 322n {vhn} 322.1n {vhp})
Rinp vinp_s vinp 50
Rinn vinn_s vinn 50
Vdp dp_s 0 pwl(0 0 102n 0 102.1n {vdd} 182n {vdd} 182.1n 0 262n 0 262.1n {vdd} 282n {vdd} 282.1n 0
+ 302n 0 302.1n {vdd} 322n {vdd} 322.1n 0)
Vdm dm_s 0 pwl(0 0 182n 0 182.1n {vdd} 262n {vdd} 262.1n 0 282n 0 282.1n {vdd} 302n {vdd} 302.1n 0
+ 322n 0 322.1n {vdd})
Rdp dp_s dp 100
Rdm dm_s dm 100

XDUT bpp bpn refp_d refp_cx refm_d refm_cx vcm dp dm phi2 xo vdd 0 xover_bank
XMDAC vinp vinn bpp bpn voutp voutn vcm ib phi1 phi1b phi1e phi1eb phi2 phi2b vdda 0 mdac

* next stage, 0.5 pF a side behind a switch on PHI2E
XNSP voutp phi2e nsp 0 sg13_lv_nmos w=4u l=0.13u
XNSN voutn phi2e nsn 0 sg13_lv_nmos w=4u l=0.13u
XNCP nsp 0 cap_cmim w=18.26u l=18.26u
XNCN nsn 0 cap_cmim w=18.26u l=18.26u

.csparam vdd_half = {vdd/2}

.control
set num_threads=1
save i(vqp) i(vqm) phi1 phi2 phi2e xo xdut.gpd_p xdut.gpc_p xdut.gmd_p xdut.gmc_p
tran 0.1n 347n 0 0.5n uic

* switch timing at the first +1 and -1 crossovers, P plate
let half = vdd_half
meas tran t_pd_off when v(xdut.gpd_p)=half rise=1 from=110n to=130n
meas tran t_pc_on when v(xdut.gpc_p)=half fall=1 from=110n to=130n
meas tran t_pc_off when v(xdut.gpc_p)=half rise=1 from=110n to=130n
meas tran t_p1_a when v(phi1)=half rise=1 from=115n to=130n
meas tran t_p2e_a when v(phi2e)=half fall=1 from=115n to=130n
meas tran t_md_off when v(xdut.gmd_p)=half fall=1 from=190n to=210n
meas tran t_mc_on when v(xdut.gmc_p)=half rise=1 from=190n to=210n
meas tran t_mc_off when v(xdut.gmc_p)=half fall=1 from=195n to=210n
meas tran t_p1_b when v(phi1)=half rise=1 from=195n to=210n
let gap_p_ps = 1e12*(t_pc_on - t_pd_off)
let gap_m_ps = 1e12*(t_mc_on - t_md_off)
let open_p_ps = 1e12*(t_p1_a - t_pc_off)
let open_m_ps = 1e12*(t_p1_b - t_mc_off)
let after_phi2e_ps = 1e12*(t_pc_off - t_p2e_a)
echo "gap_p_ps = $&gap_p_ps"
echo "gap_m_ps = $&gap_m_ps"
echo "clean_open_p_before_phi1_ps = $&open_p_ps"
echo "clean_open_m_before_phi1_ps = $&open_m_ps"
echo "clean_open_after_phi2e_ps = $&after_phi2e_ps"

* charge into each clean rail, resampled every 0.1 ns
let qp = -integ(i(vqp))
let qm = -integ(i(vqm))
linearize qp qm

* one value a crossover, from 5 ns into phi1 to 5 ns into the next (cycle k: 20k+6 to 20k+26 ns)
let ncycles = 17
let qp_fc = vector(ncycles)
let qm_fc = vector(ncycles)
let k = 0
while k < ncycles
  let first = 200*k + 60
  let last = first + 200
  let qp_fc[k] = 1e15*(qp[last] - qp[first])
  let qm_fc[k] = 1e15*(qm[last] - qm[first])
  let k = k + 1
end
print qp_fc qm_fc

* last two cycles of each run of equal codes
let qp_zero_fc = mean(qp_fc[3,4])
let qm_zero_fc = mean(qm_fc[3,4])
let qp_pos_fc = mean(qp_fc[7,8])
let qm_pos_fc = mean(qm_fc[7,8])
let qp_neg_fc = mean(qp_fc[11,12])
let qm_neg_fc = mean(qm_fc[11,12])
let qp_set = vector(6)
let qm_set = vector(6)
let k = 0
foreach cycle 3 4 7 8 11 12
  let qp_set[k] = qp_fc[$cycle]
  let qm_set[k] = qm_fc[$cycle]
  let k = k + 1
end
let qp_max_fc = vecmax(abs(qp_set))
let qm_max_fc = vecmax(abs(qm_set))
echo "qp_pos_fc = $&qp_pos_fc"
echo "qm_pos_fc = $&qm_pos_fc"
echo "qp_zero_fc = $&qp_zero_fc"
echo "qm_zero_fc = $&qm_zero_fc"
echo "qp_neg_fc = $&qp_neg_fc"
echo "qm_neg_fc = $&qm_neg_fc"
echo "qp_max_fc = $&qp_max_fc"
echo "qm_max_fc = $&qm_max_fc"

* Alternating codes, reported apart: every cycle follows a code change, and any settling tail
* of the MDAC that is left at XO shows here as well as the injection.
let qp_alt_fc = vecmax(abs(qp_fc[13,16]))
let qm_alt_fc = vecmax(abs(qm_fc[13,16]))
echo "qp_alt_max_fc = $&qp_alt_fc"
echo "qm_alt_max_fc = $&qm_alt_fc"
.endc
.end
