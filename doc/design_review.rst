Design review
=============

The plan was reviewed twice before circuit work, by reading it against the specification and
working concrete cases by hand. The first review (R1 to R11) changed the plan before any
transistor was drawn. The second (S1 to S3) came with the first circuits and is checked against
them. Each finding keeps the test or run that covers it. Where nothing covers it yet, the table
says so, and the item stands in ``signoff/pending``.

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
     - DRC of ``nenreg_core``; not built yet (no layout)
   * - R3
     - The CI time did not close: about 6,100 whole-circuit cycles at 4.8 CPU-seconds a cycle.
     - serious
     - Warm-start benches and shorter records. The measured cost is about 17 CPU-seconds a
       cycle with eight runs side by side, not 2, because the eleven-cell XO chain alone sets
       about 280 time points a cycle and every point evaluates about 900 PSP transistors. The
       records were cut again (30 settling cycles for ``clean``, 6 plus 30 for ``dirty``, 90
       cycles for ``startup``), and the crossover fault, which reruns the whole clean bench, is
       planted at a release and by ``make fault-crossover``.
     - CPU time of the ``clean`` bench and CI wall time, in the README
   * - R4
     - Removing the break-before-make gate makes the rails touch for about 0.1 ns and moves at
       most 0.11 mV, so that fault could not fail the band.
     - serious
     - The planted crossover fault takes XO from the first delay cell, so the clean rail carries
       the slewing charge.
     - ``[[fault]]`` ``tests/faults/early_crossover.patch`` on ``clean_band_typ``
   * - R5
     - A tenfold slip on the VREFM packet moves the SNDR by only about 0.8 dB, under the
       1.5 dB limit.
     - serious
     - The model's planted fault is a unit slip on the clean VREFP up capacitor.
     - model fault on ``sndr_loss``; not built yet
   * - R6
     - A model with comparator noise against a noiseless transistor transient disagrees by 40
       to 55% on the band.
     - serious
     - The model runs noiseless for the agreement row. Noise enters the SNDR figure only.
     - ``model_check``; not built yet
   * - R7
     - Every release of PD ran the chargers, even with the reservoirs at their setpoints, and
       left the clean rail 3.5 mV high.
     - serious
     - Warm start: one decision per dirty rail before the first amplify phase, and a rail
       already above its setpoint skips its charger.
     - ``clean`` bench (warm start); ``rtl/nenreg_seq.sv`` state ``WARM``
   * - R8
     - A decision held through power-down could stop a charger and open a short at once. PD's
       release raced the flip-flops' recovery.
     - serious
     - PD resets the dirty comparators through their clock, PD's fall passes a two-stage
       synchroniser, and only decisions taken after the release count.
     - ``startup`` bench; ``seq_bench`` with PD released in either phase not built yet
   * - R9
     - A charger gated only by the sequencer fired twice and overshot about 21 mV at ff_hot.
     - minor
     - Each charger packet is also gated by the raw decision inside ``qsrc_start``.
     - ``startup`` bench at ff_hot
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
     - whole-circuit run with DEC changed while running; not built yet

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
       cannot open it early. The start-up pull-down packet on VREFP is not built yet, so a
       dark start still keeps the short closed.
     - ``startup`` bench with random codes; a dark start-up run is not built yet
   * - S3
     - A start-up band centred anywhere but on the settled value passes a rail that still drifts.
     - minor
     - The ``startup`` measurement centres the 1.5 mV band on the mean of the last 20 samples,
       fails when the last samples are outside it, and prints the drift between the last two
       groups of 20 samples. The settled mean of the ``clean`` bench is not used, because
       benches share no results.
     - ``post/startup.py`` and its tests; ``startup`` bench
