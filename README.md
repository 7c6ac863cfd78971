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
 (boosted) (1 pF)    (30/80 fF)       |  VREFP_C       VREFM_C                      |
 + 0.35 pF pull-down on VREFP         |         xover_bank ------------------------+--> Cs bottom plates
 30 pF     20 pF     8 pF             +------------^                                     |
 qsrc_start chargers on VREFP_D, VREFM_D, VCM        mdac (switch buffers on VDDA) + ota --> VOUTP/N
 CLK --> phasegen: phi1, phi2, PHI1E, PHI2E, XO (4 loaded delay cells), CKD, PKD, CKC (lgcp), PKC
 PD, DEC[3:0], dirty decisions --> nenreg_seq (d_cosim): RUN, AMP, ENC, chargers, shorts, pull-down
```

## Results

Every whole-circuit figure below is on the extracted core (`nenreg_core` drawn, extracted and
put back into the whole circuit, its parallel fingers merged), and every block figure on the
schematic. "CI" means the sign-off run of `.ci/run` on a clean clone of commit 9b1c994 with an
empty HOME, on this machine's 8 cores (`build/signoff/nenreg/report.json` and
`spec/table.md` hold its figures): SIGNOFF OPEN for nenreg, on the rows in `signoff/pending`
only, and SIGNOFF PASS for nenreg_core. The commits after it change only `signoff/pending` and
documents. The block benches' figures equal those of the clean-clone run of commit a4a6eeb,
whose whole-circuit runs simulated Magic's netlist without merged fingers.

| row | limit | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|---|
| clean band, 200 cycles | 1.0 mV at tt | 0.740 mV | | | CI |
| clean band, every corner | 1.5 mV | 0.740 mV | 0.768 mV | 0.682 mV | CI |
| clean band, 5 mismatch samples at tt | 1.5 mV | samples 1, 2 and 4 0.632, 0.688 and 0.612 mV; samples 3 and 5 stopped at 0.485 and 1.026 us | | | CI |
| clean mean error (reported) | none | +1.02 mV (samples +1.43 to +2.89 mV) | +1.81 mV | +0.32 mV | CI |
| dirty VREFP mean error, 20 cycles | +-20 mV | +3.64 mV | +2.33 mV | +4.57 mV | CI |
| dirty VREFM mean error, 20 cycles | +-20 mV | -2.64 mV | -1.34 mV | -2.84 mV | CI |
| dirty means, 8 samples, 3 sigma | +-20 mV | -3.8 to +11.4 mV (VREFP), -8.3 to +4.7 mV (VREFM) | | | CI |
| start-up to the clean band, `xtrtol=12` | 300 cycles | 53 cycles | stopped at 1.206 us | 42 cycles | CI |
| dark start, VREFP_C and VREFM_C error after 100 cycles | +-5 mV (own rows) | | | -1.78 / -1.98 mV | CI |
| VCM mean error, idle input with D = 0, 30 cycles | +-10 mV (own row) | +1.41 mV | -1.09 mV | +1.11 mV | CI |
| VCM up / down packets in those 30 cycles | at least 1 each (own rows) | 10 / 20 | 16 / 14 | 8 / 22 | CI |
| regulator power, VDD | 350 uW at tt | 319.3 uW (samples 318.8 to 319.4 uW) | | | CI |
| MDAC switch drive, VDDA (reported) | none | 40.3 uW | | | `make power`, commit c407db0 |
| OTA phase margin, lowest of three plate states | 45 deg | 76.1 deg | 57.4 deg | 74.7 deg | `stability`, commit a04e947 |
| CMFB phase margin, lowest of three plate states | 45 deg | 93.2 deg | 68.0 deg | 96.0 deg | `stability`, commit a04e947 |
| crossover injection into VREFP_C / VREFM_C | 3 fC (own rows) | 0.46 / 0.29 fC | 1.28 / 2.15 fC | 1.03 / 1.25 fC | CI |
| clean packet window after the later clean decision | 0.5 ns (own row) | 1.22 ns | 1.63 ns | 1.03 ns | CI, `phasegen` |
| dirty comparator offset sigma, 16 samples | 3 mV (own rows) | 2.97 mV VREFP, 2.60 mV VREFM | | | CI |
| clean comparators, wrong decisions at +-0.2 mV, every cycle and at N = 16 | 0 (own rows) | 0 | 0 | 0 | CI, `cmp_clean` |
| clean comparators, hysteresis n / p | 0.05 mV (own rows) | -0.014 / 0.002 mV | 0.020 / 0.004 mV | 0.002 / 0.011 mV | CI, `cmp_clean` |
| clean comparator offset sigma, 4 samples | 2 mV (own rows) | 1.17 mV n, 1.09 mV p | | | CI, `cmp_clean` |
| clean preamplifier noise (stretch) | 100 uV | 79 / 55 uV | 68 / 37 uV | 93 / 129 uV | CI, `noise`, .noise estimate, VREFP / VREFM |
| SNDR loss, Nyquist sine at -1 dBFS, model | 1.5 dB | 0.09 dB | 0.26 dB | 0.45 dB | CI, `model` |
| SNDR loss at -0.5 dBFS (reported) | none | 0.18 dB | 0.35 dB | 9.55 dB | CI, `model` |
| model agreement, clean band over 60 phases | 25% | 11.9% (0.486 against 0.552 mV) | missed: 26.7% (0.663 / 0.524 mV) | 13.0% (0.728 / 0.644 mV) | CI, `model_check` |
| clean band, model, 200 cycles | 1.5 mV (own rows) | 0.58 mV (0.76 mV with noise) | 0.55 mV (0.85) | 0.52 mV (0.87) | CI, `model` |
| clean band, model, 5 mismatch samples at tt | 1.5 mV (own row) | samples 2 to 5 0.53 to 0.55 mV (mean errors -1.44 to +1.28 mV); sample 1 stopped in its comparator block simulation at 0.306 us | | | CI, `model` |
| start-up at `reltol=1e-4` | 300 cycles | 54 cycles | 51 cycles | 42 cycles | `make corners`, commit 41179cf |
| clean band at `reltol=1e-4` | 1.5 mV | | 0.61 mV (mean +2.31 mV, 242.1 uW) | 0.67 mV (mean +0.44 mV, 438.1 uW) | `make corners`, commit 41179cf |
| sequencer testbench, reset test | 0 | 0 failures, 0 unknown outputs | | | CI, Icarus |
| drawn core: DRC, LVS, each clean reservoir | 0, match, 88 to 115 pF | 0, match, 101.9 pF | 111.8 pF | 91.9 pF | CI, `signoff/nenreg_core.toml`, extracted |

The clean comparators with their integrating preamplifiers now decide both clean loops, in the
schematic and in the drawn core, and every whole-circuit bench simulates the extracted core.
Before the VCM down capacitor changed, the clean loops held 0.75 mV at tt and 0.82 mV at ff_hot
over 200 amplify phases (CI of commit a4cfc11). Now the clean bench, at `xtrtol=14`, holds
0.74 mV at tt, 0.77 mV at ss_cold and 0.68 mV at ff_hot. At tt and ff_hot the loops start from
ground in 53 and 42 cycles; the start-up run at ss_cold stops. The regulator draws about
319.3 uW from VDD at tt (317.0 uW in CI of commit a4cfc11), now that the MDAC buffers its own
switch phases on VDDA. `make power` splits the VDD share by block (phase
generator 103.6 uW, core 96.1 uW, dirty and VCM comparators 88.3 uW, their sources 15.0 uW, over
16 cycles of a warm start) and gives the MDAC's switch drive on VDDA, 40.3 uW
(doc/design_notes.rst). The mean clean error of a mismatch sample follows its comparators'
offsets (+1.43 to +2.89 mV in samples 1, 2 and 4, the ones that ran to the end) and does not
gate.

The `stability` bench holds the MDAC in its amplify configuration with the next stage as load
and opens each of the OTA's loops in series with its closed switches, between the OTA outputs
and the feedback switches and between bank A's sense switches and the CMFB node (`make
loop-break`). Middlebrook's voltage and current injections there give the loop gain with the
plates on VCM (code 0) and on the references (code +1), through the dirty switches before XO
and through the clean switches after it. The rows take the lowest margin of the three. The OTA
has its least with the plates on the dirty switches (57.4 deg at ss_cold against 64.0 deg on the
clean switches and 70.6 deg on VCM), because the plates' switch resistance adds phase lead. The
CMFB has its least with the plates on VCM. These figures are the schematic's, from `signoff sim
signoff/nenreg.toml stability --corner tt,ss_cold,ff_hot` on commit a04e947.

With an idle input (D = 0 every cycle) both bottom plates stay on VCM through the amplify
phase, and the MDAC pushes up to 29 fC a cycle into VCM. The VCM source's 80 fF down packet
(47 to 55 fC) outweighs that at every corner, so the `idle` bench holds VCM within 1.5 mV of its
setpoint at every corner with packets fired both ways (doc/design_notes.rst).

The clean runs in samples 3 and 5, the start-up run at ss_cold and the model's comparator block
simulation in sample 1 stop with a time step too small, so those rows have no figure there. The stops fall at switching instants, where a regenerating loop can make one Newton attempt diverge. The kit's
OSDI models do no voltage limiting, so the iterate turns into NaN, and ngspice retries every
smaller step from that NaN instead of from the last accepted point; the stops at ss_cold and
ff_hot were traced to that, with no node of the VCM down path out of range (doc/design_notes.rst).
Any change of the netlist moves them: on Magic's netlist without merged fingers the clean run
at ff_hot and in samples 2 and 4, the start-up runs at tt and ff_hot and the dirty and idle runs
at ss_cold stopped, and clean samples 3 and 5 and the start-up run at ss_cold finished.

The Python model (`model/`, doc/model.rst) stands in for the clean mismatch row. It steps the five loops
cycle by cycle with parameters from block simulations that its own command bench runs at the
same corner and mismatch sample: packets of each source, the MDAC's draw from each rail before
and after XO against code and input, the comparators' trip points and hysteresis (the clean ones
on the extracted core), their `.noise` estimate, and the reservoirs read from the extracted
netlist. Its rows `model_band` and `model_band_mismatch` hold the 200-cycle band to 1.5 mV at
every corner and over the four samples whose block simulations finish. `model_check` compares
the noiseless model with a short whole-circuit record of its own at each corner, started from
that record's rails after 25 phases: 11.9% at tt and 13.0% at ff_hot, and 26.7% at ss_cold,
over the row's 25% and listed as missed in `signoff/pending`. The model's clean comparators
decide at the trip points of a servo on a held rail, while in the loop they trip 0.06 to
0.16 mV away (`model_check` records and a closed-loop run of the extracted core's clean
loops, `signoff sim` on commit 79cdd77), so a record's rails can start the model outside its
own limit cycle (doc/design_notes.rst). Over the clean bench's 200 cycles
the model reads 0.58 mV at tt with a mean error of +0.89 mV, where the transistor run reads
0.74 mV and +1.02 mV. Near full scale the MDAC pushes charge into VREFP_D, which has no down
source, so at ff_hot a Nyquist sine at -0.5 dBFS loses 9.6 dB of SNDR in the model, against 0.45 dB at -1 dBFS, where
the row is judged (doc/design_notes.rst, `signoff/pending`). The model's figures are CI's, and
equal those that the model bench and `model_check` gave before it, one corner at a time by
`signoff sim`.

`make corners` runs the start-up bench at every corner and the clean bench at ss_cold and
ff_hot with `reltol=1e-4` (`benches/corners.toml`), about 40 CPU-seconds a cycle, five runs side
by side. On commit 41179cf every run finished. The start-up bench took 54, 51 and 42 cycles at
tt, ss_cold and ff_hot, against 55, 45 and 43 at the CI setting, and the clean bench held
0.61 mV at ss_cold and 0.67 mV at ff_hot over its 200 phases, against 0.77 and 0.88 mV at the
clean bench's `xtrtol=12` and `reltol=1e-3` on the netlist of commit 431fc4b. The start-up runs took about
75 minutes and the clean runs 155 and 165 minutes, with other work on the machine.

`make sine` (the clean bench on a full-scale sine at 127/256 of the clock) on commit 941d501,
with the schematic core, stopped with a time step too small at 3.26 us, 158 of its amplify
phases, so it has no figure. The clean bench at tt on the same commit stopped at 0.84 us.

The pending list, `signoff/pending`, holds every row that is not met or not yet measured, and
every part of the specification not built yet.

CI simulates about 3,300 whole-circuit cycles: the clean bench at three corners and five
samples (258 cycles each), the dirty bench at three corners and eight samples (34), the start-up
bench at three corners (111, at `xtrtol=12`), the dark start at ff_hot (101), the idle bench at
three corners (48) and the model check's own records at three corners (92, at `xtrtol=7`), less
what the stopped runs skip. Each model bench also runs about 600 CPU-seconds of block simulations
(at tt in the clean-clone run of commit a4a6eeb: packets 90, draw 281, comparators 233 and noise
9, up to three side by side, one ngspice thread each), 17 times in CI: three corners and five
samples for `model`, three corners for `model_check`, and three for each of the two planted
faults on `sndr_loss`, of which `packet_unit` stops after its packet simulation. The benches
simulate the extracted core with its parallel fingers merged, 396 instances for Magic's 554.
Eight profile runs side by side on this machine took 301.6 CPU-seconds for their 22 cycles on
Magic's netlist and 263.7 on the merged one (means of three; the netlists of commit adcb4c9),
13.7 and 12.0 CPU-seconds a cycle, against the 8 that the plan asks. CI of commit 9b1c994 took
106 minutes (6,352 s) on this machine's 8 cores: 5,858 s for the rows, with its clean runs
that ended taking 58 to 62 minutes, and 460 s for the four planted faults. CI of commit
75390b8, with the same figures, took 96 minutes (5,754 s), and the landing of commit 79cdd77
reported 6,944 s. In an earlier
session, on an 8-core machine of the same kind, `make profile` gave 16.6 CPU-seconds a cycle
(commit 3295067), and the clean-clone run of commit a4a6eeb, before the fingers were merged and
the clean and dirty windows cut, took 143 minutes (8,574 s) (doc/design_notes.rst, "CI ran past
two hours"). A 2-core machine cannot run this CI in two hours.

## Blocks

| block | file | function |
|---|---|---|
| clean comparators | `cells/cmp_clean_n.spice`, `cells/cmp_clean_p.spice` | integrating preamplifier and StrongARM, every node reset each cycle, SR output latch cleared by RST; NMOS input for VREFP, PMOS for VREFM |
| dirty and VCM comparators | `cells/cmp_latch_n.spice`, `cells/cmp_latch_p.spice` | StrongARM with a current-limited tail and charge dummies, 3 mV offset sigma |
| charge sources | `cells/qsrc_up.spice`, `qsrc_dn`, `qsrc_bidir`, `qsrc_vcm`, `qsrc_start` | boosted 0.25 pF up packet on dirty VREFP, 1 pF down packet on dirty VREFM and a 0.35 pF start-up pull-down on VREFP, clean packets of 4.5/12.5 fF (VREFP) and 2.5/54 fF (VREFM), 30 fF up and 80 fF down on VCM, MOS-capacitor chargers of 10, 2 and 0.5 pF |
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
| PD | input | CMOS | power-down, active high. Hold it high while the supplies come up, since the sequencer has no other reset. |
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
| `make check` | what CI runs: installs the Python packages, the measurement tests, prints the pending list, the machine's cores and the time sign-off starts, then `signoff run` on every configuration in `signoff/` |
| `make bench BENCH=dirty CORNER=ss_cold` | one bench at one corner |
| `make core` | the core's GDS and its LVS reference, into `build/` |
| `make loop-break` | the MDAC and OTA with the stability bench's loop breaks, into `build/stability/`, which `make bench`, `make crossed` and `make check` write first |
| `make profile` | 22 cycles of the whole circuit at tt, eight runs side by side, with the cost a cycle |
| `make power` | regulator power by block at tt, and the MDAC's switch drive on VDDA |
| `make sine` | the clean bench on a full-scale sine at 127/256 of the clock, outside CI |
| `make crossed BENCH=qsrc` | one block bench at the four crossed corners of `benches/crossed.toml`, outside CI |
| `make corners` | the clean bench at ss_cold and ff_hot and the start-up bench at every corner at `reltol=1e-4`, outside CI (hours) |
| `make model-plots` | the model bench at the three corners, and the band against decimation and the spectrum in `doc/` |

Both `make` and `make check` install the Python packages they use (NumPy and pytest).
Measurements written by the project (`post/`) have their own tests in `tests/`. The stage codes
are `tests/cases/codes_*.spice`, written by `tests/cases/gen_codes.py`.
