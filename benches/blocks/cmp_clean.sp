* cmp_clean: clean comparators at a constant input, trip point, hysteresis, idle cycles

* The decisions are resolved to tens of microvolts at a 1 V input, so the truncation
* error must be tighter than the project's 1e-3. At reltol=1e-3 the outcome of a
* decision within about 0.3 mV of the trip point is set by the time step.
.option reltol=1e-4

* supplies, one a comparator for its power
Vdd vdd 0 {vdd}
Vdd_n vdd_n 0 {vdd}
Vdd_p vdd_p 0 {vdd}

* phi1, high 9.4 ns of every 20 ns, first rising edge at 2 ns
Vphi phi_src 0 PULSE(0 {vdd} 2n 100p 100p 9.3n 20n)
Xphi phi1 phi_src vdd 0 sg13g2_buf_2

* decimation enable, changed while phi1 is low as the sequencer does
Ven en_src 0 PULSE({vdd} {vdd} 0 100p 100p 1 2)
Xen en en_src vdd 0 sg13g2_buf_1

* clean clock through the clock gate, with its wire
Xgate ckc phi1 en vdd 0 sg13g2_lgcp_1
Cwck ckc 0 4f

* power-down clear
Vrst rst_src 0 PWL(0 {vdd} 1n {vdd} 1.1n 0 2 0 3 0)
Xrst rst rst_src vdd 0 sg13g2_buf_1

* setpoints through 1 kohm onto the 2 pF MOS capacitors of the top level
* Every input change is made on the setpoint, so the rail stays at its nominal value
* and the differential input is the rail minus the setpoint source. Alter keeps the
* number of PWL points of the netlist, so every alter below gives eight.
Vsb_n sb_n 0 0.95
Vsh_n set_n_src sb_n PWL(0 0 1 0 2 0 3 0 4 0 5 0 6 0 7 0)
Rset_n set_n_src set_n 1k
XKn 0 set_n 0 0 sg13_lv_nmos w=12u l=12u
Vsb_p sb_p 0 0.25
Vsh_p set_p_src sb_p PWL(0 0 1 0 2 0 3 0 4 0 5 0 6 0 7 0)
Rset_p set_p_src set_p 1k
XKp vdd set_p vdd vdd sg13_lv_pmos w=12u l=12u

* rails through 100 ohm onto their 100 pF reservoirs
Vrail_n rail_n_src 0 0.95
Rrail_n rail_n_src rail_n 100
XCrn rail_n 0 cap_cmim w=258.2u l=258.2u
Vrail_p rail_p_src 0 0.25
Rrail_p rail_p_src rail_p 100
XCrp rail_p 0 cap_cmim w=258.2u l=258.2u

* comparators
Xn rail_n set_n ckc rst outp_n outn_n vdd_n 0 cmp_clean_n
Xp rail_p set_p ckc rst outp_p outn_p vdd_p 0 cmp_clean_p

* loads: the UP and DN gates of qsrc_bidir and their wires
Xl1 lo1 outp_n vdd vdd 0 sg13g2_nand2_1
Xl2 lo2 outn_n vdd vdd 0 sg13g2_nand2_1
Xl3 lo3 outp_p vdd vdd 0 sg13g2_nand2_1
Xl4 lo4 outn_p vdd vdd 0 sg13g2_nand2_1
Cw1 outp_n 0 2f
Cw2 outn_n 0 2f
Cw3 outp_p 0 2f
Cw4 outn_p 0 2f

.control
set num_threads=1
save vdd_n ckc outp_n outn_n outp_p outn_p i(vdd_n) i(vdd_p) xn.ip xn.in xp.ip xp.in

* results live in the constant plot, so they outlast every destroy
let supply = 1.2
let half = 0.6
let lo_n = -12e-3
let hi_n = 12e-3
let lo_p = -12e-3
let hi_p = 12e-3
let fresh_n = 0
let fresh_p = 0
let lo_a_n = 0
let hi_a_n = 0
let lo_b_n = 0
let hi_b_n = 0
let lo_a_p = 0
let hi_a_p = 0
let lo_b_p = 0
let hi_b_p = 0
let inner_a_lo_n = 0
let inner_a_hi_n = 0
let inner_b_lo_n = 0
let inner_b_hi_n = 0
let inner_a_lo_p = 0
let inner_a_hi_p = 0
let inner_b_lo_p = 0
let inner_b_hi_p = 0
let trip_n = 0
let trip_p = 0
let memory_n = 0
let memory_p = 0
let hyst_n = 0
let hyst_p = 0
let errors1_n = -1
let errors1_p = -1
let errors16_n = -1
let errors16_p = -1
let trip16_n = 0
let trip16_p = 0
let delay_n = 0
let delay_p = 0
let power_uw_n = 0
let power_uw_p = 0
let clear_n = 0
let clear_p = 0
let edge = 0
let stopped = 0

* trip point of the first decision after the clear, 10 steps from +-12 mV
let k = 0
while k lt 10
  let mid_n = (lo_n + hi_n)/2
  let mid_p = (lo_p + hi_p)/2
  let s_n = -mid_n
  let s_p = -mid_p
  alter @vsh_n[pwl] = [ 0 $&s_n 1 $&s_n 2 $&s_n 3 $&s_n 4 $&s_n 5 $&s_n 6 $&s_n 7 $&s_n ]
  alter @vsh_p[pwl] = [ 0 $&s_p 1 $&s_p 2 $&s_p 3 $&s_p 4 $&s_p 5 $&s_p 6 $&s_p 7 $&s_p ]
  tran 0.2n 5.5n
  let reached = time[length(time) - 1]
  if reached lt 5.45e-9
    let stopped = stopped + 1
  end
  let supply = v(vdd_n)[0]
  let half = supply/2
  meas tran op_n find v(outp_n) at=5.4n > /dev/null
  meas tran op_p find v(outp_p) at=5.4n > /dev/null
  foreach cell n p
    if op_$cell gt half
      let hi_$cell = mid_$cell
    else
      let lo_$cell = mid_$cell
    end
  end
  destroy all
  let k = k + 1
end
let fresh_n = (lo_n + hi_n)/2
let fresh_p = (lo_p + hi_p)/2
if (abs(fresh_n) gt 11.9e-3) or (abs(fresh_p) gt 11.9e-3)
  let edge = 1
end

* trip point after an above (a) and after a below (b), four decisions a run
* A forcing decision is followed by a test decision, and each test is bracketed on
* the setpoint. The forcing step leaves a residue on the 5 kohm isolation, so the
* test is also recorded as the differential across the pair's gates just before
* CK. That inner trip point is exact whatever the residue.
foreach cell n p
  let lo_a_$cell = fresh_$cell - 0.3e-3
  let hi_a_$cell = fresh_$cell + 0.3e-3
  let lo_b_$cell = fresh_$cell - 0.3e-3
  let hi_b_$cell = fresh_$cell + 0.3e-3
end
let k = 0
while k lt 6
  foreach cell n p
    let mid_a = (lo_a_$cell + hi_a_$cell)/2
    let mid_b = (lo_b_$cell + hi_b_$cell)/2
    let forcing = (hi_a_$cell - lo_a_$cell)/2 + 0.3e-3
    let s1 = -(mid_a + forcing)
    let s2 = -mid_a
    let s3 = -(mid_b - forcing)
    let s4 = -mid_b
    alter @vsh_{$cell}[pwl] = [ 0 $&s1 5n $&s1 5.1n $&s2 25n $&s2 25.1n $&s3 45n $&s3 45.1n $&s4 1 $&s4 ]
  end
  tran 0.2n 69n
  let reached = time[length(time) - 1]
  if reached lt 68.95e-9
    let stopped = stopped + 1
  end
  foreach cell n p
    meas tran op find v(outp_$cell) at=41.5n > /dev/null
    meas tran inner_ip find v(x{$cell}.ip) at=21.9n > /dev/null
    meas tran inner_in find v(x{$cell}.in) at=21.9n > /dev/null
    let inner = inner_ip - inner_in
    if op gt half
      let hi_a_$cell = (lo_a_$cell + hi_a_$cell)/2
      let inner_a_hi_$cell = inner
    else
      let lo_a_$cell = (lo_a_$cell + hi_a_$cell)/2
      let inner_a_lo_$cell = inner
    end
    meas tran op find v(outp_$cell) at=68.9n > /dev/null
    meas tran inner_ip find v(x{$cell}.ip) at=61.9n > /dev/null
    meas tran inner_in find v(x{$cell}.in) at=61.9n > /dev/null
    let inner = inner_ip - inner_in
    if op gt half
      let hi_b_$cell = (lo_b_$cell + hi_b_$cell)/2
      let inner_b_hi_$cell = inner
    else
      let lo_b_$cell = (lo_b_$cell + hi_b_$cell)/2
      let inner_b_lo_$cell = inner
    end
  end
  destroy all
  let k = k + 1
end

* every-cycle trip point, between the two, and a flag for a bracket that ran out
foreach cell n p
  let trip_$cell = (lo_a_$cell + hi_a_$cell + lo_b_$cell + hi_b_$cell)/4
  if (inner_a_lo_$cell eq 0) or (inner_a_hi_$cell eq 0) or (inner_b_lo_$cell eq 0) or (inner_b_hi_$cell eq 0)
    let edge = 1
  end
end

* 20 decisions at trip + 0.2 mV, then 20 at trip - 0.2 mV, in every cycle
* Two decisions after the step are skipped while the isolation settles.
foreach cell n p
  let s_above = -(trip_$cell + 0.2e-3)
  let s_below = -(trip_$cell - 0.2e-3)
  alter @vsh_{$cell}[pwl] = [ 0 $&s_above 393n $&s_above 393.1n $&s_below 1 $&s_below 2 $&s_below 3 $&s_below 4 $&s_below 5 $&s_below ]
end
alter @vrst[pwl] = [ 0 $&supply 1n $&supply 1.1n 0 853n 0 853.1n $&supply ]
tran 0.5n 860n
let reached = time[length(time) - 1]
if reached lt 859.9e-9
  let stopped = stopped + 1
end
meas tran t_ck0 when v(ckc)=$&half rise=1 > /dev/null
foreach cell n p
  let errors = 0
  let memory_a = 0
  let memory_b = 0
  let i = 0
  while i lt 42
    let t_read = (i + 1)*20e-9 + 1.5e-9
    let t_inner = i*20e-9 + 1.9e-9
    meas tran vp find v(outp_$cell) at=$&t_read > /dev/null
    meas tran vn find v(outn_$cell) at=$&t_read > /dev/null
    meas tran inner_ip find v(x{$cell}.ip) at=$&t_inner > /dev/null
    meas tran inner_in find v(x{$cell}.in) at=$&t_inner > /dev/null
    if (i lt 20) and ((vp lt half) or (vn gt half))
      let errors = errors + 1
    end
    if (i ge 22) and ((vn lt half) or (vp gt half))
      let errors = errors + 1
    end
    * the gate differential minus the applied one, over the last four of each run
    if (i ge 16) and (i lt 20)
      let memory_a = memory_a + (inner_ip - inner_in - trip_$cell - 0.2e-3)/4
    end
    if i ge 38
      let memory_b = memory_b + (inner_ip - inner_in - trip_$cell + 0.2e-3)/4
    end
    let i = i + 1
  end
  let errors1_$cell = errors
  let memory_$cell = memory_a - memory_b
  let inner_a = (inner_a_lo_$cell + inner_a_hi_$cell)/2
  let inner_b = (inner_b_lo_$cell + inner_b_hi_$cell)/2
  let hyst_$cell = (inner_a - memory_a) - (inner_b - memory_b)

  * first decision at trip + 0.2 mV, and first at trip - 0.2 mV
  meas tran t_up when v(outp_$cell)=$&half rise=1 > /dev/null
  meas tran t_down when v(outn_$cell)=$&half rise=1 td=393n > /dev/null
  let delay_$cell = max(t_up - t_ck0, t_down - t_ck0 - 20*20e-9)
  meas tran charge integ i(vdd_$cell) from=22n to=402n > /dev/null
  let power_uw_$cell = -charge*supply/380e-9*1e6
  meas tran vp find v(outp_$cell) at=859n > /dev/null
  meas tran vn find v(outn_$cell) at=859n > /dev/null
  let clear_$cell = (vp lt half) and (vn lt half)
end
destroy all

* The trip point with 15 idle cycles between decisions is taken as the first one
* after the clear, since by then every residue of the last decision has decayed.
alter @vrst[pwl] = [ 0 $&supply 1n $&supply 1.1n 0 2 0 3 0 ]
alter @ven[pulse] = [ 0 $&supply 12n 100p 100p 19.8n 320n ]

* five decisions at trip + 0.2 mV, then five at trip - 0.2 mV, at decimation 16
foreach cell n p
  let trip16_$cell = fresh_$cell
  let s_above = -(trip16_$cell + 0.2e-3)
  let s_below = -(trip16_$cell - 0.2e-3)
  alter @vsh_{$cell}[pwl] = [ 0 $&s_above 1320n $&s_above 1320.1n $&s_below 1 $&s_below 2 $&s_below 3 $&s_below 4 $&s_below 5 $&s_below ]
end
tran 2n 2925n
let reached = time[length(time) - 1]
if reached lt 2924e-9
  let stopped = stopped + 1
end
foreach cell n p
  let errors = 0
  let i = 0
  while i lt 10
    let t_read = 22e-9 + i*320e-9 + 19.5e-9
    meas tran vp find v(outp_$cell) at=$&t_read > /dev/null
    meas tran vn find v(outn_$cell) at=$&t_read > /dev/null
    if (i lt 5) and ((vp lt half) or (vn gt half))
      let errors = errors + 1
    end
    if (i ge 5) and ((vn lt half) or (vp gt half))
      let errors = errors + 1
    end
    let i = i + 1
  end
  let errors16_$cell = errors
end
destroy all

* A transient that stops early leaves stale decisions behind, so nothing is printed.
if stopped gt 0
  echo "cmp_clean: $&stopped transients stopped early, so no figure is printed"
else
  foreach cell n p
    let trip_mv = trip_$cell*1e3
    let idle_shift_mv = (trip16_$cell - trip_$cell)*1e3
    let hyst_mv = hyst_$cell*1e3
    let memory_mv = memory_$cell*1e3
    let errors = errors1_$cell
    let errors_idle = errors16_$cell
    let delay_ns = delay_$cell*1e9
    let power_uw = power_uw_$cell
    let clear = clear_$cell
    echo "{$cell}_trip_mv = $&trip_mv"
    echo "{$cell}_idle_shift_mv = $&idle_shift_mv"
    echo "{$cell}_hyst_mv = $&hyst_mv"
    echo "{$cell}_input_memory_mv = $&memory_mv"
    echo "{$cell}_errors = $&errors"
    echo "{$cell}_errors_idle = $&errors_idle"
    echo "{$cell}_delay_ns = $&delay_ns"
    echo "{$cell}_power_uw = $&power_uw"
    echo "{$cell}_clear = $&clear"
  end
  echo "bracket_edge = $&edge"
end
.endc
.end
