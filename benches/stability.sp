MDAC OTA loop stability in the amplify phase
.include $ROOT/cells/mdac.spice

Vdd vdda 0 {vdd}
Ib vdda ib 20u
Vcm vcm 0 0.6
Vin vin 0 0.6

* clocks held in the amplify position
Vphi1 phi1 0 0
Vphi1b phi1b 0 {vdd}
Vphi1e phi1e 0 0
Vphi1eb phi1eb 0 {vdd}
Vphi2 phi2 0 {vdd}
Vphi2b phi2b 0 0

Xdut vin vin bpp bpn voutp voutn vcm ib phi1 phi1b phi1e phi1eb phi2 phi2b vdda 0 mdac

* crossover switches on VCM (code 0)
XMxpn bpp phi2 vcm 0 sg13_lv_nmos w=8u l=0.13u ng=2
XMxpp bpp phi2b vcm vdda sg13_lv_pmos w=16u l=0.13u ng=2
XMxnn bpn phi2 vcm 0 sg13_lv_nmos w=8u l=0.13u ng=2
XMxnp bpn phi2b vcm vdda sg13_lv_pmos w=16u l=0.13u ng=2

* next stage, sampling switch closed
XMlpn voutp phi2 nextp 0 sg13_lv_nmos w=4u l=0.13u
XMlpp voutp phi2b nextp vdda sg13_lv_pmos w=8u l=0.13u
XMlnn voutn phi2 nextn 0 sg13_lv_nmos w=4u l=0.13u
XMlnp voutn phi2b nextn vdda sg13_lv_pmos w=8u l=0.13u
XClp 0 nextp cap_cmim w=18.26u l=18.26u
XCln 0 nextn cap_cmim w=18.26u l=18.26u

* DC paths for the nodes that float in the amplify phase
* The top plates get 1 MH to the top-plate bias and the CMFB node 1 MH to the level that its
* capacitors carry after refresh. Resistors are no use here because gate leakage of the input
* pair moves a TOhm node by volts.
Ltp xdut.tp xdut.vincm 1e6
Ltn xdut.tn xdut.vincm 1e6
Lcmc xdut.xota.cmc cmcdc 1e6
Bcmc cmcdc 0 v = v(xdut.xota.vbp) + (v(voutp) + v(voutn))/2 - v(vcm)

* differential loop, Middlebrook injection across the feedback switches
Vdp xdut.fbp voutp dc 0 ac 0
Vdn xdut.fbn voutn dc 0 ac 0 180
Idp 0 xdut.fbp dc 0 ac 0
Idn 0 xdut.fbn dc 0 ac 0 180

* common-mode loop, injection across the CMFB sense switches of bank A
Vcp xdut.xota.cmc xdut.xota.abp dc 0 ac 0
Vcn xdut.xota.cmc xdut.xota.abn dc 0 ac 0
Ic 0 xdut.xota.cmc dc 0 ac 0

* bias line, current injected at the IBIAS pin
Ibl 0 ib dc 0 ac 0

.control
set num_threads=1
save ib voutp voutn xdut.tp xdut.fbp xdut.fbn xdut.xota.cmc xdut.xota.abp i(vdp) i(vdn) i(vcp) i(vcn) i(vdd)
op
let idd = -i(vdd)*1e6
let vout = v(voutp)
let vtop = v(xdut.tp)
let vcmc = v(xdut.xota.cmc)
echo "ota_idd_ua = $&idd"
echo "vout_op_v = $&vout"
echo "vtop_op_v = $&vtop"
echo "cmc_op_v = $&vcmc"
let vbias = v(ib)
echo "ibias_op_v = $&vbias"

alter vdp acmag=1
alter vdn acmag=1
ac dec 20 1k 10g
let tv = -(v(voutp) - v(voutn))/(v(xdut.fbp) - v(xdut.fbn))
alter vdp acmag=0
alter vdn acmag=0
alter idp acmag=1
alter idn acmag=1
ac dec 20 1k 10g
let di = i(vdp) - i(vdn)
let ti = di/(2 - di)
let tdm = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
alter idp acmag=0
alter idn acmag=0

alter vcp acmag=1
alter vcn acmag=1
ac dec 20 1k 10g
let tv = -v(xdut.xota.abp)/v(xdut.xota.cmc)
alter vcp acmag=0
alter vcn acmag=0
alter ic acmag=1
ac dec 20 1k 10g
let si = i(vcp) + i(vcn)
let ti = si/(1 - si)
let tcm = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)

* bias line impedance: DC resistance, capacitance at 1 GHz and the -3 dB frequency
alter ic acmag=0
alter ibl acmag=1
ac dec 20 1k 10g
let zb = abs(v(ib))
let fb = real(frequency)
let bias_r_kohm = zb[0]/1e3
let k = 0
while zb[k] > zb[0]/sqrt(2)
  let k = k + 1
end
let bias_pole_mhz = fb[k]/1e6
let k = length(fb) - 21
let bias_cap_pf = 1e12/(2*pi*fb[k]*zb[k])
echo "bias_r_kohm = $&bias_r_kohm"
echo "bias_pole_mhz = $&bias_pole_mhz"
echo "bias_cap_pf = $&bias_cap_pf"
alter ibl acmag=0

let t_ota = ac2.tdm
let t_cmfb = ac4.tcm

* unity-gain crossing found by hand, so a loop without one prints a failing value
foreach loop 0 1
  if $loop = 0
    let t = t_ota
  else
    let t = t_cmfb
  end
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let f = real(frequency)
  let ugf = 0
  let pm = -999
  let k = 1
  while k < length(tdb)
    if tdb[k-1] > 0 & tdb[k] <= 0
      let a = tdb[k-1]/(tdb[k-1] - tdb[k])
      let ugf = f[k-1]*(f[k]/f[k-1])^a/1e6
      let pm = 180 + tph[k-1] + a*(tph[k] - tph[k-1])
      break
    end
    let k = k + 1
  end
  let gdc = tdb[0]
  if $loop = 0
    echo "ota_pm_deg = $&pm"
    echo "ota_ugf_mhz = $&ugf"
    echo "ota_dc_gain_db = $&gdc"
  else
    echo "cmfb_pm_deg = $&pm"
    echo "cmfb_ugf_mhz = $&ugf"
    echo "cmfb_dc_gain_db = $&gdc"
  end
end
.endc
.end
