* 1.5-bit flip-around MDAC with bottom-plate sampling
.subckt mdac VINP VINN BPP BPN VOUTP VOUTN VCM IBIAS PHI1 PHI1B PHI1E PHI1EB PHI2 PHI2B VDDA VSS

* top-plate bias
XMg1 GA GA VDDA VDDA sg13_lv_pmos w=7.6u l=0.3u ng=1 m=1 $ replica of the input pair density at 10 uA
XRg GA VINCM VSS rhigh w=0.5u l=12.9u $ 35 kOhm, 0.35 V of tail headroom at 10 uA
XMg2 VINCM IBIAS VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 $ 10 uA, half of the IBIAS diode
XCg VINCM VSS cap_cmim w=18.26u l=18.26u $ 0.5 pF reservoir for the top-plate reset

* P side
XCsp TP BPP cap_cmim w=18.26u l=18.26u $ 0.5 pF
XCfp TP FBP cap_cmim w=18.26u l=18.26u $ 0.5 pF
XMipn VINP PHI1 BPP VSS sg13_lv_nmos w=18u l=0.13u ng=6 m=1 $ wide for mid-rail tracking at ss_cold
XMipp VINP PHI1B BPP VDDA sg13_lv_pmos w=36u l=0.13u ng=6 m=1 $ wide for mid-rail tracking at ss_cold
XMifn VINP PHI1 FBP VSS sg13_lv_nmos w=18u l=0.13u ng=6 m=1 $ wide for mid-rail tracking at ss_cold
XMifp VINP PHI1B FBP VDDA sg13_lv_pmos w=36u l=0.13u ng=6 m=1 $ wide for mid-rail tracking at ss_cold
XMtpn TP PHI1E VINCM VSS sg13_lv_nmos w=8u l=0.13u ng=2 m=1 $ 2u left the plates 2.7 mV apart after phi1 at ss_cold
XMtpp TP PHI1EB VINCM VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ helps only at ff_hot, where VINCM is highest
XMfpn FBP PHI2 VOUTP VSS sg13_lv_nmos w=8u l=0.13u ng=2 m=1 $ inside the loop, low Ron
XMfpp FBP PHI2B VOUTP VDDA sg13_lv_pmos w=16u l=0.13u ng=2 m=1 $ inside the loop, low Ron
Cw_tp TP VSS 3f $ wire estimate

* N side
XCsn TN BPN cap_cmim w=18.26u l=18.26u $ 0.5 pF
XCfn TN FBN cap_cmim w=18.26u l=18.26u $ 0.5 pF
XMinn VINN PHI1 BPN VSS sg13_lv_nmos w=18u l=0.13u ng=6 m=1 $ wide for mid-rail tracking at ss_cold
XMinp VINN PHI1B BPN VDDA sg13_lv_pmos w=36u l=0.13u ng=6 m=1 $ wide for mid-rail tracking at ss_cold
XMifnn VINN PHI1 FBN VSS sg13_lv_nmos w=18u l=0.13u ng=6 m=1 $ wide for mid-rail tracking at ss_cold
XMifnp VINN PHI1B FBN VDDA sg13_lv_pmos w=36u l=0.13u ng=6 m=1 $ wide for mid-rail tracking at ss_cold
XMtnn TN PHI1E VINCM VSS sg13_lv_nmos w=8u l=0.13u ng=2 m=1 $ 2u left the plates 2.7 mV apart after phi1 at ss_cold
XMtnp TN PHI1EB VINCM VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ helps only at ff_hot, where VINCM is highest
XMfnn FBN PHI2 VOUTN VSS sg13_lv_nmos w=8u l=0.13u ng=2 m=1 $ inside the loop, low Ron
XMfnp FBN PHI2B VOUTN VDDA sg13_lv_pmos w=16u l=0.13u ng=2 m=1 $ inside the loop, low Ron
Cw_tn TN VSS 3f $ wire estimate

* amplifier, P-side top plate on the inverting input
Xota TN TP VOUTP VOUTN VCM IBIAS PHI1 PHI1B PHI2 PHI2B VDDA VSS ota

.ends mdac
