Design review
=============

The plan was reviewed twice before circuit work, by reading it against the specification and
working concrete cases by hand. The first review (R1 to R11) changed the plan before any
transistor was drawn. The second (S1 to S3) came with the first circuits and is checked against
them. A third (B1 to B5, V1 to V7) came from the first cut's own runs, and a fourth (C1 to C6)
from the decks of three later landings. L1 came from a whole-circuit run with an idle input, L2
from a reading of the stability bench, L3 from a reading of the sequencer's logic, L4 from
a reading of the pending list, and L5 from a trace of the model check at ss_cold.
Each finding keeps the test or run that covers it. Where nothing covers it yet, the table says
so, and the item stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - A bang-bang loop with no dead band spans its up step plus its down step, so a band budget
       of one step per rail was about 60% low and the 0.5 mV stretch looked reachable when it
       was not.
     - serious
     - Band budgeted as both spans plus the draw spread. Clean packets sized to about 12 fC
       each way (see S1).
     - ``clean`` bench, rows ``clean_band_typ``, ``clean_band``, ``clean_band_mismatch``
   * - R2
     - 300 pF of clean reservoir in the core is about 200,000 um2 of MIM, over the 174,800 um2
       of rule MIM.gR, so the core's DRC would fail.
     - serious
     - Clean reservoirs of 100 pF each, a boosted dirty VREFP source on 30 pF, chargers and
       setpoint capacitors in MOS.
     - DRC of ``nenreg_core`` in ``signoff/nenreg_core.toml``
   * - R3
     - The CI time did not close: about 6,100 whole-circuit cycles at 4.8 CPU-seconds a cycle.
     - serious
     - Warm-start benches and shorter records. The measured cost is about 17 CPU-seconds a
       cycle with eight runs side by side, not 2, because the eleven-cell XO chain alone sets
       about 280 time points a cycle and every point evaluates about 900 PSP transistors. The
       records were cut again (30 settling cycles for ``clean``, 6 plus 30 for ``dirty``), and
       the cost was cut again after the first cut (see B4).
     - CPU time of the ``clean`` bench and CI wall time, in the README
   * - R4
     - Removing the break-before-make gate makes the rails touch for about 0.1 ns and moves at
       most 0.11 mV, so that fault could not fail the band.
     - serious
     - The planted crossover fault takes XO from the first delay cell, so the clean rail carries
       the slewing charge.
     - ``[[fault]]`` ``tests/faults/early_crossover.patch``, now on ``crossover_injection_p``
       (see B5)
   * - R5
     - A tenfold slip on the VREFM packet moves the SNDR by only about 0.8 dB, under the
       1.5 dB limit.
     - serious
     - The model's planted fault is a unit slip on the clean VREFP up capacitor. Built, that
       slip proved uncatchable too: with its settled packet of about 110 fC the loops give
       1.42 dB at tt, and the model refuses its slowly charging source, which is no catch. The
       model fault is now the VREFP_D reservoir drawn for 0.3 pF, 34.6 dB at tt.
     - ``[[fault]]`` ``tests/faults/dirty_reservoir.patch`` on ``sndr_loss``;
       ``tests/faults/packet_unit.patch`` kept as a listed miss in ``signoff/pending``
       (doc/design_notes.rst)
   * - R6
     - A model with comparator noise against a noiseless transistor transient disagrees by 40
       to 55% on the band.
     - serious
     - The model runs noiseless for the agreement row. Noise enters the SNDR figure only.
     - ``model_check`` at every corner, row ``model_agreement`` (11.9 and 13.0% at tt and
       ff_hot; 26.7% at ss_cold, missed and in ``signoff/pending``, see L5)
   * - R7
     - Every release of PD ran the chargers, even with the reservoirs at their setpoints, and
       left the clean rail 3.5 mV high.
     - serious
     - Warm start: a charger starts only after eight belows in a row (see V1).
     - ``clean`` bench (warm start); ``seq_bench`` warm-start cases
   * - R8
     - A decision held through power-down could stop a charger and open a short at once. PD's
       release raced the flip-flops' recovery.
     - serious
     - PD resets the dirty comparators through their clock, PD's fall passes a two-stage
       synchroniser, and only decisions taken after the release count.
     - ``startup`` bench; ``seq_bench`` with PD released in either phase
   * - R9
     - A charger gated only by the sequencer fired twice and overshot about 21 mV at ff_hot.
     - minor
     - Each charger packet is also gated by the raw decision inside ``qsrc_start``.
     - ``dark`` bench at ff_hot, rows ``dark_start_p`` and ``dark_start_m``; the ``startup``
       bench at ff_hot (42 cycles), whose run at ss_cold stops at 1.206 us and is pending as
       the tool's
   * - R10
     - 31 uW cannot buy 100 uV of preamplifier noise.
     - minor
     - Clean comparators budgeted at 45 uW with a current-limited preamplifier.
     - ``noise`` bench (stretch rows), ``regulator_power``
   * - R11
     - A decimation enable launched with the clean clock could clip an evaluation.
     - minor
     - The clean clock passes ``sg13g2_lgcp_1``, and the enable is launched on the falling
       edge of CLK, half a cycle away from the gate's closing edge.
     - ``seq_bench`` with DEC changed while running; the whole-circuit run is not built yet

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - S1
     - With the dirty comparators' offset and the packet ripple, Cs meets the clean VREFM rail
       about 17 mV off at XO and takes up to 8.5 fC a cycle, more than a 5 fC up packet can
       return at ss_cold. The rail sags and follows the codes.
     - serious
     - Every clean packet, both rails, both directions, is at least 12 fC at every corner
       (12.3 to 14.9 fC in the ``qsrc`` block bench). A limit on the clean comparators' offset
       is not set yet.
     - ``qsrc`` block bench; ``clean`` and ``clean_band_mismatch`` runs
   * - S2
     - A dark input (D = 0) draws nothing from VREFP. After the charger's last packet the shorted
       rails sit about 26 mV high, the dirty comparator never reports below, and the short
       never opens.
     - serious
     - The sequencer opens each short only on a below that follows an above, so an overshoot
       cannot open it early, and a pull-down packet on VREFP answers each above while shorted
       (see V1).
     - ``dark`` bench at ff_hot; ``seq_bench`` dark start
   * - S3
     - A start-up band centred anywhere but on the settled value passes a rail that still drifts.
     - minor
     - The ``startup`` measurement centres the 1.5 mV band on the mean of the last 20 samples,
       fails when the last samples are outside it, and prints the drift between the last two
       groups of 20 samples. The settled mean of the ``clean`` bench is not used, because
       benches share no results.
     - ``post/startup.py`` and its tests; ``startup`` bench

Review of the first cut
-----------------------

The first cut was reviewed from its own runs: the landed decks were rerun with 0 V probes on
each branch of the clean VREFP rail, a comparator deck gave each comparator a constant input for
20 decisions, and a 21-cycle profile measured the cost. The revised plan was then read against
those runs. B1 to B5 come from the runs and V1 to V7 from the reading.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - B1
     - With a constant +2 mV input, ``cmp_clean_n`` answered above and below in turn at tt and
       ff_hot, and ``cmp_clean_p`` answered above for -2 mV at every corner. Its second stage
       was not reset while CK was low. The block bench alternated the sign of its steps, so it
       could not see this.
     - serious
     - Both comparators rewritten with every node reset each cycle. Part of the alternation was
       numerical: at ``reltol=1e-3`` a decision within 0.3 mV of the trip point is set by the
       time step, so their bench runs at ``1e-4``. They pass every constant-input row at every
       corner and, with larger latch devices, their 2 mV offset rows on 4 samples.
       ``cmp_clean_n``'s output latches now take buffered set inputs, which removed its
       0.17 mV of hysteresis. Both now decide the clean loops in the core (see C2).
     - ``cmp_clean`` block bench, rows ``clean_cmp_errors_*``, ``clean_cmp_errors_idle_*``,
       ``clean_cmp_hysteresis_*`` at every corner and ``clean_cmp_offset_*`` over samples
   * - B2
     - At ss_cold each crossover with D nonzero pushed 10 to 24 fC into VREFP_C, where Cs times
       the dirty-to-clean step explains 1 to 3 fC. The dirty PMOS switch's turn-off charge
       landed on the floating bottom plate, and the clean NMOS dummy was clocked a gate ahead
       of its switch, so its two edges cancelled.
     - serious
     - Dummies close after each dirty switch has cut off and take its charge back before the
       clean switch closes. Every dummy's gate is the inverse of its own switch's.
     - ``xover`` bench, rows ``crossover_injection_p`` and ``crossover_injection_m`` (3 fC)
   * - B3
     - Warm starts began with the clean rails up to 17 mV off, and at ff_hot the start-up short
       stayed closed until cycle 63.
     - serious
     - See V1. The warm-start benches preset every rail through bench switches that open
       before PD falls, so the preset needs no node inside the core.
     - ``clean`` and ``dirty`` benches; ``seq_bench`` warm-start cases
   * - B4
     - 17.6 CPU-seconds a cycle, and CI took 91 minutes on 8 cores.
     - serious
     - XO from four delay cells slowed by MOS gate load instead of eleven bare ones, and
       ``xtrtol=14``. 10.9 CPU-seconds a cycle with eight runs side by side, still over 8. Most
       long runs stop with a time step too small at a switching instant. A Newton attempt
       there diverges, the OSDI models turn the iterate into NaN, and ngspice retries every
       smaller step from it, so those rows are pending as the tool's
       (``signoff/pending``, doc/design_notes.rst).
     - ``make profile``; CI wall time
   * - B5
     - The crossover fault reran the whole clean bench and was planted at a release only.
     - serious
     - The fault now targets the crossover bench's row and is planted in every CI run.
     - ``[[fault]]`` ``tests/faults/early_crossover.patch`` on ``crossover_injection_p``
   * - V1
     - The dirty comparators decide after the first slewing draw, so a warm rail reads about
       1 mV low and the charger fires 18 to 26 mV into the shorted pair. A short that opens on
       a below after an above never opens with a dark input.
     - serious
     - A charger starts only after eight belows in a row and never restarts. While VREFP is
       shorted, a 0.35 pF pull-down packet answers each above, so the short also opens with
       D = 0.
     - ``seq_bench`` (warm start below and above the setpoint, dark start), ``dark`` bench,
       rows ``dark_start_p`` and ``dark_start_m`` at ff_hot
   * - V2
     - Clean packets twice the worst exchange at 3-sigma offsets would widen the band to about
       1.1 mV at tt.
     - serious
     - Packets at least 30% above the worst mean exchange, and the exchange shrunk instead:
       crossover injection under 2 fC, dirty offsets under 3 mV. Packets of 4.5/12.5 fF on
       VREFP and 2.5/54 fF on VREFM.
     - ``qsrc`` and ``xover`` block benches; ``clean_band_typ``, ``clean_band``,
       ``clean_band_mismatch``
   * - V3
     - A dirty offset sigma of 5 mV gives a dirty mean error of 6 + 15 = 21 mV at 3 sigma.
     - serious
     - The dirty StrongARMs have a current-limited tail, which keeps the pair's gain up ahead
       of the latch, and larger latch devices. 16 samples give 2.97 mV (VREFP) and 2.61 mV
       (VREFM).
     - ``cmp_trip`` bench, rows ``dirty_offset_p`` and ``dirty_offset_m``;
       ``dirty_p_mismatch``, ``dirty_m_mismatch``
   * - V4
     - About 3,000 cycles at 8 CPU-seconds is 50 minutes on 8 cores but over three hours on 2,
       and a four-cell XO chain of bare cells puts XO near 1.5 ns, the planted slip itself.
     - serious
     - XO stays near 4 ns with four loaded cells. The DEC-change run is a make target.
     - ``phasegen`` block bench; ``make profile``
   * - V5
     - A crossover row of 3 fC would count Cs times half a dirty step and fail a sound design.
     - minor
     - The crossover bench holds dirty and clean at one level and lets the residue settle.
     - ``xover`` bench
   * - V6
     - A start-up rule of "band held for 40 cycles" passes a ramp slower than 0.037 mV a cycle.
     - minor
     - The settle point counts only once both clean loops have sent packets both ways within
       the next 40 cycles and the band holds to the end.
     - ``post/startup.py`` and its tests; ``startup`` bench
   * - V7
     - The setpoint has 2 pF behind 1 kohm and the rail 100 pF, so kickback turns into offset.
     - minor
     - Comparator benches drive both inputs through their real impedances and the on-chip
       setpoint capacitors.
     - ``cmp_trip`` and ``cmp_clean`` block benches

Review after three more landings
--------------------------------

The landed project was read again and its decks were rerun side by side with other solver
settings and a second code sequence. The architecture did not change, so C1 to C6 come from
those runs and readings alone.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - C1
     - A second pseudo-random sequence stopped the clean bench at tt with a time step too small
       at 0.66 us, where the committed one runs to the end. ngspice retries a rejected step
       from the last Newton iterate, which the kit's OSDI MOS models turn into NaN. Smaller
       steps (``xtrtol=7``, ``reltol=1e-4``) finished more runs at two to three and a half
       times the time points.
     - serious
     - The clean and start-up decks run at ``xtrtol=12``, the other whole-circuit decks at
       ``14`` and ``model_check``'s records at ``7``. A row whose run stops stays in
       ``signoff/pending`` with a reason that starts with 'tool:' and gives the stop time.
       The model is to stand in for it, checked against short transistor records at every
       corner, and ``make corners`` records the long runs at ``reltol=1e-4``.
     - ``signoff/pending``; ``model_agreement`` (``model_check`` at every corner, missed at
       ss_cold); the own rows ``model_band`` and
       ``model_band_mismatch``, which stand in where a clean run stops;
       ``make corners`` in the README
   * - C2
     - The specification's clean comparators met their own rows but were not in the loop. The
       core decided with the dirty loops' StrongARMs behind a hold cell.
     - serious
     - ``cmp_clean_n`` and ``cmp_clean_p`` decide the clean loops in the schematic and the
       drawn core. The clean packet window opens one XO cell later, 1.0 to 1.6 ns after the
       later clean decision.
     - ``clean`` bench; ``phasegen`` bench, rows ``clean_packet_margin`` and
       ``clean_packet_decisions``; ``cmp_clean`` rows; DRC and LVS of ``nenreg_core``
   * - C3
     - The phase generator drove the MDAC's and the OTA's switch gates from VDD, so MDAC
       switching counted as regulator power.
     - serious
     - The MDAC buffers its six switch phases with kit cells on VDDA. A delay cell in each
       cross-coupling of the phase generator keeps the non-overlap at the switch gates.
     - ``regulator_power`` on the extracted core; ``make power`` for the breakdown by block
       and the drive on VDDA
   * - C4
     - Every whole-circuit row was judged on the schematic core.
     - serious
     - ``nenreg_core`` has its layout key in ``signoff/nenreg.toml``, and its wire estimates
       left ``cells/nenreg_core.spice``.
     - every whole-circuit bench in CI
   * - C5
     - CI fitted its two hours only because most long runs stopped early.
     - serious
     - The dirty bench runs 6 plus 20 cycles, fewer than the 10 plus 40 proposed. The clean
       bench's settling is 50 cycles, so that a clean rail can walk to a 3-sigma comparator
       trip point before the measured window. The benches simulate the extracted core with its
       parallel fingers merged, 13% cheaper in the profile bench (doc/design_notes.rst, "CI
       ran past two hours").
     - CI wall time and whole-circuit cycles, in the README; the start-up and dark records are
       now 111 and 101 cycles, to make room for the model's benches
   * - C6
     - ``make sine`` had no recorded result, and this table still called the core's DRC
       unbuilt.
     - minor
     - The sine run's stop is recorded with its commit, and the table is up to date.
     - README

Later runs
----------

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - L1
     - With D = 0 every cycle the MDAC pushes 29 fC a cycle into VCM, past its 17 fC down
       packet, so VCM rose about 40 mV.
     - minor
     - 80 fF down capacitor, 47 to 55 fC a packet.
     - ``idle`` bench, rows ``vcm_idle_error``, ``vcm_idle_up``, ``vcm_idle_down``
   * - L2
     - Test sources across closed switches shorted them, so the margins shown omitted the switch
       resistance (99.2 deg at ss_cold).
     - minor
     - Loops broken in series with the switches, plates on VCM and both reference paths.
     - ``stability`` bench; ``tests/test_post_stability.py``
   * - L3
     - A power-up state other than OFF with RUN low is never left, so with PD tied low no phase
       runs.
     - serious
     - PD, the only reset, held high while the supplies come up.
     - README ports table, row PD; ``datasheet`` pending
   * - L4
     - After the VCM capacitor change moved the clean runs' stops, the met rows
       ``clean_band_typ`` and ``regulator_power`` were parked as pending.
     - serious
     - Stops traced to the simulator. On the present netlist (merged fingers, ``xtrtol=14``)
       the clean runs at every corner finish, 0.740 mV at tt, and samples 3 and 5 stop, so
       ``clean_band_mismatch`` is pending as the tool's.
     - ``clean`` bench; doc/design_notes.rst
   * - L5
     - The model's clean comparators take servo trip points, but in the loop they trip 0.06 to
       0.16 mV away, so ``model_agreement`` missed at ss_cold (26.7%).
     - minor
     - Not built. A closed-loop core run gives them, at about 14 core-minutes.
     - ``signoff/pending``
