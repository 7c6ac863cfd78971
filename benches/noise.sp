* noise: clean preamplifiers, input-referred noise over the integration window

* This is an estimate from .noise, because ngspice has no periodic noise analysis.
* A transient of each comparator at +0.1 mV gives the integration time T_int
* (CK rising to the preamplifier clock pa falling at the decision) and the drain
* and tail voltages halfway through it. A second copy is then held in that state:
* pa forced on, drains and tail tied to their mid-window voltages through 1 H (a
* short at DC). The hold loads signal and noise alike, so the input-referred
* figure does not depend on its value. The input-referred density is integrated
* from 250 kHz, the span of the 200-cycle band record, up to the noise bandwidth
* 1/(2*T_int) of a window of length T_int. The input rppd and the isolation MOS
* capacitors are part of the cell, so their thermal noise is included.
* The output noise is referred to the input by the gain at 250 kHz, not point by
* point. The isolation pole (about 26 MHz) lies inside the band, and dividing by the
* falling gain above it would count noise the comparator never sees, since it
* decides on a slow input.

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
Vck_h ck_h 0 0
Xn in_n set_n ck_h rst outp_n outn_n vdd_h 0 cmp_clean_n
Vmid_n mid_n 0 1.0
Lmid_np xn.dip mid_n 1
Lmid_nn xn.din mid_n 1
Vct_n ct_n 0 0.5
Lct_n xn.ct ct_n 1
Vpa_n xn.pa 0 0
Vpab_n xn.pab 0 0

Vin_p in_p 0 0.25 ac 1
Vset_p set_p 0 0.25
Xp in_p set_p ck_h rst outp_p outn_p vdd_h 0 cmp_clean_p
Vmid_p mid_p 0 0.2
Lmid_pp xp.dip mid_p 1
Lmid_pn xp.din mid_p 1
Vct_p ct_p 0 0.7
Lct_p xp.ct ct_p 1
Vpa_p xp.pa 0 0
Vpab_p xp.pab 0 0

.control
set num_threads=1
save ck vdd xnt.dip xnt.din xnt.ct xnt.pa xpt.dip xpt.din xpt.ct xpt.pa

* held copies switched off during the transient
alter vdd_h dc = 0
alter vmid_n dc = 0
alter vmid_p dc = 0
alter vct_n dc = 0
alter vct_p dc = 0
tran 5p 6n
let half = v(vdd)[0]/2
meas tran t_ck when v(ck)=$&half rise=1 > /dev/null
meas tran t_stop_n when v(xnt.pa)=$&half fall=1 > /dev/null
meas tran t_stop_p when v(xpt.pa)=$&half fall=1 > /dev/null
let t_int_n = t_stop_n - t_ck
let t_int_p = t_stop_p - t_ck
let t_mid_n = t_ck + t_int_n/2
let t_mid_p = t_ck + t_int_p/2
meas tran dip_n find v(xnt.dip) at=$&t_mid_n > /dev/null
meas tran din_n find v(xnt.din) at=$&t_mid_n > /dev/null
meas tran ct_mid_n find v(xnt.ct) at=$&t_mid_n > /dev/null
meas tran dip_p find v(xpt.dip) at=$&t_mid_p > /dev/null
meas tran din_p find v(xpt.din) at=$&t_mid_p > /dev/null
meas tran ct_mid_p find v(xpt.ct) at=$&t_mid_p > /dev/null
let v_mid_n = (dip_n + din_n)/2
let v_mid_p = (dip_p + din_p)/2
let f_max_n = 1/(2*t_int_n)
let f_max_p = 1/(2*t_int_p)
let t_int_n_ps = t_int_n*1e12
let t_int_p_ps = t_int_p*1e12
let v_supply = v(vdd)[0]

* held state: preamplifier clocks forced on, StrongARM clocks held in reset
alter vdd_h dc = v_supply
alter vpa_n dc = v_supply
alter vpa_p dc = v_supply
alter vmid_n dc = v_mid_n
alter vmid_p dc = v_mid_p
alter vct_n dc = ct_mid_n
alter vct_p dc = ct_mid_p
set f_max_n = "$&f_max_n"
set f_max_p = "$&f_max_p"
echo "t_int_p_ps = $&t_int_n_ps"
echo "t_int_m_ps = $&t_int_p_ps"

save all

* VREFP preamplifier
noise v(xn.dip,xn.din) vin_n dec 20 250k $f_max_n
setplot noise1
let gain = mag(onoise_spectrum[0]/inoise_spectrum[0])
setplot noise2
let preamp_p_uv = onoise_total/noise1.gain*1e6
echo "preamp_p_uv = $&preamp_p_uv"

* VREFM preamplifier
noise v(xp.dip,xp.din) vin_p dec 20 250k $f_max_p
setplot noise3
let gain = mag(onoise_spectrum[0]/inoise_spectrum[0])
setplot noise4
let preamp_m_uv = onoise_total/noise3.gain*1e6
echo "preamp_m_uv = $&preamp_m_uv"
.endc
.end
