MDAC OTA loop stability in the amplify phase
* written by make loop-break from cells/mdac.spice and cells/ota.spice
.include $ROOT/build/stability/loop_break.spice

Vdd vdd 0 {vdd}
Vdda vdda 0 {vdda}
Ib vdda ib 20u
Vin vin 0 0.6

* clocks held in the amplify position
Vphi1 phi1 0 0
Vphi1b phi1b 0 {vdd}
Vphi1e phi1e 0 0
Vphi1eb phi1eb 0 {vdd}
Vphi2 phi2 0 {vdd}
Vphi2b phi2b 0 0
Vphi2e phi2e 0 {vdd}

* code and crossover, set for each plate state below
Vdp dp 0 0
Vdm dm 0 0
Vxo xo 0 0

Xdut vin vin bpp bpn voutp voutn vcm ib phi1 phi1b phi1e phi1eb phi2 phi2b vdda 0 fsp fsn cms mdac_break
Xxb bpp bpn vrefp_d vrefp_c vrefm_d vrefm_c vcm dp dm phi2 xo vdd 0 xover_bank

* reference rails
* The rails have no driver between packets, so each is its reservoir at AC (cells/nenreg.spice
* and cells/nenreg_core.spice), held at its level by a 1 MH feed.
Cpd vrefp_d 0 30p
Cpc vrefp_c 0 100p
Cmd vrefm_d 0 20p
Cmc vrefm_c 0 100p
Ccm vcm 0 8p
Vrefp refp 0 0.95
Vrefm refm 0 0.25
Vvcm vcmdc 0 0.6
Lpd refp vrefp_d 1e6
Lpc refp vrefp_c 1e6
Lmd refm vrefm_d 1e6
Lmc refm vrefm_c 1e6
Lcm vcmdc vcm 1e6

* next stage: 0.5 pF per side behind a switch on PHI2E
XNSP voutp phi2e nsp 0 sg13_lv_nmos w=4u l=0.13u
XNSN voutn phi2e nsn 0 sg13_lv_nmos w=4u l=0.13u
XNCP nsp 0 cap_cmim w=18.26u l=18.26u
XNCN nsn 0 cap_cmim w=18.26u l=18.26u

* DC paths for the nodes that float in the amplify phase
* The top plates get 1 MH to the top-plate bias and the CMFB node 1 MH to the level that its
* capacitors carry after refresh. Resistors are no use here because gate leakage of the input
* pair moves a TOhm node by volts.
Ltp xdut.tp xdut.vincm 1e6
Ltn xdut.tn xdut.vincm 1e6
Lcmc xdut.xota.cmc cmcdc 1e6
Bcmc cmcdc 0 v = v(xdut.xota.vbp) + (v(voutp) + v(voutn))/2 - v(vcm)

* differential loop, broken between the OTA outputs and the feedback switches
Vbp fsp voutp dc 0 ac 0
Vbn fsn voutn dc 0 ac 0 180
Ibp 0 fsp dc 0 ac 0
Ibn 0 fsn dc 0 ac 0 180

* common-mode loop, broken between bank A's sense switches and the CMFB node
Vbc xdut.xota.cmc cms dc 0 ac 0
Ibc 0 xdut.xota.cmc dc 0 ac 0

* bias line, current injected at the IBIAS pin
Ibl 0 ib dc 0 ac 0

.csparam logic_high = {vdd}

.control
set num_threads=1
save vdd ib voutp voutn bpp bpn vcm vrefp_c vrefm_c fsp fsn cms xdut.tp xdut.xota.cmc xxb.gpd_p xxb.gpc_p
+ i(vbp) i(vbn) i(vbc) i(vdda)
op
let idd = -i(vdda)*1e6
let vout = v(voutp)
let vtop = v(xdut.tp)
let vcmc = v(xdut.xota.cmc)
echo "ota_idd_ua = $&idd"
echo "vout_op_v = $&vout"
echo "vtop_op_v = $&vtop"
echo "cmc_op_v = $&vcmc"
let vbias = v(ib)
echo "ibias_op_v = $&vbias"

* bias line impedance: DC resistance, capacitance at 1 GHz and the -3 dB frequency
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

* plates on VCM (code 0), then on the references (code +1) before and after the crossover
* Each loop gets a voltage and a current injection; post.stability combines them.
set plates = ( vcm dirty clean )
set dp_levels = ( 0 $&logic_high $&logic_high )
set xo_levels = ( 0 0 $&logic_high )
foreach state 0 1 2
  let pick = $state + 1
  set name = $plates[$&pick]
  alter vdp dc = $dp_levels[$&pick]
  alter vxo dc = $xo_levels[$&pick]
  op
  wrdata stability_{$name}_op.dat v(vdd) v(bpp) v(bpn) v(vcm) v(vrefp_c) v(vrefm_c) v(xxb.gpd_p) v(xxb.gpc_p)

  alter vbp acmag=1
  alter vbn acmag=1
  ac dec 20 1k 10g
  let tv = -(v(voutp) - v(voutn))/(v(fsp) - v(fsn))
  set voltage = $curplot
  alter vbp acmag=0
  alter vbn acmag=0
  alter ibp acmag=1
  alter ibn acmag=1
  ac dec 20 1k 10g
  let di = i(vbp) - i(vbn)
  let ti = di/(2 - di)
  wrdata stability_{$name}_ota.dat {$voltage}.tv ti
  alter ibp acmag=0
  alter ibn acmag=0

  alter vbc acmag=1
  ac dec 20 1k 10g
  let tv = -v(cms)/v(xdut.xota.cmc)
  set voltage = $curplot
  alter vbc acmag=0
  alter ibc acmag=1
  ac dec 20 1k 10g
  let ti = i(vbc)/(1 - i(vbc))
  wrdata stability_{$name}_cmfb.dat {$voltage}.tv ti
  alter ibc acmag=0
end
.endc
.end
