* 1.5-bit flip-around MDAC with bottom-plate sampling
.subckt mdac VINP VINN BPP BPN VOUTP VOUTN VCM IBIAS PHI1 PHI1B PHI1E PHI1EB PHI2 PHI2B VDDA VSS

* phase drivers on VDDA
* Each output stage sees about six times its own width in switch gates, so the six delays
* stay close and the edges reach the switches in the order the phase generator gives them.
XBP1 phi1s PHI1 VDDA VSS sg13g2_buf_8 $ 90 um of gates
XBP1B phi1bs PHI1B VDDA VSS sg13g2_buf_16 $ 180 um of gates
XBP1E phi1es PHI1E VDDA VSS sg13g2_buf_2 $ 16 um of gates
XBP1EB phi1ebs PHI1EB VDDA VSS sg13g2_buf_1 $ 2 um of gates
XBP2 phi2s PHI2 VDDA VSS sg13g2_buf_2 $ 22 um of gates
XBP2B phi2bs PHI2B VDDA VSS sg13g2_buf_4 $ 44 um of gates
Cw_p1 phi1s VSS 5f $ wire estimate
Cw_p1b phi1bs VSS 5f $ wire estimate
Cw_p1e phi1es VSS 3f $ wire estimate
Cw_p1eb phi1ebs VSS 3f $ wire estimate
Cw_p2 phi2s VSS 5f $ wire estimate
Cw_p2b phi2bs VSS 5f $ wire estimate

* top-plate bias
XMg1 GA GA VDDA VDDA sg13_lv_pmos w=7.6u l=0.3u ng=1 m=1 $ replica of the input pair density at 10 uA
XRg GA VINCM VSS rhigh w=0.5u l=12.9u $ 35 kOhm, 0.35 V of tail headroom at 10 uA
XMg2 VINCM IBIAS VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 $ 10 uA, half of the IBIAS diode
XCg VINCM VSS cap_cmim w=18.26u l=18.26u $ 0.5 pF reservoir for the top-plate reset

* P side
XCsp TP BPP cap_cmim w=18.26u l=18.26u $ 0.5 pF
XCfp TP FBP cap_cmim w=18.26u l=18.26u $ 0.5 pF
XMipn VINP phi1s BPP VSS sg13_lv_nmos w=18u l=0.13u ng=6 m=1 $ wide for mid-rail tracking at ss_cold
XMipp VINP phi1bs BPP VDDA sg13_lv_pmos w=36u l=0.13u ng=6 m=1 $ wide for mid-rail tracking at ss_cold
XMifn VINP phi1s FBP VSS sg13_lv_nmos w=18u l=0.13u ng=6 m=1 $ wide for mid-rail tracking at ss_cold
XMifp VINP phi1bs FBP VDDA sg13_lv_pmos w=36u l=0.13u ng=6 m=1 $ wide for mid-rail tracking at ss_cold
XMtpn TP phi1es VINCM VSS sg13_lv_nmos w=8u l=0.13u ng=2 m=1 $ 2u left the plates 2.7 mV apart after phi1 at ss_cold
XMtpp TP phi1ebs VINCM VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ helps only at ff_hot, where VINCM is highest
XMfpn FBP phi2s VOUTP VSS sg13_lv_nmos w=8u l=0.13u ng=2 m=1 $ inside the loop, low Ron
XMfpp FBP phi2bs VOUTP VDDA sg13_lv_pmos w=16u l=0.13u ng=2 m=1 $ inside the loop, low Ron
Cw_tp TP VSS 3f $ wire estimate

* N side
XCsn TN BPN cap_cmim w=18.26u l=18.26u $ 0.5 pF
XCfn TN FBN cap_cmim w=18.26u l=18.26u $ 0.5 pF
XMinn VINN phi1s BPN VSS sg13_lv_nmos w=18u l=0.13u ng=6 m=1 $ wide for mid-rail tracking at ss_cold
XMinp VINN phi1bs BPN VDDA sg13_lv_pmos w=36u l=0.13u ng=6 m=1 $ wide for mid-rail tracking at ss_cold
XMifnn VINN phi1s FBN VSS sg13_lv_nmos w=18u l=0.13u ng=6 m=1 $ wide for mid-rail tracking at ss_cold
XMifnp VINN phi1bs FBN VDDA sg13_lv_pmos w=36u l=0.13u ng=6 m=1 $ wide for mid-rail tracking at ss_cold
XMtnn TN phi1es VINCM VSS sg13_lv_nmos w=8u l=0.13u ng=2 m=1 $ 2u left the plates 2.7 mV apart after phi1 at ss_cold
XMtnp TN phi1ebs VINCM VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ helps only at ff_hot, where VINCM is highest
XMfnn FBN phi2s VOUTN VSS sg13_lv_nmos w=8u l=0.13u ng=2 m=1 $ inside the loop, low Ron
XMfnp FBN phi2bs VOUTN VDDA sg13_lv_pmos w=16u l=0.13u ng=2 m=1 $ inside the loop, low Ron
Cw_tn TN VSS 3f $ wire estimate

* amplifier, P-side top plate on the inverting input
Xota TN TP VOUTP VOUTN VCM IBIAS phi1s phi1bs phi2s phi2bs VDDA VSS ota

.ends mdac
