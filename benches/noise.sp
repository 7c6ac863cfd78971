* noise: clean preamplifiers, input-referred noise over the integration window

* This is an estimate from .noise, because ngspice has no periodic noise analysis.
* A transient of each comparator at +0.1 mV gives the integration time T_int
* (CK rising to the preamplifier tail being cut) and the drain voltage halfway
* through it. A second copy is then held in that state: CK high, drains tied to
* the mid-integration voltage through 1 H (a short at DC), tail kept running.
* The hold loads signal and noise alike, so the input-referred figure does not
* depend on its value. The input-referred density is integrated from 250 kHz,
* the span of the 200-cycle band record, up to the noise bandwidth 1/(2*T_int)
* of a window of length T_int.

Vdd vdd 0 {vdd}
Vrst rst 0 0

* transient copies
Vck ck_src 0 PWL(0 0 2n 0 2.1n {vdd} 11.4n {vdd} 11.5n 0)
Rck ck_src ck 100
Vset_nt set_nt 0 0.95
Vin_nt in_nt 0 0.9501
Vset_pt set_pt 0 0.25
Vin_pt in_pt 0 0.2501
Xnt in_nt set_nt ck rst outp_nt outn_nt vdd 0 cmp_clean_n
Xpt in_pt set_pt ck rst outp_pt outn_pt vdd 0 cmp_clean_p

* held copies, inputs from ideal sources so that only the cell's noise counts
Vin_n in_n 0 0.95 ac 1
Vset_n set_n 0 0.95
Vdd_h vdd_h 0 {vdd}
Xn in_n set_n vdd_h rst outp_n outn_n vdd_h 0 cmp_clean_n
Vmid_n mid_n 0 1.0
Lmid_np xn.dip mid_n 1
Lmid_nn xn.din mid_n 1
Vrun_n xn.run 0 {vdd}

Vin_p in_p 0 0.25 ac 1
Vset_p set_p 0 0.25
Xp in_p set_p vdd_h rst outp_p outn_p vdd_h 0 cmp_clean_p
Vmid_p mid_p 0 0.2
Lmid_pp xp.dip mid_p 1
Lmid_pn xp.din mid_p 1
Vrun_p xp.runb 0 0

.control
set num_threads=1
save ck vdd xnt.dip xnt.din xnt.run xpt.dip xpt.din xpt.run

* held copies switched off during the transient
alter vdd_h dc = 0
alter vrun_n dc = 0
alter vmid_n dc = 0
alter vmid_p dc = 0
tran 5p 6n
let half = v(vdd)[0]/2
meas tran t_ck when v(ck)=$&half rise=1 > /dev/null
meas tran t_stop_n when v(xnt.run)=$&half fall=1 > /dev/null
meas tran t_stop_p when v(xpt.run)=$&half fall=1 > /dev/null
let t_int_n = t_stop_n - t_ck
let t_int_p = t_stop_p - t_ck
let t_mid_n = t_ck + t_int_n/2
let t_mid_p = t_ck + t_int_p/2
meas tran dip_n find v(xnt.dip) at=$&t_mid_n > /dev/null
meas tran din_n find v(xnt.din) at=$&t_mid_n > /dev/null
meas tran dip_p find v(xpt.dip) at=$&t_mid_p > /dev/null
meas tran din_p find v(xpt.din) at=$&t_mid_p > /dev/null
let v_mid_n = (dip_n + din_n)/2
let v_mid_p = (dip_p + din_p)/2
let f_max_n = 1/(2*t_int_n)
let f_max_p = 1/(2*t_int_p)
let t_int_n_ps = t_int_n*1e12
let t_int_p_ps = t_int_p*1e12
let v_supply = v(vdd)[0]
alter vdd_h dc = v_supply
alter vrun_n dc = v_supply
alter vmid_n dc = v_mid_n
alter vmid_p dc = v_mid_p
set f_max_n = "$&f_max_n"
set f_max_p = "$&f_max_p"
echo "t_int_p_ps = $&t_int_n_ps"
echo "t_int_m_ps = $&t_int_p_ps"

save all

* VREFP preamplifier
noise v(xn.dip,xn.din) vin_n dec 20 250k $f_max_n
let preamp_p_uv = inoise_total*1e6
echo "preamp_p_uv = $&preamp_p_uv"

* VREFM preamplifier
noise v(xp.dip,xp.din) vin_p dec 20 250k $f_max_p
let preamp_m_uv = inoise_total*1e6
echo "preamp_m_uv = $&preamp_m_uv"
.endc
.end
