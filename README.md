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

Every figure below is from the schematic (nothing is drawn yet) and names the run that made it.
Rows marked CI come from the sign-off run of this landing (`make check`), whose figures are in
`build/signoff/nenreg/report.json` and `spec/table.md`; the others come from single-corner runs
made while the first cut was built.

| row | limit | figure | run |
|---|---|---|---|
| clean band at tt | 1.0 mV | 0.55 mV over cycles 26 to 42 of a 45-cycle run; the 200-cycle figure comes from CI | `clean` deck cut to 1 us, tt, schematic |
| clean band, every corner | 1.5 mV | first figures from CI | `clean`, schematic |
| dirty VREFP mean error | +-20 mV | 5.2 / 3.3 / 6.2 mV at tt / ss_cold / ff_hot | `dirty`, 10 + 47 cycles, schematic |
| dirty VREFM mean error | +-20 mV | 0.5 / -2.4 / 7.5 mV | same runs |
| start-up to the clean band | 300 cycles | first figures from CI | `startup`, schematic |
| regulator power at tt | 350 uW | 223.5 uW, with the previous VREFM comparator | `clean`, tt, schematic |
| OTA phase margin | 45 deg | 86.3 / 99.5 / 78.0 deg | `stability`, schematic |
| CMFB phase margin | 45 deg | 94.8 / 86.3 / 97.3 deg | `stability`, schematic |
| clean preamplifier noise (stretch) | 100 uV | 414 / 416 uV at tt, VREFP / VREFM | `noise`, .noise estimate, schematic |
| SNDR loss | 1.5 dB | model not built yet | |
| model agreement | 25% | model not built yet | |
| sequencer testbench and reset | 0 | 0 failures, 0 unknown outputs | `seq_bench`, Icarus |

The pending list, `signoff/pending`, holds every row that is not met or not yet measured, and every
part of the specification not built yet.

A cycle of the whole circuit costs about 17 CPU-seconds with eight runs side by side on this
machine, against the 2 CPU-seconds that the plan assumed. The eleven-cell XO chain alone sets
about 280 time points a cycle, and each point evaluates about 900 PSP transistors.

## Blocks

| block | file | function |
|---|---|---|
| clean comparators | `cells/cmp_clean_n.spice`, `cells/cmp_clean_p.spice` | integrating preamplifier, StrongARM and SR latch; NMOS input for VREFP, PMOS for VREFM |
| dirty and VCM comparators | `cells/cmp_latch_n.spice`, `cells/cmp_latch_p.spice` | StrongARM with output inverters, reset while CKD is low |
| charge sources | `cells/qsrc_up.spice`, `qsrc_dn`, `qsrc_bidir`, `qsrc_vcm`, `qsrc_start` | boosted 0.25 pF up packet on dirty VREFP, 1 pF down packet on dirty VREFM, 12 to 15 fC each way on the clean rails, 18 fC on VCM, MOS-capacitor chargers of 10, 2 and 0.5 pF |
| crossover bank | `cells/xover_bank.spice` | dirty and clean reference switches per bottom plate, one gate of break-before-make, half-size dummies, VCM transmission gates |
| phase generator | `cells/phasegen.spice` | kit cells only: non-overlapping phases, PHI2E, XO from eleven `sg13g2_dlygate4sd3_1`, comparator clocks and packet windows, `sg13g2_lgcp_1` on the clean clock |
| MDAC | `cells/mdac.spice`, `cells/ota.spice` | 1.5-bit flip-around, Cs = Cf = 0.5 pF a side, two-stage Miller OTA with switched-capacitor CMFB |
| core | `cells/nenreg_core.spice` | clean loops, 100 pF reservoirs, crossover bank, start-up shorts (schematic only so far) |
| top | `cells/nenreg.spice` | dirty loops, VCM loop, chargers, setpoint capacitors, phases, sequencer, MDAC |
| sequencer | `rtl/nenreg_seq.sv` | PD synchroniser, warm start, chargers, shorts, decimated clean clock enable |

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
| XO after phi2 rises | 4.12 ns | 5.49 ns | 3.55 ns |
| clean window, XO to PHI2E falling | 5.26 ns | 3.52 ns | 6.02 ns |
| dirty comparator clock after XO | 0.41 ns | 0.54 ns | 0.34 ns |
| dirty packet window after XO | 0.78 ns | 1.04 ns | 0.66 ns |
| clean packet window after phi1 rises | 1.92 ns | 2.47 ns | 1.68 ns |
| non-overlap, phi1 falling to phi2 rising | 448 ps | 717 ps | 318 ps |
| non-overlap, phi2 falling to phi1 rising | 336 ps | 562 ps | 236 ps |
| phase generator power | 90 uW | 70 uW | 116 uW |

## Running it

The project needs `signoff`, the sign-off command installed on these machines, with ngspice 45,
Icarus Verilog and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a run whose last line reads
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending
list, `signoff/pending`, which `make check` prints.

| command | what it does |
|---|---|
| `make` | the clean bench at tt, no mismatch samples |
| `make check` | what CI runs: the measurement tests, then `signoff run` on every configuration in `signoff/` |
| `make bench BENCH=dirty CORNER=ss_cold` | one bench at one corner |

Measurements written by the project (`post/`) have their own tests in `tests/`. The pseudo-random
stage codes are `tests/cases/codes_random.spice`, written by `tests/cases/gen_codes.py`.
