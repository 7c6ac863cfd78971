* Warm-start preset for the whole-circuit testbenches. While PD is still asserted, each rail is
* held at its setpoint through a bench switch, which opens 5 ns before PD falls. Node names
* inside the core are not used, so the same lines serve the schematic and the extracted core.
VPRE pre 0 pwl(0 1 20n 1 20.1n 0)
VPREP prep 0 0.95
VPREM prem 0 0.25
VPRECM precm 0 0.6
SPCP vrefp_c prep pre 0 preset
SPDP vrefp_d prep pre 0 preset
SPCM vrefm_c prem pre 0 preset
SPDM vrefm_d prem pre 0 preset
SPCC vcm precm pre 0 preset
.model preset sw vt=0.5 vh=0.1 ron=10 roff=1e15
