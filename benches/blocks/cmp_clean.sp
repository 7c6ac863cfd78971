* cmp_clean: clean comparators deciding +-0.1 mV and +-1 mV, holding and clearing

* supplies, one a comparator for its energy
Vdd vdd 0 {vdd}
Vdd_n vdd_n 0 {vdd}
Vdd_p vdd_p 0 {vdd}

* clock decimated by 3, so the 100 pF reservoirs settle between test steps
* pulses at 2, 62, 122, 182 and 242 ns, then low until the end
Vck ck_src 0 PWL(0 0 2n 0 2.1n {vdd} 11.4n {vdd} 11.5n 0 62n 0 62.1n {vdd} 71.4n {vdd} 71.5n 0
+ 122n 0 122.1n {vdd} 131.4n {vdd} 131.5n 0 182n 0 182.1n {vdd} 191.4n {vdd} 191.5n 0
+ 242n 0 242.1n {vdd} 251.4n {vdd} 251.5n 0)
Rck ck_src ck 100

* clear at start, after the warm-up decision, and once more after the idle time
Vrst rst_src 0 PWL(0 {vdd} 1n {vdd} 1.1n 0 13n 0 13.1n {vdd} 14n {vdd} 14.1n 0
+ 410n 0 410.1n {vdd} 415n {vdd} 415.1n 0)
Rrst rst_src rst 100

* setpoints through 1 kohm onto 2 pF
Vset_n set_n_src 0 0.95
Rset_n set_n_src set_n 1k
Cset_n set_n 0 2p
Vset_p set_p_src 0 0.25
Rset_p set_p_src set_p 1k
Cset_p set_p 0 2p

* rails: setpoint, plus the trip offset found below, plus the test step
* steps 0, +0.1 mV, -0.1 mV, +1 mV, -1 mV, each changed 3 ns after a decision
Vstep step 0 PWL(0 0 5n 0 5.1n 0.1m 65n 0.1m 65.1n -0.1m 125n -0.1m 125.1n 1m 185n 1m 185.1n -1m)
Etrip_n rail_n_base 0 step 0 1
Vtrip_n rail_n_src rail_n_base 0.95
Rrail_n rail_n_src rail_n 100
Crail_n rail_n 0 100p
Etrip_p rail_p_base 0 step 0 1
Vtrip_p rail_p_src rail_p_base 0.25
Rrail_p rail_p_src rail_p 100
Crail_p rail_p 0 100p

* comparators
Xn rail_n set_n ck rst outp_n outn_n vdd_n 0 cmp_clean_n
Xp rail_p set_p ck rst outp_p outn_p vdd_p 0 cmp_clean_p

* loads: 20 fF and two gate inputs on every output
Cl1 outp_n 0 20f
Cl2 outn_n 0 20f
Cl3 outp_p 0 20f
Cl4 outn_p 0 20f
Xl1 lo1 outp_n vdd 0 sg13g2_inv_1
Xl2 lo2 outp_n vdd 0 sg13g2_inv_1
Xl3 lo3 outn_n vdd 0 sg13g2_inv_1
Xl4 lo4 outn_n vdd 0 sg13g2_inv_1
Xl5 lo5 outp_p vdd 0 sg13g2_inv_1
Xl6 lo6 outp_p vdd 0 sg13g2_inv_1
Xl7 lo7 outn_p vdd 0 sg13g2_inv_1
Xl8 lo8 outn_p vdd 0 sg13g2_inv_1

.control
set num_threads=1
save ck vdd outp_n outn_n outp_p outn_p i(vdd_n) i(vdd_p)

* trip point of the first decision, by bisection on the rail offset
* It holds the systematic offset, the residue of the input kick included, so the
* steps below test resolution and not offset.
let lo_n = -10e-3
let hi_n = 10e-3
let lo_p = -10e-3
let hi_p = 10e-3
let k = 0
while k lt 12
  let mid_n = (lo_n + hi_n)/2
  let mid_p = (lo_p + hi_p)/2
  let v_n = 0.95 + mid_n
  let v_p = 0.25 + mid_p
  alter vtrip_n dc = v_n
  alter vtrip_p dc = v_p
  tran 5p 5n
  meas tran op_n find v(outp_n) at=4.5n > /dev/null
  meas tran on_n find v(outn_n) at=4.5n > /dev/null
  meas tran op_p find v(outp_p) at=4.5n > /dev/null
  meas tran on_p find v(outn_p) at=4.5n > /dev/null
  if op_n gt on_n
    let hi_n = mid_n
  else
    let lo_n = mid_n
  end
  if op_p gt on_p
    let hi_p = mid_p
  else
    let lo_p = mid_p
  end
  destroy all
  let k = k + 1
end
let trip_n = (lo_n + hi_n)/2
let trip_p = (lo_p + hi_p)/2
let v_n = 0.95 + trip_n
let v_p = 0.25 + trip_p
alter vtrip_n dc = v_n
alter vtrip_p dc = v_p

tran 5p 440n
let half = v(vdd)[0]/2
let power_n = -v(vdd)*i(vdd_n)
let power_p = -v(vdd)*i(vdd_p)
let trip_n = const.trip_n
let trip_p = const.trip_p

foreach cell n p
  * decisions read at the end of each CK pulse and again 40 ns into the idle
  foreach step 1 2 3 4
    let t_late = 11e-9 + $step*60e-9
    let t_idle = 50e-9 + $step*60e-9
    meas tran p_late find v(outp_$cell) at=$&t_late > /dev/null
    meas tran n_late find v(outn_$cell) at=$&t_late > /dev/null
    meas tran p_idle find v(outp_$cell) at=$&t_idle > /dev/null
    meas tran n_idle find v(outn_$cell) at=$&t_idle > /dev/null
    let high_p = (p_late gt half) and (p_idle gt half)
    let high_n = (n_late gt half) and (n_idle gt half)
    let low_p = (p_late lt half) and (p_idle lt half)
    let low_n = (n_late lt half) and (n_idle lt half)
    let up_$step = high_p and low_n
    let down_$step = high_n and low_p
  end
  let pos_ok = up_1
  let neg_ok = down_2
  let pos1_ok = up_3
  let neg1_ok = down_4

  * delay of the 0.1 mV decisions, CK to the output that rises
  let t_ck1 = -1
  let t_ck2 = -1
  let t_up = -2
  let t_down = -2
  meas tran t_ck1 when v(ck)=$&half rise=1 td=60n > /dev/null
  meas tran t_ck2 when v(ck)=$&half rise=1 td=120n > /dev/null
  meas tran t_up when v(outp_$cell)=$&half rise=1 td=60n > /dev/null
  meas tran t_down when v(outn_$cell)=$&half rise=1 td=120n > /dev/null
  let delay_ps = max(t_up - t_ck1, t_down - t_ck2)*1e12

  * outputs hold through 150 ns of idle clock, then RST clears both
  meas tran p_held find v(outp_$cell) at=400n > /dev/null
  meas tran n_held find v(outn_$cell) at=400n > /dev/null
  meas tran p_last find v(outp_$cell) at=255n > /dev/null
  meas tran n_last find v(outn_$cell) at=255n > /dev/null
  let hold_ok = ((p_held gt half) eq (p_last gt half)) and ((n_held gt half) eq (n_last gt half)) and ((p_held gt half) ne (n_held gt half))
  meas tran p_rst find v(outp_$cell) at=414n > /dev/null
  meas tran n_rst find v(outn_$cell) at=414n > /dev/null
  meas tran p_after find v(outp_$cell) at=435n > /dev/null
  meas tran n_after find v(outn_$cell) at=435n > /dev/null
  let rst_ok = (p_rst lt half) and (n_rst lt half) and (p_after lt half) and (n_after lt half)

  * energy of one decision and its idle time, and the power at one decision every 20 ns
  meas tran energy integ power_$cell from=60n to=120n > /dev/null
  let energy_fj = energy*1e15
  let power_uw = energy/20e-9*1e6
  let offset_mv = trip_$cell*1e3

  echo "{$cell}_offset_mv = $&offset_mv"
  echo "{$cell}_pos_ok = $&pos_ok"
  echo "{$cell}_neg_ok = $&neg_ok"
  echo "{$cell}_pos1_ok = $&pos1_ok"
  echo "{$cell}_neg1_ok = $&neg1_ok"
  echo "{$cell}_delay_ps = $&delay_ps"
  echo "{$cell}_hold_ok = $&hold_ok"
  echo "{$cell}_rst_ok = $&rst_ok"
  echo "{$cell}_energy_fj = $&energy_fj"
  echo "{$cell}_power_uw = $&power_uw"
end
.endc
.end
