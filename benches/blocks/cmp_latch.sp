* cmp_latch: dirty and VCM comparators deciding +-1 mV

* supplies, one a comparator for its energy
Vdd vdd 0 {vdd}
Vdd_n vdd_n 0 {vdd}
Vdd_vcm vdd_vcm 0 {vdd}
Vdd_p vdd_p 0 {vdd}

* clock, high 13 ns of every 20 ns
Vck ck_src 0 PULSE(0 {vdd} 2n 100p 100p 12.9n 20n)
Rck ck_src ck 100

* setpoints through 1 kohm onto 2 pF
Vset_n set_n_src 0 0.95
Rset_n set_n_src set_n 1k
Cset_n set_n 0 2p
Vset_vcm set_cm_src 0 0.6
Rset_vcm set_cm_src set_vcm 1k
Cset_vcm set_vcm 0 2p
Vset_p set_p_src 0 0.25
Rset_p set_p_src set_p 1k
Cset_p set_p 0 2p

* rails: +1 mV, -1 mV, +1 mV, -1 mV, each changed 2 ns after the decision
Vrail_n rail_n_src 0 PWL(0 0.951 4n 0.951 4.1n 0.949 24n 0.949 24.1n 0.951 44n 0.951 44.1n 0.949)
Rrail_n rail_n_src rail_n 100
Crail_n rail_n 0 25p
Vrail_vcm rail_cm_src 0 PWL(0 0.601 4n 0.601 4.1n 0.599 24n 0.599 24.1n 0.601 44n 0.601 44.1n 0.599)
Rrail_vcm rail_cm_src rail_vcm 100
Crail_vcm rail_vcm 0 8p
Vrail_p rail_p_src 0 PWL(0 0.251 4n 0.251 4.1n 0.249 24n 0.249 24.1n 0.251 44n 0.251 44.1n 0.249)
Rrail_p rail_p_src rail_p 100
Crail_p rail_p 0 20p

* comparators
Xn rail_n set_n ck outp_n outn_n vdd_n 0 cmp_latch_n
Xcm rail_vcm set_vcm ck outp_vcm outn_vcm vdd_vcm 0 cmp_latch_n wp=12u ngp=4 wl=4u ll=0.13u ngl=1 wt=8u
Xp rail_p set_p ck outp_p outn_p vdd_p 0 cmp_latch_p

* loads: 20 fF and two gate inputs on every output
Cl1 outp_n 0 20f
Cl2 outn_n 0 20f
Cl3 outp_vcm 0 20f
Cl4 outn_vcm 0 20f
Cl5 outp_p 0 20f
Cl6 outn_p 0 20f
Xl1 lo1 outp_n vdd 0 sg13g2_inv_1
Xl2 lo2 outp_n vdd 0 sg13g2_inv_1
Xl3 lo3 outn_n vdd 0 sg13g2_inv_1
Xl4 lo4 outn_n vdd 0 sg13g2_inv_1
Xl5 lo5 outp_vcm vdd 0 sg13g2_inv_1
Xl6 lo6 outp_vcm vdd 0 sg13g2_inv_1
Xl7 lo7 outn_vcm vdd 0 sg13g2_inv_1
Xl8 lo8 outn_vcm vdd 0 sg13g2_inv_1
Xl9 lo9 outp_p vdd 0 sg13g2_inv_1
Xl10 lo10 outp_p vdd 0 sg13g2_inv_1
Xl11 lo11 outn_p vdd 0 sg13g2_inv_1
Xl12 lo12 outn_p vdd 0 sg13g2_inv_1

.control
set num_threads=1
save ck vdd set_n set_vcm set_p outp_n outn_n outp_vcm outn_vcm outp_p outn_p i(vdd_n) i(vdd_vcm) i(vdd_p)
tran 5p 82n

let half = v(vdd)[0]/2
let sum_n = v(outp_n) + v(outn_n)
let sum_vcm = v(outp_vcm) + v(outn_vcm)
let sum_p = v(outp_p) + v(outn_p)
let power_n = -v(vdd)*i(vdd_n)
let power_vcm = -v(vdd)*i(vdd_vcm)
let power_p = -v(vdd)*i(vdd_p)
let setpoint_n = 0.95
let setpoint_vcm = 0.6
let setpoint_p = 0.25

* each decision read 2.5 ns after CK rises, inside the dirty packet window, and again just before CK falls
foreach cell n vcm p
  let pos_ok = 1
  let neg_ok = 1
  let delay = 0
  foreach cycle 0 1 2 3
    let t_early = 4.5e-9 + $cycle*20e-9
    let t_late = 14.5e-9 + $cycle*20e-9
    meas tran p_early find v(outp_$cell) at=$&t_early > /dev/null
    meas tran n_early find v(outn_$cell) at=$&t_early > /dev/null
    meas tran p_late find v(outp_$cell) at=$&t_late > /dev/null
    meas tran n_late find v(outn_$cell) at=$&t_late > /dev/null
    let high_p = (p_early gt half) and (p_late gt half)
    let low_p = (p_early lt half) and (p_late lt half)
    let high_n = (n_early gt half) and (n_late gt half)
    let low_n = (n_early lt half) and (n_late lt half)
    if $cycle % 2 eq 0
      let pos_ok = pos_ok and high_p and low_n
    else
      let neg_ok = neg_ok and high_n and low_p
    end
    let rise_index = $cycle + 1
    let t_ck = -1
    let t_out = -2
    meas tran t_ck when v(ck)=$&half rise=$&rise_index > /dev/null
    meas tran t_out when sum_$cell=$&half rise=$&rise_index > /dev/null
    let delay_cycle = t_out - t_ck
    if delay_cycle gt delay
      let delay = delay_cycle
    end
  end
  meas tran energy integ power_$cell from=20n to=80n > /dev/null
  meas tran set_min min v(set_$cell) from=1n to=80n > /dev/null
  meas tran set_max max v(set_$cell) from=1n to=80n > /dev/null
  let setpoint = setpoint_$cell
  let kick = max(abs(set_min - setpoint), abs(set_max - setpoint))*1e3
  let delay_ps = delay*1e12
  let energy_fj = energy/3*1e15
  echo "{$cell}_pos_ok = $&pos_ok"
  echo "{$cell}_neg_ok = $&neg_ok"
  echo "{$cell}_delay_ps = $&delay_ps"
  echo "{$cell}_energy_fj = $&energy_fj"
  echo "{$cell}_kick_mv = $&kick"
end
.endc
.end
