# nenreg

nenreg holds the three references of the first stage of a 50 MS/s, 10-bit pipelined ADC in IHP
SG13G2: VREFP at 0.95 V, VREFM at 0.25 V and VCM at 0.6 V, from a 1.08 to 1.32 V supply over
-20 to 85 C. It is a fully dynamic regulator. Every rail is a cap_cmim reservoir held by a
discrete-time loop in which a StrongARM comparator checks the reservoir once a cycle and a
switched-capacitor source moves one charge packet into or out of it. Nothing but the MDAC's OTA
draws static current.

VREFP and VREFM each have a dirty and a clean replica. The dirty replica feeds the sampling
capacitors while the OTA slews and carries almost all of the reference charge. A fixed
standard-cell delay (XO) into the amplify phase, the crossover bank moves the capacitors to the
clean replica, which then only supplies the last femtocoulombs of settling, so it stays still
through the settling window. The technique follows B. Hershberg et al., "A 1MS/s to 1GS/s
Ringamp-Based Pipelined ADC with Fully Dynamic Reference Regulation and Stochastic Scope-on-Chip
Background Monitoring in 16nm", section "Fully Dynamic Discrete Time Regulator".

```
 VSETP_D   VSETM_D   VSETCM         VSETP_C       VSETM_C
    |         |         |              |             |            nenreg_core
 cmp_latch_n cmp_latch_p cmp_latch_n  +-cmp_clean_n-+-cmp_clean_p----------------+
    |         |         |             | qsrc_bidir    qsrc_bidir                 |
 qsrc_up   qsrc_dn   qsrc_vcm         | 100 pF        100 pF      start-up shorts|
 (boosted) (1 pF)    (30 fF)          |  VREFP_C      VREFM_C                    |
 30 pF     20 pF     8 pF             |         xover_bank ----------------------+--> Cs bottom plates
    |         |         |             +------------^                                   |
 qsrc_start chargers on VREFP_D, VREFM_D, VCM                          mdac + ota --> VOUTP/N
 CLK --> phasegen: phi1, phi2, PHI1E, PHI2E, XO (dlygate4sd3 chain), CKD, PKD, CKC (lgcp), PKC
 PD, DEC[3:0], dirty decisions --> nenreg_seq (d_cosim): RUN, AMP, ENC, chargers, shorts
```

## Results

Every figure below is from the schematic, since nothing is drawn yet. CI means the sign-off run
of `make check` on this landing (`build/signoff/nenreg/report.json` and `spec/table.md` hold
its figures). Other figures come from single-corner runs named in the table.

| row | limit | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|---|
| clean band, 200 cycles | 1.0 mV at tt | 0.77 mV, met | | | CI |
| clean band, every corner | 1.5 mV | 0.77 mV | run stopped at cycle 76, time step too small | 15.2 mV | CI |
| clean band, 5 mismatch samples at tt | 1.5 mV | 1.06, 27.3, 19.4, stopped, 18.4 mV | | | CI |
| clean mean error (reported) | none | +3.6 mV | | +9.6 mV | CI |
| dirty VREFP mean error | +-20 mV | +5.4 mV | +3.4 mV | +5.7 mV | CI |
| dirty VREFM mean error | +-20 mV | +4.3 mV | -0.5 mV | +11.1 mV | CI |
| dirty VREFP mean, 8 samples, 3 sigma | +-20 mV | -30.7 to +39.3 mV | | | CI |
| dirty VREFM mean, 8 samples, 3 sigma | +-20 mV | +1.7 to +8.2 mV | | | CI |
| start-up to the clean band | 300 cycles | 58 cycles | 67 cycles | not settled in 90 cycles | CI |
| regulator power | 350 uW at tt | 218.9 uW | | 298.8 uW | CI |
| OTA phase margin | 45 deg | 86.3 deg | 99.5 deg | 78.0 deg | CI |
| CMFB phase margin | 45 deg | 94.8 deg | 86.3 deg | 97.3 deg | CI |
| clean preamplifier noise (stretch) | 100 uV | 414 / 416 uV | | | `noise`, .noise estimate, VREFP / VREFM |
| SNDR loss, model | 1.5 dB | model not built yet | | | |
| model agreement | 25% | model not built yet | | | |
| sequencer testbench, reset test | 0 | 0 failures, 0 unknown outputs | | | CI, Icarus |
| phi1 to phi2 non-overlap | | 406 ps | | 291 ps | CI, `clean` |

The clean VREFP loop is the weak point of this first cut. At ff_hot and in most mismatch
samples VREFP_C drifts by 10 to 25 mV, because the 12 to 15 fC clean packets cannot return the
charge that Cs carries across the crossover when the dirty rail sits several millivolts from the
clean one. The clean VREFM loop, whose comparator is the PMOS StrongARM with a hold latch in
this cut, settles to within about 0.2 mV of 250 mV at tt and ff_hot, but a warm start still
begins 10 to 17 mV off, because the first dirty decisions can fire a charger.

The pending list, `signoff/pending`, holds every row that is not met or not yet measured, and every
part of the specification not built yet.

A cycle of the whole circuit costs about 17 CPU-seconds with eight runs side by side on this
machine, against the 2 CPU-seconds that the plan assumed: the clean bench at tt (235 cycles) took
62 minutes in CI. The eleven-cell XO chain alone sets about 280 time points a cycle, and each
point evaluates about 900 PSP transistors. CI on this machine took 91 minutes (5,432 s) on 8 cores, which would not fit in two hours on a 2-core machine. The crossover fault,
which reruns the whole clean bench, is planted only at a release and by `make fault-crossover`,
and it has not been run to the end yet.

## Blocks

| block | file | function |
|---|---|---|
| clean comparators | `cells/cmp_clean_n.spice`, `cells/cmp_clean_p.spice` | integrating preamplifier and StrongARM, every node reset each cycle, SR output latch; NMOS input for VREFP, PMOS for VREFM. Not in the core yet, see below |
| dirty, VCM and stand-in clean comparators | `cells/cmp_latch_n.spice`, `cells/cmp_latch_p.spice`, `cells/cmp_hold.spice` | StrongARM with a current-limited tail and charge dummies, 3 mV offset sigma; `cmp_hold` keeps a clean decision through idle cycles |
| charge sources | `cells/qsrc_up.spice`, `qsrc_dn`, `qsrc_bidir`, `qsrc_vcm`, `qsrc_start` | boosted 0.25 pF up packet on dirty VREFP, 1 pF down packet on dirty VREFM and a 0.35 pF start-up pull-down on VREFP, clean packets of 4.5/12.5 fF (VREFP) and 2.5/54 fF (VREFM), 30 fF each way on VCM, MOS-capacitor chargers of 10, 2 and 0.5 pF |
| crossover bank | `cells/xover_bank.spice` | dirty and clean reference switches per bottom plate, break-before-make beside the switches, dummies for the dirty and the clean switches, VCM transmission gates |
| phase generator | `cells/phasegen.spice` | kit cells only: non-overlapping phases, PHI2E, XO from four `sg13g2_dlygate4sd3_1` loaded with MOS gates, comparator clocks and packet windows, `sg13g2_lgcp_1` on the clean clock |
| MDAC | `cells/mdac.spice`, `cells/ota.spice` | 1.5-bit flip-around, Cs = Cf = 0.5 pF a side, two-stage Miller OTA with switched-capacitor CMFB |
| core | `cells/nenreg_core.spice`, `layout/nenreg_core.py` | clean loops, 100 pF reservoirs (16 cap_cmim units each), crossover bank, start-up shorts; drawn, DRC clean and LVS matched |
| top | `cells/nenreg.spice` | dirty loops, VCM loop, chargers, setpoint capacitors, phases, sequencer, MDAC |
| sequencer | `rtl/nenreg_seq.sv` | PD synchroniser, chargers after eight belows, shorts and the VREFP pull-down, decimated clean clock enable |

![nenreg_core as drawn](doc/nenreg_core.png)

## Ports

| port | direction | level | function |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | regulator, comparators, sources, crossover bank, phases |
| VDDA | supply | as VDD | OTA and MDAC switches |
| VSS | ground | 0 V | |
| CLK | input | CMOS | 50 MHz, sampling while high |
| PD | input | CMOS | power-down, active high |
| DEC3..DEC0 | input | CMOS | clean clock decimation, N minus 1 |
| VSETP_C, VSETP_D | input | 0.95 V | VREFP setpoints, 2 pF MOS each on chip |
| VSETM_C, VSETM_D | input | 0.25 V | VREFM setpoints, likewise |
| VSETCM | input | 0.6 V | VCM setpoint |
| IBIAS | input | 20 uA | OTA bias, into a diode-connected NMOS |
| VINP, VINN | input | 0.6 +- 0.35 V | MDAC input |
| DP, DM | input | CMOS | stage code, valid before phi2 |
| VOUTP, VOUTN | output | 0.6 +- 0.35 V | residue |
| PHI2E | output | CMOS | early end of amplify, for the next stage's sampling switch |
| VREFP_C, VREFM_C, VREFP_D, VREFM_D, VCM | output | | reference rails |

## Timing

The period is 20 ns. Each figure below comes from the `phasegen` block bench on the schematic
(`make bench BENCH=phasegen CORNER=...`), with 60 fF loads on the phases.

| event | tt | ss_cold | ff_hot |
|---|---|---|---|
| XO after phi2 rises | 4.04 ns | 5.77 ns | 3.08 ns |
| clean window, XO to PHI2E falling | 5.34 ns | 3.24 ns | 6.49 ns |
| dirty comparator clock after XO | 0.43 ns | 0.56 ns | 0.36 ns |
| dirty packet window after XO | 0.80 ns | 1.06 ns | 0.67 ns |
| clean packet window after phi1 rises | 2.34 ns | 3.29 ns | 1.94 ns |
| non-overlap, phi1 falling to phi2 rising | 448 ps | 717 ps | 318 ps |
| non-overlap, phi2 falling to phi1 rising | 336 ps | 562 ps | 236 ps |
| phase generator power | 115 uW | 87 uW | 152 uW |

## Running it

The project needs `signoff`, the sign-off command installed on these machines, with ngspice 45,
Icarus Verilog and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a run whose last line reads
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending
list, `signoff/pending`, which `make check` prints.

| command | what it does |
|---|---|
| `make` | the clean bench at tt, no mismatch samples |
| `make check` | what CI runs: installs the Python packages, the measurement tests, then `signoff run` on every configuration in `signoff/` |
| `make bench BENCH=dirty CORNER=ss_cold` | one bench at one corner |
| `make core` | the core's GDS and its LVS reference, into `build/` |
| `make profile` | 22 cycles of the whole circuit at tt, eight runs side by side, with the cost a cycle |
| `make sine` | the clean bench on a full-scale sine at 127/256 of the clock, outside CI |
| `make crossed BENCH=qsrc` | one block bench at the four crossed corners of `benches/crossed.toml`, outside CI |

Both `make` and `make check` install the Python packages they use (NumPy and pytest).
Measurements written by the project (`post/`) have their own tests in `tests/`. The stage codes
are `tests/cases/codes_*.spice`, written by `tests/cases/gen_codes.py`.
