* ota
.subckt ota INP INN OUTP OUTN VCM IBIAS PHI1 PHI1B PHI2 PHI2B VDDA VSS
XM1 IBIAS IBIAS VSS VSS sg13_lv_nmos w=1u l=1u
.ends ota
