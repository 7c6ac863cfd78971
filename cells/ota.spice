* two-stage Miller OTA with PMOS input and switched-capacitor CMFB
.subckt ota INP INN OUTP OUTN VCM IBIAS PHI1 PHI1B PHI2 PHI2B VDDA VSS

* bias
XMb0 IBIAS IBIAS VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 m=1 $ 20 uA diode from the IBIAS pin
* The bias pin gets 2.6 pF of gate capacitance on the diode's joined gate and drain, a single
* pole near 18 MHz that also filters kicks from the mirror drains. An ideal source into the bare
* diode node stopped a mismatch run with a time step too small. A resistor between drain and
* gate would add a second pole and ringing.
XMcb VSS IBIAS VSS VSS sg13_lv_nmos w=50u l=5u ng=10 m=1 $ MOS capacitor, S/D/B on VSS
XMb1 VBP IBIAS VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 m=1 $ 1:1, feeds the PMOS reference
XMbp VBP VBP VDDA VDDA sg13_lv_pmos w=6u l=0.3u ng=1 m=1 $ PMOS reference, unit of tail and loads
XMb2 VBC VBP VDDA VDDA sg13_lv_pmos w=3u l=0.3u ng=1 m=1 $ 10 uA into the cascode bias
XMbc1 VBC VBC NBC VSS sg13_lv_nmos w=1.5u l=0.2u ng=1 m=1 $ same density as the cascodes
XMbc2 NBC VBC VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 m=1 $ triode, sets the drop under the cascodes
XCvbp VBP VDDA cap_cmim w=11.55u l=11.55u $ 0.2 pF, steadies VBP against CMFB refresh kicks

* first stage
XMt TAIL VBP VDDA VDDA sg13_lv_pmos w=60u l=0.3u ng=6 m=1 $ 200 uA tail, 10x reference
XM1a XA INP TAIL TAIL sg13_lv_pmos w=76u l=0.3u ng=8 m=1 $ gm/Id near 15, bulk on source for headroom
XM1b XB INN TAIL TAIL sg13_lv_pmos w=76u l=0.3u ng=8 m=1 $ matched to XM1a
XM4a XA VBC SA VSS sg13_lv_nmos w=15u l=0.2u ng=2 m=1 $ load cascode
XM4b XB VBC SB VSS sg13_lv_nmos w=15u l=0.2u ng=2 m=1 $ load cascode
XM3a SA CMR VSS VSS sg13_lv_nmos w=10u l=0.2u ng=2 m=1 $ load, same L and density as XM5a
XM3b SB CMR VSS VSS sg13_lv_nmos w=10u l=0.2u ng=2 m=1 $ load, same L and density as XM5b
XRa XA CMR VSS rhigh w=0.5u l=37u $ 100 kOhm common-mode sense of the first stage
XRb XB CMR VSS rhigh w=0.5u l=37u $ 100 kOhm common-mode sense of the first stage
Cw_xa XA VSS 3f $ wire estimate
Cw_xb XB VSS 3f $ wire estimate

* second stage
XM5a DA XA VSS VSS sg13_lv_nmos w=35u l=0.2u ng=7 m=1 $ 350 uA, 3.5x the first-stage load
XM5b DB XB VSS VSS sg13_lv_nmos w=35u l=0.2u ng=7 m=1 $ 350 uA
XM5ca OUTP VBC DA VSS sg13_lv_nmos w=52.5u l=0.2u ng=7 m=1 $ cascode for gain
XM5cb OUTN VBC DB VSS sg13_lv_nmos w=52.5u l=0.2u ng=7 m=1 $ cascode for gain
XM6a OUTP VBP VDDA VDDA sg13_lv_pmos w=72u l=0.3u ng=8 m=1 $ fixed part of the load
XM6b OUTN VBP VDDA VDDA sg13_lv_pmos w=72u l=0.3u ng=8 m=1 $ fixed part of the load
XM6ca OUTP CMC VDDA VDDA sg13_lv_pmos w=33u l=0.3u ng=4 m=1 $ CMFB-controlled part of the load
XM6cb OUTN CMC VDDA VDDA sg13_lv_pmos w=33u l=0.3u ng=4 m=1 $ CMFB-controlled part of the load

* Miller compensation
XCca XA ZA cap_cmim w=20u l=20u $ 0.6 pF
XCcb XB ZB cap_cmim w=20u l=20u $ 0.6 pF
XRza ZA OUTP VSS rppd w=1u l=1.5u $ zero into the left half plane
XRzb ZB OUTN VSS rppd w=1u l=1.5u $ zero into the left half plane

* reset of both stages during sampling
* Both shorts sit near mid-rail, where at ss_cold either half is barely on, and the Miller
* capacitors multiply their resistance. At ss_cold 2u/4u let about 0.5 V of output difference
* survive phi1, so the next amplify phase started from the previous residue, and these widths
* leave about 0.2 V. Wider switches inject more common-mode charge, which the slow CMFB carries
* past XO, and they raised the crossover charge at tt.
XMxn XA PHI1 XB VSS sg13_lv_nmos w=6u l=0.13u ng=2 m=1 $ see above
XMxp XA PHI1B XB VDDA sg13_lv_pmos w=12u l=0.13u ng=2 m=1 $ see above
XMrn OUTP PHI1 OUTN VSS sg13_lv_nmos w=6u l=0.13u ng=2 m=1 $ see above
XMrp OUTP PHI1B OUTN VDDA sg13_lv_pmos w=12u l=0.13u ng=2 m=1 $ see above

* CMFB bank A, senses in PHI2
XCap ATP ABP cap_cmim w=8.165u l=8.165u $ 100 fF
XCan ATN ABN cap_cmim w=8.165u l=8.165u $ 100 fF
XSa1pn OUTP PHI2 ATP VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 $ min L
XSa1pp OUTP PHI2B ATP VDDA sg13_lv_pmos w=2u l=0.13u ng=1 m=1 $ min L
XSa1nn OUTN PHI2 ATN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 $ min L
XSa1np OUTN PHI2B ATN VDDA sg13_lv_pmos w=2u l=0.13u ng=1 m=1 $ min L
XSa2pn ABP PHI2 CMC VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 $ min L
XSa2pp ABP PHI2B CMC VDDA sg13_lv_pmos w=2u l=0.13u ng=1 m=1 $ min L
XSa2nn ABN PHI2 CMC VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 $ min L
XSa2np ABN PHI2B CMC VDDA sg13_lv_pmos w=2u l=0.13u ng=1 m=1 $ min L
XSa3pn ATP PHI1 VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ small, VCM is a reservoir
XSa3pp ATP PHI1B VCM VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ small, VCM is a reservoir
XSa3nn ATN PHI1 VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ small, VCM is a reservoir
XSa3np ATN PHI1B VCM VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ small, VCM is a reservoir
XSa4pn ABP PHI1 VBP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ min size
XSa4pp ABP PHI1B VBP VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ min size
XSa4nn ABN PHI1 VBP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ min size
XSa4np ABN PHI1B VBP VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ min size

* CMFB bank B, senses in PHI1
XCbp BTP BBP cap_cmim w=8.165u l=8.165u $ 100 fF
XCbn BTN BBN cap_cmim w=8.165u l=8.165u $ 100 fF
XSb1pn OUTP PHI1 BTP VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 $ min L
XSb1pp OUTP PHI1B BTP VDDA sg13_lv_pmos w=2u l=0.13u ng=1 m=1 $ min L
XSb1nn OUTN PHI1 BTN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 $ min L
XSb1np OUTN PHI1B BTN VDDA sg13_lv_pmos w=2u l=0.13u ng=1 m=1 $ min L
XSb2pn BBP PHI1 CMC VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 $ min L
XSb2pp BBP PHI1B CMC VDDA sg13_lv_pmos w=2u l=0.13u ng=1 m=1 $ min L
XSb2nn BBN PHI1 CMC VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 $ min L
XSb2np BBN PHI1B CMC VDDA sg13_lv_pmos w=2u l=0.13u ng=1 m=1 $ min L
XSb3pn BTP PHI2 VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ small, VCM is a reservoir
XSb3pp BTP PHI2B VCM VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ small, VCM is a reservoir
XSb3nn BTN PHI2 VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ small, VCM is a reservoir
XSb3np BTN PHI2B VCM VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ small, VCM is a reservoir
XSb4pn BBP PHI2 VBP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ min size
XSb4pp BBP PHI2B VBP VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ min size
XSb4nn BBN PHI2 VBP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ min size
XSb4np BBN PHI2B VBP VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ min size
Cw_cmc CMC VSS 2f $ wire estimate

.ends ota
