qsrc block bench: packet charge, top-plate extremes and energy of every charge source

.param vrail_p = 0.95 vrail_m = 0.25 vrail_c = 0.6
* The clean window is the shortest that PKC gives at the locked corners (ss_cold).
.param pk_dirty_high = 15n pk_clean_high = 4.6n
.csparam pk_dirty_high = {pk_dirty_high} pk_clean_high = {pk_clean_high}
.param bidir_m_up = 2.5f bidir_m_dn = 54f
.param start_p = 10p start_m = 2p start_c = 0.5p

* reservoir sides in um, one cap_cmim each
.param side_p = 141.42 side_m = 115.47 side_c = 73.03 side_clean = 258.2 side_start = 816.5
.csparam side_p = {side_p} side_m = {side_m} side_c = {side_c} side_clean = {side_clean} side_start = {side_start}

* The dirty rails start 1.5 packets off their setpoints, so the three measured packets straddle them.
.param start_up = {vrail_p-0.018} start_dn = {vrail_m+0.019} start_pd = {vrail_p+0.017}

* packet windows, 50 MHz
Vpkd pkd0 0 pulse(0 {vdd} 5.95n 0.1n 0.1n {pk_dirty_high-0.1n} 20n)
Rpkd pkd0 pkd 100
Vpkc pkc0 0 pulse(0 {vdd} 5.95n 0.1n 0.1n {pk_clean_high-0.1n} 20n)
Rpkc pkc0 pkc 100

* requests, held
Vhi hi0 0 {vdd}
Rhi hi0 hi 100
Vlo lo0 0 0
Rlo lo0 lo 100

* reservoir area capacitance of this corner, read back in the control block
Vcarea carea 0 {cap_carea}

* Every reservoir is held at its start voltage until 1 ns through a switch. A plain .ic on a
* node that only off switches touch leaves the operating point unsolvable at ss_cold.
Vhold hold 0 pwl(0 1 1n 1 1.1n 0)
.model preset sw vt=0.5 ron=1 roff=1e15

* dirty sources
Vdd_up vdd_up 0 {vdd}
Xres_up rail_up 0 cap_cmim w={side_p*1u} l={side_p*1u}
Xup rail_up pkd hi vdd_up 0 qsrc_up
Vset_up set_up 0 {start_up}
Sset_up set_up rail_up hold 0 preset

Vdd_dn vdd_dn 0 {vdd}
Xres_dn rail_dn 0 cap_cmim w={side_m*1u} l={side_m*1u}
Xdn rail_dn pkd hi vdd_dn 0 qsrc_dn
Vset_dn set_dn 0 {start_dn}
Sset_dn set_dn rail_dn hold 0 preset

* start-up pull-down on VREFP, the down source with 0.35 pF
Vdd_pd vdd_pd 0 {vdd}
Xres_pd rail_pd 0 cap_cmim w={side_p*1u} l={side_p*1u}
Xpd rail_pd pkd hi vdd_pd 0 qsrc_dn c=0.35p
Vset_pd set_pd 0 {start_pd}
Sset_pd set_pd rail_pd hold 0 preset

* clean sources on VREFP: up, down, idle
Vset_p set_p 0 {vrail_p}

Vdd_bpu vdd_bpu 0 {vdd}
Xres_bpu rail_bpu 0 cap_cmim w={side_clean*1u} l={side_clean*1u}
Xbpu rail_bpu pkc hi lo vdd_bpu 0 qsrc_bidir
Sset_bpu set_p rail_bpu hold 0 preset

Vdd_bpd vdd_bpd 0 {vdd}
Xres_bpd rail_bpd 0 cap_cmim w={side_clean*1u} l={side_clean*1u}
Xbpd rail_bpd pkc lo hi vdd_bpd 0 qsrc_bidir
Sset_bpd set_p rail_bpd hold 0 preset

Vdd_bpi vdd_bpi 0 {vdd}
Xres_bpi rail_bpi 0 cap_cmim w={side_clean*1u} l={side_clean*1u}
Xbpi rail_bpi pkc lo lo vdd_bpi 0 qsrc_bidir
Sset_bpi set_p rail_bpi hold 0 preset

* clean sources on VREFM
Vset_m set_m 0 {vrail_m}

Vdd_bmu vdd_bmu 0 {vdd}
Xres_bmu rail_bmu 0 cap_cmim w={side_clean*1u} l={side_clean*1u}
Xbmu rail_bmu pkc hi lo vdd_bmu 0 qsrc_bidir c_up={bidir_m_up} c_dn={bidir_m_dn}
Sset_bmu set_m rail_bmu hold 0 preset

Vdd_bmd vdd_bmd 0 {vdd}
Xres_bmd rail_bmd 0 cap_cmim w={side_clean*1u} l={side_clean*1u}
Xbmd rail_bmd pkc lo hi vdd_bmd 0 qsrc_bidir c_up={bidir_m_up} c_dn={bidir_m_dn}
Sset_bmd set_m rail_bmd hold 0 preset

Vdd_bmi vdd_bmi 0 {vdd}
Xres_bmi rail_bmi 0 cap_cmim w={side_clean*1u} l={side_clean*1u}
Xbmi rail_bmi pkc lo lo vdd_bmi 0 qsrc_bidir c_up={bidir_m_up} c_dn={bidir_m_dn}
Sset_bmi set_m rail_bmi hold 0 preset

* VCM sources
Vset_c set_c 0 {vrail_c}

Vdd_vu vdd_vu 0 {vdd}
Xres_vu rail_vu 0 cap_cmim w={side_c*1u} l={side_c*1u}
Xvu rail_vu pkc hi lo vdd_vu 0 qsrc_vcm
Sset_vu set_c rail_vu hold 0 preset

Vdd_vd vdd_vd 0 {vdd}
Xres_vd rail_vd 0 cap_cmim w={side_c*1u} l={side_c*1u}
Xvd rail_vd pkc lo hi vdd_vd 0 qsrc_vcm
Sset_vd set_c rail_vd hold 0 preset

* start-up chargers on 1 nF, one packet each, only the first with its own supply
Vset_0 set_0 0 0
Vdd_sp0 vdd_sp0 0 {vdd}
Vdd_s vdd_s 0 {vdd}

Xres_sp0 rail_sp0 0 cap_cmim w={side_start*1u} l={side_start*1u}
Xsp0 rail_sp0 pkd hi hi vdd_sp0 0 qsrc_start c={start_p}
Sset_sp0 set_0 rail_sp0 hold 0 preset

Xres_sp1 rail_sp1 0 cap_cmim w={side_start*1u} l={side_start*1u}
Xsp1 rail_sp1 pkd hi hi vdd_s 0 qsrc_start c={start_p}
Sset_sp1 set_m rail_sp1 hold 0 preset

Xres_sp2 rail_sp2 0 cap_cmim w={side_start*1u} l={side_start*1u}
Xsp2 rail_sp2 pkd hi hi vdd_s 0 qsrc_start c={start_p}
Sset_sp2 set_c rail_sp2 hold 0 preset

Xres_sp3 rail_sp3 0 cap_cmim w={side_start*1u} l={side_start*1u}
Xsp3 rail_sp3 pkd hi hi vdd_s 0 qsrc_start c={start_p}
Sset_sp3 set_p rail_sp3 hold 0 preset

Xres_sm0 rail_sm0 0 cap_cmim w={side_start*1u} l={side_start*1u}
Xsm0 rail_sm0 pkd hi hi vdd_s 0 qsrc_start c={start_m}
Sset_sm0 set_0 rail_sm0 hold 0 preset

Xres_sm1 rail_sm1 0 cap_cmim w={side_start*1u} l={side_start*1u}
Xsm1 rail_sm1 pkd hi hi vdd_s 0 qsrc_start c={start_m}
Sset_sm1 set_m rail_sm1 hold 0 preset

Xres_sc0 rail_sc0 0 cap_cmim w={side_start*1u} l={side_start*1u}
Xsc0 rail_sc0 pkd hi hi vdd_s 0 qsrc_start c={start_c}
Sset_sc0 set_0 rail_sc0 hold 0 preset

Xres_sc2 rail_sc2 0 cap_cmim w={side_start*1u} l={side_start*1u}
Xsc2 rail_sc2 pkd hi hi vdd_s 0 qsrc_start c={start_c}
Sset_sc2 set_c rail_sc2 hold 0 preset

.control
set num_threads=1
save v(hi0) v(carea)
save v(rail_up) v(rail_dn) v(rail_pd) v(rail_bpu) v(rail_bpd) v(rail_bpi) v(rail_bmu) v(rail_bmd) v(rail_bmi)
save v(rail_vu) v(rail_vd) v(rail_sp0) v(rail_sp1) v(rail_sp2) v(rail_sp3)
save v(rail_sm0) v(rail_sm1) v(rail_sc0) v(rail_sc2)
save v(xup.top) v(xup.bot) v(xdn.top) v(xpd.top) v(xsp0.top) v(xsp2.top)
save v(xbpu.top_u) v(xbpd.top_d) v(xbmu.top_u) v(xbmd.top_d) v(xvu.top_u) v(xvd.top_d)
save i(vdd_up) i(vdd_dn) i(vdd_pd) i(vdd_bpu) i(vdd_bpd) i(vdd_bpi) i(vdd_bmu) i(vdd_bmd) i(vdd_bmi)
save i(vdd_vu) i(vdd_vd) i(vdd_sp0)
tran 50p 66n

* top-plate extremes, mV above VDD and below VSS
let vdd_v = v(hi0)[0]
let up_top_over_vdd_mv = 1000*(vecmax(v(xup.top)) - vdd_v)
let up_top_under_vss_mv = -1000*vecmin(v(xup.top))
let bidir_p_top_over_vdd_mv = 1000*(vecmax(v(xbpu.top_u)) - vdd_v)
let bidir_p_top_under_vss_mv = -1000*vecmin(v(xbpu.top_u))
let bidir_m_top_over_vdd_mv = 1000*(vecmax(v(xbmu.top_u)) - vdd_v)
let bidir_m_top_under_vss_mv = -1000*vecmin(v(xbmu.top_u))
echo "up_top_over_vdd_mv = $&up_top_over_vdd_mv"
echo "up_top_under_vss_mv = $&up_top_under_vss_mv"
let up_bot_over_vdd_mv = 1000*(vecmax(v(xup.bot)) - vdd_v)
echo "up_bot_over_vdd_mv = $&up_bot_over_vdd_mv"
echo "bidir_p_top_over_vdd_mv = $&bidir_p_top_over_vdd_mv"
echo "bidir_p_top_under_vss_mv = $&bidir_p_top_under_vss_mv"
echo "bidir_m_top_over_vdd_mv = $&bidir_m_top_over_vdd_mv"
echo "bidir_m_top_under_vss_mv = $&bidir_m_top_under_vss_mv"

* charge drawn from each supply
let e_up = integ(-i(vdd_up))
let e_dn = integ(-i(vdd_dn))
let e_pd = integ(-i(vdd_pd))
let e_bpu = integ(-i(vdd_bpu))
let e_bpd = integ(-i(vdd_bpd))
let e_bpi = integ(-i(vdd_bpi))
let e_bmu = integ(-i(vdd_bmu))
let e_bmd = integ(-i(vdd_bmd))
let e_bmi = integ(-i(vdd_bmi))
let e_vu = integ(-i(vdd_vu))
let e_vd = integ(-i(vdd_vd))
let e_sp0 = integ(-i(vdd_sp0))

* Resample on a uniform 50 ps grid, so sample k sits at k*50 ps. The samples fall just before
* a PK rising edge (t0, t1, t3), just before the first window ends (dirty_end, clean_end) and
* just before the second window opens (pre_end).
linearize
let vdd_v = v(hi0)[0]
let t0 = 110
let t1 = 510
let t3 = 1310
let dirty_end = floor((5.75e-9 + pk_dirty_high)/50e-12)
let clean_end = floor((5.75e-9 + pk_clean_high)/50e-12)
let pre_end = 516

* reservoir capacitances, area plus perimeter
let carea = v(carea)[0]
let c_p = carea*side_p*side_p + 4e-17*4*side_p
let c_m = carea*side_m*side_m + 4e-17*4*side_m
let c_c = carea*side_c*side_c + 4e-17*4*side_c
let c_clean = carea*side_clean*side_clean + 4e-17*4*side_clean
let c_start = carea*side_start*side_start + 4e-17*4*side_start

* packets in fC, from the reservoir change over three cycles
let up_q_fc = 1e15*c_p*(v(rail_up)[t3] - v(rail_up)[t0])/3
let dn_q_fc = 1e15*c_m*(v(rail_dn)[t0] - v(rail_dn)[t3])/3
let bidir_p_up_q_fc = 1e15*c_clean*(v(rail_bpu)[t3] - v(rail_bpu)[t0])/3
let bidir_p_dn_q_fc = 1e15*c_clean*(v(rail_bpd)[t0] - v(rail_bpd)[t3])/3
let bidir_p_idle_q_fc = 1e15*c_clean*(v(rail_bpi)[t3] - v(rail_bpi)[t0])/3
let bidir_m_up_q_fc = 1e15*c_clean*(v(rail_bmu)[t3] - v(rail_bmu)[t0])/3
let bidir_m_dn_q_fc = 1e15*c_clean*(v(rail_bmd)[t0] - v(rail_bmd)[t3])/3
let bidir_m_idle_q_fc = 1e15*c_clean*(v(rail_bmi)[t3] - v(rail_bmi)[t0])/3
let vcm_up_q_fc = 1e15*c_c*(v(rail_vu)[t3] - v(rail_vu)[t0])/3
let vcm_dn_q_fc = 1e15*c_c*(v(rail_vd)[t0] - v(rail_vd)[t3])/3
echo "up_q_fc = $&up_q_fc"
echo "dn_q_fc = $&dn_q_fc"
let pd_q_fc = 1e15*c_p*(v(rail_pd)[t0] - v(rail_pd)[t3])/3
echo "pd_q_fc = $&pd_q_fc"
echo "bidir_p_up_q_fc = $&bidir_p_up_q_fc"
echo "bidir_p_dn_q_fc = $&bidir_p_dn_q_fc"
echo "bidir_m_up_q_fc = $&bidir_m_up_q_fc"
echo "bidir_m_dn_q_fc = $&bidir_m_dn_q_fc"
echo "vcm_up_q_fc = $&vcm_up_q_fc"
echo "vcm_dn_q_fc = $&vcm_dn_q_fc"
echo "bidir_p_idle_q_fc = $&bidir_p_idle_q_fc"
echo "bidir_m_idle_q_fc = $&bidir_m_idle_q_fc"

* start-up packets in fC, first packet only
let start_p_q0_fc = 1e15*c_start*(v(rail_sp0)[t1] - v(rail_sp0)[t0])
let start_p_q025_fc = 1e15*c_start*(v(rail_sp1)[t1] - v(rail_sp1)[t0])
let start_p_q060_fc = 1e15*c_start*(v(rail_sp2)[t1] - v(rail_sp2)[t0])
let start_p_q095_fc = 1e15*c_start*(v(rail_sp3)[t1] - v(rail_sp3)[t0])
let start_m_q0_fc = 1e15*c_start*(v(rail_sm0)[t1] - v(rail_sm0)[t0])
let start_m_q025_fc = 1e15*c_start*(v(rail_sm1)[t1] - v(rail_sm1)[t0])
let start_c_q0_fc = 1e15*c_start*(v(rail_sc0)[t1] - v(rail_sc0)[t0])
let start_c_q060_fc = 1e15*c_start*(v(rail_sc2)[t1] - v(rail_sc2)[t0])
echo "start_p_q0_fc = $&start_p_q0_fc"
echo "start_p_q025_fc = $&start_p_q025_fc"
echo "start_p_q060_fc = $&start_p_q060_fc"
echo "start_p_q095_fc = $&start_p_q095_fc"
echo "start_m_q0_fc = $&start_m_q0_fc"
echo "start_m_q025_fc = $&start_m_q025_fc"
echo "start_c_q0_fc = $&start_c_q0_fc"
echo "start_c_q060_fc = $&start_c_q060_fc"

* mean dirty rail voltage over the measured packets
let up_rail_mv = 500*(v(rail_up)[t0] + v(rail_up)[t3])
let dn_rail_mv = 500*(v(rail_dn)[t0] + v(rail_dn)[t3])
echo "up_rail_mv = $&up_rail_mv"
echo "dn_rail_mv = $&dn_rail_mv"
let pd_rail_mv = 500*(v(rail_pd)[t0] + v(rail_pd)[t3])
echo "pd_rail_mv = $&pd_rail_mv"

* settling left at the end of the first window and of the following precharge, mV
let up_xfer_residue_mv = 1000*(v(xup.top)[dirty_end] - v(rail_up)[dirty_end])
let up_pre_residue_mv = 1000*(vdd_v - v(xup.top)[pre_end])
let dn_xfer_residue_mv = 1000*(v(rail_dn)[dirty_end] - v(xdn.top)[dirty_end])
let dn_pre_residue_mv = 1000*v(xdn.top)[pre_end]
let start_p_q0_xfer_residue_mv = 1000*(v(xsp0.top)[dirty_end] - v(rail_sp0)[dirty_end])
let start_p_q060_xfer_residue_mv = 1000*(v(xsp2.top)[dirty_end] - v(rail_sp2)[dirty_end])
let start_p_pre_residue_mv = 1000*(vdd_v - v(xsp0.top)[pre_end])
let bidir_p_up_residue_mv = 1000*(v(xbpu.top_u)[clean_end] - v(rail_bpu)[clean_end])
let bidir_p_dn_residue_mv = 1000*(v(rail_bpd)[clean_end] - v(xbpd.top_d)[clean_end])
let bidir_m_up_residue_mv = 1000*(v(xbmu.top_u)[clean_end] - v(rail_bmu)[clean_end])
let bidir_m_dn_residue_mv = 1000*(v(rail_bmd)[clean_end] - v(xbmd.top_d)[clean_end])
let vcm_up_residue_mv = 1000*(v(xvu.top_u)[clean_end] - v(rail_vu)[clean_end])
let vcm_dn_residue_mv = 1000*(v(rail_vd)[clean_end] - v(xvd.top_d)[clean_end])
echo "up_xfer_residue_mv = $&up_xfer_residue_mv"
echo "up_pre_residue_mv = $&up_pre_residue_mv"
echo "dn_xfer_residue_mv = $&dn_xfer_residue_mv"
echo "dn_pre_residue_mv = $&dn_pre_residue_mv"
let pd_xfer_residue_mv = 1000*(v(rail_pd)[dirty_end] - v(xpd.top)[dirty_end])
let pd_pre_residue_mv = 1000*v(xpd.top)[pre_end]
echo "pd_xfer_residue_mv = $&pd_xfer_residue_mv"
echo "pd_pre_residue_mv = $&pd_pre_residue_mv"
echo "start_p_q0_xfer_residue_mv = $&start_p_q0_xfer_residue_mv"
echo "start_p_q060_xfer_residue_mv = $&start_p_q060_xfer_residue_mv"
echo "start_p_pre_residue_mv = $&start_p_pre_residue_mv"
echo "bidir_p_up_residue_mv = $&bidir_p_up_residue_mv"
echo "bidir_p_dn_residue_mv = $&bidir_p_dn_residue_mv"
echo "bidir_m_up_residue_mv = $&bidir_m_up_residue_mv"
echo "bidir_m_dn_residue_mv = $&bidir_m_dn_residue_mv"
echo "vcm_up_residue_mv = $&vcm_up_residue_mv"
echo "vcm_dn_residue_mv = $&vcm_dn_residue_mv"

* energy from VDD per packet in fJ
let up_e_fj = 1e15*vdd_v*(e_up[t3] - e_up[t0])/3
let dn_e_fj = 1e15*vdd_v*(e_dn[t3] - e_dn[t0])/3
let bidir_p_up_e_fj = 1e15*vdd_v*(e_bpu[t3] - e_bpu[t0])/3
let bidir_p_dn_e_fj = 1e15*vdd_v*(e_bpd[t3] - e_bpd[t0])/3
let bidir_p_idle_e_fj = 1e15*vdd_v*(e_bpi[t3] - e_bpi[t0])/3
let bidir_m_up_e_fj = 1e15*vdd_v*(e_bmu[t3] - e_bmu[t0])/3
let bidir_m_dn_e_fj = 1e15*vdd_v*(e_bmd[t3] - e_bmd[t0])/3
let vcm_up_e_fj = 1e15*vdd_v*(e_vu[t3] - e_vu[t0])/3
let vcm_dn_e_fj = 1e15*vdd_v*(e_vd[t3] - e_vd[t0])/3
let start_p_e0_fj = 1e15*vdd_v*(e_sp0[t1] - e_sp0[t0])
echo "up_e_fj = $&up_e_fj"
echo "dn_e_fj = $&dn_e_fj"
let pd_e_fj = 1e15*vdd_v*(e_pd[t3] - e_pd[t0])/3
echo "pd_e_fj = $&pd_e_fj"
echo "bidir_p_up_e_fj = $&bidir_p_up_e_fj"
echo "bidir_p_dn_e_fj = $&bidir_p_dn_e_fj"
echo "bidir_p_idle_e_fj = $&bidir_p_idle_e_fj"
echo "bidir_m_up_e_fj = $&bidir_m_up_e_fj"
echo "bidir_m_dn_e_fj = $&bidir_m_dn_e_fj"
echo "vcm_up_e_fj = $&vcm_up_e_fj"
echo "vcm_dn_e_fj = $&vcm_dn_e_fj"
echo "start_p_e0_fj = $&start_p_e0_fj"
.endc
.end
