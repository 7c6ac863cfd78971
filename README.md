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
 VSETP_D   VSETM_D   VSETCM         VSETP_C        VSETM_C
    |         |         |              |              |           nenreg_core (drawn)
 cmp_latch_n cmp_latch_p cmp_latch_n  +-cmp_clean_n--+-cmp_clean_p------------------+
    |         |         |             | qsrc_bidir     qsrc_bidir                   |
 qsrc_up   qsrc_dn   qsrc_vcm         | 100 pF         100 pF       start-up shorts |
 (boosted) (1 pF)    (30 fF)          |  VREFP_C       VREFM_C                      |
 + 0.35 pF pull-down on VREFP         |         xover_bank ------------------------+--> Cs bottom plates
 30 pF     20 pF     8 pF             +------------^                                     |
 qsrc_start chargers on VREFP_D, VREFM_D, VCM        mdac (switch buffers on VDDA) + ota --> VOUTP/N
 CLK --> phasegen: phi1, phi2, PHI1E, PHI2E, XO (4 loaded delay cells), CKD, PKD, CKC (lgcp), PKC
 PD, DEC[3:0], dirty decisions --> nenreg_seq (d_cosim): RUN, AMP, ENC, chargers, shorts, pull-down
```

## Results

Every figure below is from the schematic unless it says otherwise. "CI" means the sign-off run
of `.ci/run` on a clean clone of commit 7d6b1c8 with an empty HOME (`build/signoff/nenreg/report.json`
and `spec/table.md` hold its figures); the commits after it change only documents. The clean
comparators are not in the whole circuit.

| row | limit | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|---|
| clean band, 200 cycles | 1.0 mV at tt | 0.46 mV; 0.74 mV on the extracted core | | | CI; `make extracted` on commit e7b7f8f |
| clean band, every corner | 1.5 mV | 0.46 mV | stopped at 2.94 us, time step too small | stopped at 2.26 us, time step too small | CI |
| clean band, 5 mismatch samples at tt | 1.5 mV | samples 1 to 4 stopped at 1.52, 2.86, 1.68 and 3.28 us; sample 5 7.2 mV over 182 cycles | | | CI |
| clean mean error (reported) | none | +0.14 mV | | | CI |
| dirty VREFP mean error | +-20 mV | +3.6 mV | +2.8 mV | +4.7 mV | CI |
| dirty VREFM mean error | +-20 mV | -1.7 mV | -1.5 mV | -1.4 mV | CI |
| dirty VREFP mean, 8 samples, 3 sigma | +-20 mV | -8.6 to +17.6 mV | | | CI |
| dirty VREFM mean, 8 samples, 3 sigma | +-20 mV | -6.7 to +1.2 mV | | | CI |
| start-up to the clean band | 300 cycles | stopped at 0.68 us, time step too small | stopped at 2.18 us | stopped at 1.84 us | CI |
| dark start, VREFP_C and VREFM_C error after 150 cycles | +-5 mV (own rows) | | | -0.18 / -0.03 mV | CI |
| regulator power | 350 uW at tt | 325.6 uW | | | CI |
| OTA phase margin | 45 deg | 86.0 deg | 99.2 deg | 77.8 deg | CI |
| CMFB phase margin | 45 deg | 94.9 deg | 86.4 deg | 97.4 deg | CI |
| crossover injection into VREFP_C / VREFM_C | 3 fC (own rows) | 1.19 / 1.46 fC | 0.36 / 1.33 fC | 0.29 / 0.87 fC | CI |
| dirty comparator offset sigma, 16 samples | 3 mV (own rows) | 2.97 mV VREFP, 2.60 mV VREFM | | | CI |
| clean comparators, wrong decisions at +-0.2 mV, every cycle and at N = 16 | 0 (own rows) | 0 | 0 | 0 | CI, `cmp_clean` |
| clean comparators, hysteresis n / p | 0.05 mV (own rows) | -0.014 / 0.002 mV | 0.020 / 0.004 mV | 0.002 / 0.011 mV | CI, `cmp_clean` |
| clean comparator offset sigma, 4 samples | 2 mV (own rows) | 1.17 mV n, 1.09 mV p (an earlier draw of the same cmp_clean_p gave 1.98 mV over 8 seeds in a trip-search deck that is not in the project) | | | CI, `cmp_clean` |
| clean preamplifier noise (stretch) | 100 uV | 80 / 55 uV | 68 / 37 uV | 93 / 129 uV | CI, `noise`, .noise estimate, VREFP / VREFM |
| SNDR loss, model | 1.5 dB | model not built yet | | | |
| model agreement | 25% | model not built yet | | | |
| sequencer testbench, reset test | 0 | 0 failures, 0 unknown outputs | | | CI, Icarus |
| drawn core: DRC, LVS, each clean reservoir | 0, match, 88 to 115 pF | 0, match, 101.9 pF | 111.9 pF | 91.9 pF | CI, `signoff/nenreg_core.toml`, extracted |

The clean loops hold 0.46 mV at tt once the shorted start has passed. During the first 20
cycles the pair moves by up to 3.5 mV, because the clean rails follow the dirty rails' packets
until the shorts open. The whole-circuit runs at the other corners and in four of the five
mismatch samples stopped with a time step too small, so those rows have no figure yet; sample
5 shows what the StrongARM stand-ins' offset does, a mean 4.4 mV off and a clean rail still
walking to its trip point. The stops fall at switching instants, where a regenerating loop can
make one Newton attempt diverge. The kit's OSDI models do no voltage limiting, so the iterate
turns into NaN, and ngspice retries every smaller step from that NaN instead of from the last
accepted point. A pass-through of the OSDI libraries that restarts from the accepted point, outside the
project, took the start-up run at tt to the end of its record, so those rows are pending as the
tool's (doc/design_notes.rst).
The clean comparators with their integrating preamplifier now meet every row of their bench at
every corner, `cmp_clean_n`'s hysteresis included since its output latches take buffered set
inputs. `cmp_clean_p` has little offset margin over 8 seeds and `cmp_clean_n` decides only
0.1 ns ahead of the clean packet window at ss_cold, so they are not in the core yet. The whole-circuit rows run on the schematic core. The drawn core passes DRC and LVS
in its own configuration (SIGNOFF PASS in CI), and `make extracted` runs the clean bench on it.
On commit e7b7f8f that run gave a band of 0.74 mV, a mean error of -0.37 mV and 359.9 uW at tt,
against 0.46 mV, +0.14 mV and 325.6 uW on the schematic core. The band is met on the extracted
core since the VREFM decision cell's clock wiring was balanced (it gave 1.51 mV and -2.28 mV on
commit 1aeec37); the drawn wiring's 34 uW are open (doc/design_notes.rst).

The pending list, `signoff/pending`, holds every row that is not met or not yet measured, and
every part of the specification not built yet.

A cycle of the whole circuit costs 10.9 CPU-seconds at tt with eight runs side by side
(`make profile` on commit 18da2f4, with nothing else on the machine), against 17.6 in the first
cut and the 8 that the plan asks. The same profile on commit b6b8d45 gave 15.7 CPU-seconds for
the same whole circuit, and what else ran on the machine then was not recorded. CI took 88 minutes
(5,295 s) on 8 cores for commit 72ee8b3, 82 minutes (4,938 s) at the landing of commit b6b8d45,
101 minutes for commit 1aeec37 with other simulations sharing the machine, and 80 minutes
(4,780 s) for commit 7d6b1c8. None of these would fit in two hours on a 2-core machine, and they
are this short only because most long runs stop early. With every record run to its end, CI
would take longer by the cycles that the stopped runs now skip. A cycle takes 149 accepted and
39 rejected time points and 5.5 Newton iterations a point.

## Blocks

| block | file | function |
|---|---|---|
| clean comparators | `cells/cmp_clean_n.spice`, `cells/cmp_clean_p.spice` | integrating preamplifier and StrongARM, every node reset each cycle, SR output latch cleared by RST; NMOS input for VREFP, PMOS for VREFM |
| dirty and VCM comparators | `cells/cmp_latch_n.spice`, `cells/cmp_latch_p.spice` | StrongARM with a current-limited tail and charge dummies, 3 mV offset sigma |
| charge sources | `cells/qsrc_up.spice`, `qsrc_dn`, `qsrc_bidir`, `qsrc_vcm`, `qsrc_start` | boosted 0.25 pF up packet on dirty VREFP, 1 pF down packet on dirty VREFM and a 0.35 pF start-up pull-down on VREFP, clean packets of 4.5/12.5 fF (VREFP) and 2.5/54 fF (VREFM), 30 fF each way on VCM, MOS-capacitor chargers of 10, 2 and 0.5 pF |
| crossover bank | `cells/xover_bank.spice` | dirty and clean reference switches per bottom plate, break-before-make beside the switches, dummies for the dirty and the clean switches, VCM transmission gates |
| phase generator | `cells/phasegen.spice` | kit cells only: non-overlapping phases with a delay cell in each cross-coupling, PHI2E, XO from four `sg13g2_dlygate4sd3_1` loaded with MOS gates, comparator clocks and packet windows, `sg13g2_lgcp_1` on the clean clock |
| MDAC | `cells/mdac.spice`, `cells/ota.spice` | 1.5-bit flip-around, Cs = Cf = 0.5 pF a side, its six switch phases buffered by kit cells on VDDA, two-stage Miller OTA with switched-capacitor CMFB |
| core | `cells/nenreg_core.spice`, `layout/nenreg_core.py` | clean comparators and sources, 100 pF reservoirs (16 cap_cmim units each), crossover bank, start-up shorts; drawn, DRC clean and LVS matched, extracted in every whole-circuit bench |
| top | `cells/nenreg.spice` | dirty loops, VCM loop, chargers, setpoint capacitors, phases, sequencer, MDAC |
| sequencer | `rtl/nenreg_seq.sv` | PD synchroniser, chargers after eight belows, shorts and the VREFP pull-down, decimated clean clock enable |

![nenreg_core as drawn](doc/nenreg_core.png)

## Ports

| port | direction | level | function |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | regulator, comparators, sources, crossover bank, phases |
| VDDA | supply | as VDD | OTA, MDAC switches and their drivers |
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
(`make bench BENCH=phasegen CORNER=...` on commit c407db0). Its phases drive the MDAC's
switch buffers and the crossover bank's gates, and its CKC clocks both clean comparators with
0.2 mV inputs through the real impedances.

| event | tt | ss_cold | ff_hot |
|---|---|---|---|
| XO after phi2 rises | 4.08 ns | 5.91 ns | 3.10 ns |
| clean window, XO to PHI2E falling | 5.22 ns | 3.01 ns | 6.40 ns |
| dirty comparator clock after XO | 0.41 ns | 0.54 ns | 0.35 ns |
| dirty packet window after XO | 0.78 ns | 1.02 ns | 0.66 ns |
| clean comparator clock after phi1 rises | 0.17 ns | 0.26 ns | 0.12 ns |
| later clean decision after phi1 rises (`cmp_clean_p`) | 2.04 ns | 3.01 ns | 1.64 ns |
| clean packet window after phi1 rises | 3.26 ns | 4.64 ns | 2.66 ns |
| clean packet window length | 6.27 ns | 4.62 ns | 6.99 ns |
| non-overlap at the phase generator, phi1 falling to phi2 rising | 645 ps | 1006 ps | 468 ps |
| non-overlap at the phase generator, phi2 falling to phi1 rising | 427 ps | 673 ps | 312 ps |
| phase generator power | 105 uW | 79 uW | 138 uW |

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
| `make power` | regulator power by block at tt, and the MDAC's switch drive on VDDA |
| `make sine` | the clean bench on a full-scale sine at 127/256 of the clock, outside CI |
| `make crossed BENCH=qsrc` | one block bench at the four crossed corners of `benches/crossed.toml`, outside CI |

Both `make` and `make check` install the Python packages they use (NumPy and pytest).
Measurements written by the project (`post/`) have their own tests in `tests/`. The stage codes
are `tests/cases/codes_*.spice`, written by `tests/cases/gen_codes.py`.
