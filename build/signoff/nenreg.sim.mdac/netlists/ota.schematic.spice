* ota
.subckt ota INP INN OUTP OUTN VCM IBIAS PHI1 PHI1B PHI2 PHI2B VDDA VSS
XMb0 IBIAS IBIAS VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 m=1
XMb1 VBP IBIAS VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 m=1
XMbp VBP VBP VDDA VDDA sg13_lv_pmos w=6u l=0.3u ng=1 m=1
XMb2 VBC VBP VDDA VDDA sg13_lv_pmos w=3u l=0.3u ng=1 m=1
XMbc1 VBC VBC NBC VSS sg13_lv_nmos w=1.5u l=0.2u ng=1 m=1
XMbc2 NBC VBC VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 m=1
XCvbp VBP VDDA cap_cmim w=11.55u l=11.55u
XMt TAIL VBP VDDA VDDA sg13_lv_pmos w=60u l=0.3u ng=6 m=1
XM1a XA INP TAIL TAIL sg13_lv_pmos w=76u l=0.3u ng=8 m=1
XM1b XB INN TAIL TAIL sg13_lv_pmos w=76u l=0.3u ng=8 m=1
XM4a XA VBC SA VSS sg13_lv_nmos w=15u l=0.2u ng=2 m=1
XM4b XB VBC SB VSS sg13_lv_nmos w=15u l=0.2u ng=2 m=1
XM3a SA CMR VSS VSS sg13_lv_nmos w=10u l=0.2u ng=2 m=1
XM3b SB CMR VSS VSS sg13_lv_nmos w=10u l=0.2u ng=2 m=1
XRa XA CMR VSS rhigh w=0.5u l=37u
XRb XB CMR VSS rhigh w=0.5u l=37u
Cw_xa XA VSS 3f
Cw_xb XB VSS 3f
XM5a DA XA VSS VSS sg13_lv_nmos w=35u l=0.2u ng=7 m=1
XM5b DB XB VSS VSS sg13_lv_nmos w=35u l=0.2u ng=7 m=1
XM5ca OUTP VBC DA VSS sg13_lv_nmos w=52.5u l=0.2u ng=7 m=1
XM5cb OUTN VBC DB VSS sg13_lv_nmos w=52.5u l=0.2u ng=7 m=1
XM6a OUTP VBP VDDA VDDA sg13_lv_pmos w=72u l=0.3u ng=8 m=1
XM6b OUTN VBP VDDA VDDA sg13_lv_pmos w=72u l=0.3u ng=8 m=1
XM6ca OUTP CMC VDDA VDDA sg13_lv_pmos w=33u l=0.3u ng=4 m=1
XM6cb OUTN CMC VDDA VDDA sg13_lv_pmos w=33u l=0.3u ng=4 m=1
XCca XA ZA cap_cmim w=20u l=20u
XCcb XB ZB cap_cmim w=20u l=20u
XRza ZA OUTP VSS rppd w=1u l=1.5u
XRzb ZB OUTN VSS rppd w=1u l=1.5u
XMxn XA PHI1 XB VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMxp XA PHI1B XB VDDA sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMrn OUTP PHI1 OUTN VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMrp OUTP PHI1B OUTN VDDA sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XCap ATP ABP cap_cmim w=8.165u l=8.165u
XCan ATN ABN cap_cmim w=8.165u l=8.165u
XSa1pn OUTP PHI2 ATP VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XSa1pp OUTP PHI2B ATP VDDA sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XSa1nn OUTN PHI2 ATN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XSa1np OUTN PHI2B ATN VDDA sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XSa2pn ABP PHI2 CMC VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XSa2pp ABP PHI2B CMC VDDA sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XSa2nn ABN PHI2 CMC VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XSa2np ABN PHI2B CMC VDDA sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XSa3pn ATP PHI1 VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XSa3pp ATP PHI1B VCM VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XSa3nn ATN PHI1 VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XSa3np ATN PHI1B VCM VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XSa4pn ABP PHI1 VBP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XSa4pp ABP PHI1B VBP VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XSa4nn ABN PHI1 VBP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XSa4np ABN PHI1B VBP VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XCbp BTP BBP cap_cmim w=8.165u l=8.165u
XCbn BTN BBN cap_cmim w=8.165u l=8.165u
XSb1pn OUTP PHI1 BTP VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XSb1pp OUTP PHI1B BTP VDDA sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XSb1nn OUTN PHI1 BTN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XSb1np OUTN PHI1B BTN VDDA sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XSb2pn BBP PHI1 CMC VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XSb2pp BBP PHI1B CMC VDDA sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XSb2nn BBN PHI1 CMC VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XSb2np BBN PHI1B CMC VDDA sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XSb3pn BTP PHI2 VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XSb3pp BTP PHI2B VCM VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XSb3nn BTN PHI2 VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XSb3np BTN PHI2B VCM VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XSb4pn BBP PHI2 VBP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XSb4pp BBP PHI2B VBP VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XSb4nn BBN PHI2 VBP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XSb4np BBN PHI2B VBP VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Cw_cmc CMC VSS 2f
.ends ota
