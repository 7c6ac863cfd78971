* cmp_trip: trip points of the dirty and VCM comparators, one decision a step

* supplies
Vdd vdd 0 {vdd}

* clock, high 13 ns of every 20 ns, through a kit buffer as in the circuit
Vck ck_src 0 PULSE(0 {vdd} 2n 100p 100p 12.9n 20n)
Rck ck_src ck_in 100
Xck ck ck_in vdd 0 sg13g2_buf_4

* setpoints through 1 kohm onto the 2 pF MOS capacitors of the top level
Vset_n set_n_src 0 0.95
Rset_n set_n_src set_n 1k
XKn 0 set_n 0 0 sg13_lv_nmos w=12u l=12u
Vset_cm set_cm_src 0 0.6
Rset_cm set_cm_src set_cm 1k
XKcm 0 set_cm 0 0 sg13_lv_nmos w=12u l=12u
Vset_p set_p_src 0 0.25
Rset_p set_p_src set_p 1k
XKp vdd set_p vdd vdd sg13_lv_pmos w=12u l=12u

* rails through 100 ohm onto their reservoirs, offset by the search
Vrail_n rail_n_src 0 0.95
Rrail_n rail_n_src rail_n 100
Crail_n rail_n 0 30p
Vrail_cm rail_cm_src 0 0.6
Rrail_cm rail_cm_src rail_cm 100
Crail_cm rail_cm 0 8p
Vrail_p rail_p_src 0 0.25
Rrail_p rail_p_src rail_p 100
Crail_p rail_p 0 20p

* comparators and their loads
Xn rail_n set_n ck outp_n outn_n vdd 0 cmp_latch_n
Xcm rail_cm set_cm ck outp_cm outn_cm vdd 0 cmp_latch_n wp=12u ngp=4 wl=4u ll=0.13u ngl=1 wt=8u
Xp rail_p set_p ck outp_p outn_p vdd 0 cmp_latch_p
Xl1 lo1 outp_n vdd 0 sg13g2_inv_1
Xl2 lo2 outn_n vdd 0 sg13g2_inv_1
Xl3 lo3 outp_cm vdd 0 sg13g2_inv_1
Xl4 lo4 outn_cm vdd 0 sg13g2_inv_1
Xl5 lo5 outp_p vdd 0 sg13g2_inv_1
Xl6 lo6 outn_p vdd 0 sg13g2_inv_1

.control
set num_threads=1
save outp_n outp_cm outp_p

* bisection on all three at once, 10 steps from +-40 mV; the second decision is read
let lo_n = -0.04
let hi_n = 0.04
let lo_cm = -0.04
let hi_cm = 0.04
let lo_p = -0.04
let hi_p = 0.04
let half = 0.5
let stopped = 0
foreach step 1 2 3 4 5 6 7 8 9 10
  let mid_n = (lo_n + hi_n)/2
  let mid_cm = (lo_cm + hi_cm)/2
  let mid_p = (lo_p + hi_p)/2
  let level_n = 0.95 + mid_n
  let level_cm = 0.6 + mid_cm
  let level_p = 0.25 + mid_p
  alter vrail_n dc = $&level_n
  alter vrail_cm dc = $&level_cm
  alter vrail_p dc = $&level_p
  tran 0.1n 36n 0 0.5n

  * A transient that stops early leaves the decisions unread, and the search must not go on
  * with the previous step's.
  let reached = time[length(time) - 1]
  if reached lt 35.9e-9
    let stopped = stopped + 1
  end
  meas tran dn find v(outp_n) at=34n > /dev/null
  meas tran dcm find v(outp_cm) at=34n > /dev/null
  meas tran dp find v(outp_p) at=34n > /dev/null
  if dn gt half
    let hi_n = mid_n
  else
    let lo_n = mid_n
  end
  if dcm gt half
    let hi_cm = mid_cm
  else
    let lo_cm = mid_cm
  end
  if dp gt half
    let hi_p = mid_p
  else
    let lo_p = mid_p
  end
  destroy all
end

* a trip point at either end of the range means the search did not bracket it
let trip_n = (lo_n + hi_n)/2*1e3
let trip_cm = (lo_cm + hi_cm)/2*1e3
let trip_p = (lo_p + hi_p)/2*1e3
if stopped gt 0
  echo "cmp_trip: $&stopped of the ten transients stopped early, so no trip point is printed"
else
  echo "n_trip_mv = $&trip_n"
  echo "cm_trip_mv = $&trip_cm"
  echo "p_trip_mv = $&trip_p"
end
.endc
.end
