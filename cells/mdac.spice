* placeholder
.subckt mdac VINP VINN BPP BPN VOUTP VOUTN VCM IBIAS PHI1 PHI1B PHI1E PHI1EB PHI2 PHI2B VDDA VSS
Xota VINP VINN VOUTP VOUTN VCM IBIAS PHI1 PHI1B PHI2 PHI2B VDDA VSS ota
.ends mdac
