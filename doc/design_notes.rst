Design notes
============

Failures met while building the design, each with its cause and fix. Figures are from the
block benches named, on the schematic, unless a note says otherwise. Three recorded attempts on
a row that is still unmet are listed under its own heading.

Simulation
----------

Whole-circuit runs crawled at a 20 ps step
   ngspice takes the print step of ``tran`` as its largest step, so ``tran 20p`` forced
   1,000 points a cycle even while nothing switched. The decks now give a 0.1 ns print step
   and a 1 ns largest step.

XSPICE tightened the time step for the whole circuit
   With any A device in the netlist ngspice lowers ``trtol`` from 7 to 1, which tripled the
   points of a cycle. The decks set ``xtrtol``, the override that ngspice reads. 20 stopped
   whole-circuit runs with a time step too small (see below). 14 took 23,190 Newton iterations
   and 4,125 points for 22 cycles at tt against 30,791 and 6,205 at 7, and a whole clean record
   at tt ran through with a band of 0.51 mV and 323 uW, so the decks use 14. ``reltol=2e-3``
   saved as much alone, but with ``xtrtol=14`` it stopped at 117 ns.

``reltol=1e-4`` doubled the cost of every cycle
   The phase generator alone took 3,084 points for 100 ns at ``reltol=1e-4`` and 1,185 at
   ``1e-3``. All runs use ``1e-3``.

Eleven delay cells set a third of every cycle's time points
   A profile of 22 cycles of the clean deck at tt (``profile`` bench) took 389 CPU-seconds,
   5,329 accepted and 1,984 rejected points and 33,654 Newton iterations, 89% of it in device
   evaluation. The phase generator alone takes 237 points a cycle in its own bench. XO now
   comes from four ``sg13g2_dlygate4sd3_1`` each loaded with a 2.7/2.7 um NMOS and PMOS gate,
   4.04 ns at tt, 5.77 ns at ss_cold and 3.08 ns at ff_hot, and the phase generator's bench
   dropped from 1,184 to 956 points. The same profile then took 284 CPU-seconds. The gate loads
   cost about 40 uW at tt. A hand deck of the chain alone (not in the project), clocked at
   50 MHz at tt, gave these figures for the delay from the first cell's input to the last
   cell's output:

   =======================  ========  =========  =================================
   chain                    delay     power      delay at ss_cold / ff_hot (MOS)
   =======================  ========  =========  =================================
   4 cells, 2.7/2.7 um      3.57 ns   48.6 uW    5.01 / 2.77 ns
   4 cells, no load         1.37 ns   8.7 uW
   8 cells, 1.0/1.0 um      3.55 ns   28.4 uW    4.64 / 3.00 ns
   11 cells, no load        3.80 ns   24.0 uW
   =======================  ========  =========  =================================

   Eight cells with 1/1 um loads would give the same delay for 20 uW less and a narrower spread
   over the corners, at the cost of four more switching nodes in every cycle. A copy of the
   project with that chain (XO from the eighth cell, PKC from the sixth) gave these figures, from
   the schematic except where the extracted core is named:

   * ``phasegen`` bench: XO 3.96, 5.28 and 3.28 ns at tt, ss_cold and ff_hot (4.04, 5.77 and
     3.08 ns now), PKC 2.51, 3.26 and 2.15 ns after phi1 (2.34, 3.29 and 1.94 ns), and the phase
     generator's supply 94, 73 and 123 uW (115, 87 and 153 uW);
   * ``make profile``: 11.6 CPU-seconds a cycle, 174 accepted and 45 rejected points a cycle,
     against 10.9, 149 and 39 for the present chain, both with nothing else on the machine;
   * the clean bench at tt stopped with a time step too small at 3.40 us, and on the extracted
     core (``make extracted``) at 2.88 us. Over the cycles recorded before the stops the band
     was 0.44 mV (135 cycles, schematic) and 0.72 mV (109 cycles, extracted), and the power
     305.6 uW (schematic) and 341.4 uW (extracted), against 359.0 uW over the same 109 cycles
     of the present extracted core. These are partial records of a copy, not sign-off
     figures.

Time step too small at the dirty source's packet edges
   The clean bench at ss_cold stopped at 1.525 us (cycle 76) in the first cut's CI, at a packet
   edge of ``qsrc_up``, whose bottom-plate pull-up had its gate discharged through a
   0.15/2 um NMOS. A kit ``inv_4`` now drives the bottom plate through 2 kohm of rppd (0.5 ns).
   The packet moved by under 0.2%, and a copy of the ss_cold clean deck ran past cycle 76 with
   the rails within 0.3 mV of their setpoints. ``qsrc_bidir`` got the same change.

Time step too small on the IBIAS node
   The ideal 20 uA source of the harness drove the OTA's bare diode node, and mismatch sample 4
   of the clean bench stopped at 3.26 us. A 50/5 um MOS gate capacitor (2.6 pF) on the joined
   gate and drain gives the bias line a single pole at 16 to 20 MHz, as a chip would have it.
   Sample 4 then ran past 3.3 us. The stability bench's margins did not move.

Time step too small on node vinp at cycle 70 of the start-up run
   With both weak spots above mended, the start-up run at tt still stopped at 1.424 us, about
   2.4 ns after an input step, with ngspice naming node vinp, and so did a copy with
   ``itl4=50``. A copy with ``rshunt=1e12`` ran past it, so every run now sets that shunt. It
   drains about 0.02 fC a cycle from a clean rail, against packets of 4.5 fF and more.

Comparator decisions near the trip point set by the time step
   At ``reltol=1e-3`` a clean comparator's decision within about 0.3 mV of its trip point
   depended on truncation error, which showed up in the ``cmp_clean`` bench as wrong decisions
   and as 0.1 to 0.5 mV of hysteresis. At ``reltol=1e-4`` every decision repeats, and 0 V probes
   in series with both inputs showed the real input memory under 3 uV. The comparator bench sets
   ``reltol=1e-4``. The whole-circuit runs stay at ``1e-3``, so their clean decisions near the
   trip point carry this numerical scatter, much as a real comparator carries its noise.

CI ran past two hours
   The CI run of commit ab7788a did not end within its two hours, and its log ends before any
   check's result, so where its time went is not known. Its cost had been judged from runs
   made beside a clean-clone run of ``.ci/run``: 19.1 CPU-seconds a cycle from the profile bench
   on commit ffe6964, and 157 minutes for that clean-clone run. With nothing else on the
   machine, ``make profile`` gives 9.3 CPU-seconds a cycle on the same netlist, and the
   clean-clone run of commit 8fcf4dc took 73 minutes on the same 8 cores. The landing CI of
   commit a4cfc11, before the idle bench and with the start-up bench at ``xtrtol=14``, took
   67 minutes. The start-up bench now runs at ``xtrtol=12`` and the idle bench at ``xtrtol=14``
   (below), which saves about a fifth of their time. Each whole-circuit bench's time limit was
   cut to 1.6 to 2.4 times its longest run in that CI (clean 115 to 75 minutes, ``model_check``
   90 to 45, start-up 75 to 50, dark 75 to 35, dirty 25 to 15, idle 30 to 20) and the model's
   from 30 to 15 minutes, so that a run which crawls instead of stopping
   fails at its limit and does not hold CI past two hours. In that CI the runs began in the
   order of the rows that use them, the locked rows first (read from the times of the run
   folders), so the project's own rows now come with the longest runs first. ``make check``
   prints the machine's cores and the time sign-off starts.

   Those limits failed met rows on a slower machine. There ``make profile`` gave 16.6
   CPU-seconds a cycle on commit 3295067, with the same 159 accepted and 46 rejected points a
   cycle as on commit ab7788a, and one profile run alone 297 CPU-seconds for its 22 cycles.
   The clean-clone run of commit 8837c3c took 145 minutes there. Its dirty runs at tt, ff_hot
   and in sample 1, the dark start and the three ``model_check`` runs ran into their limits,
   and so did clean samples 1 and 3. Run again with ``signoff sim``, they all finish:

   * clean at tt and samples 1 and 3, three side by side: 78 minutes each on commit 3295067;
   * clean at ss_cold: 92 minutes on commit 8837c3c, beside other runs;
   * dirty at ff_hot: 27 minutes; the dark start: 32; ``model_check``: 41, three side by side.

   The two samples ended normally, with as many accepted points as the run at tt (53,684 and
   53,515 against 53,657), so they were slow and did not crawl. The limits are now about 1.25
   to 1.9 times those runs (clean 115 minutes, ``model_check`` 70, start-up 65, dark 50,
   dirty 40, idle 30), so that a slow machine fails no met row by a time-out. A crawling
   clean run now holds CI for up to 115 minutes, and none has been seen. On such a machine the
   whole CI takes longer than its two hours: the clean-clone run of commit a4a6eeb ran every
   record to its end or its stop and ended with exit 0 after 143 minutes (8,574 s).

   The whole-circuit runs are now cheaper, with no device, row or gate changed:

   * The benches simulate the extracted core with its parallel fingers merged
     (``layout/merge_fingers.py``, written by ``make core``): Magic's 554 MOS fingers become
     396 instances with ``m``, each carrying the mean of its fingers' junction areas and
     perimeters, which the model takes linearly. On the netlists of commit adcb4c9, eight
     profile runs side by side took 301.6 CPU-seconds for their 22 cycles on Magic's netlist
     (mean of three) and 263.7 on the merged one (mean of three), 13% less, with 24,564 and
     24,702 Newton iterations. On the merged netlist the idle bench gives +1.11 and +1.41 mV at
     ff_hot and tt with 8/22 and 10/20 up and down packets, against +1.13 and +1.39 mV with
     7/23 and 10/20 in the clean-clone run of commit a4a6eeb (``signoff sim``, one run each).
     In mismatch samples the kit scales the threshold and mobility deviations by
     1/sqrt(m w l), which the merged instance keeps; its width and length deviations (4 nm
     and 2 nm sigma) are one draw for all its fingers, so those two are larger than drawn.
   * The clean bench settles for 50 cycles and not 60, and runs at ``xtrtol=14`` like the
     other whole-circuit benches, which cost 6% less than 12 (the table under "Open: time step
     too small in long whole-circuit runs"); which setting
     runs past the stops changes with the netlist. The dirty bench measures 20 cycles and not
     30. The records behind both windows are under "Settling cycles against a 3-sigma offset".

   Tried on the same netlists and not taken:

   * ``chgtol=1e-13``: 32% fewer Newton iterations in the profile bench, but the idle bench
     at ff_hot read +43.95 mV on Magic's netlist and +43.43 mV on the merged one, against
     +1.13 mV: the looser charge tolerance moves the VCM comparators' decisions.
   * KLU: 3% less on the merged netlist (two profile runs in the same eight), and it breaks
     ``.noise``, so it would be set deck by deck.
   * A shorter ``model_check`` window: on the records of commit a4a6eeb, 45, 40 and 30
     measured cycles in place of 60 give 27.0, 32.2 and 11.0% at tt and up to 31% at the
     other corners, against the row's 25%.

   The clean-clone run of ``.ci/run`` on commit 9b1c994, with nothing else on the 8 cores, took
   106 minutes (6,352 s): 5,858 s for the rows and 460 s for the four planted faults. Its clean
   runs that ended took 58 to 62 minutes and its dirty runs 6 to 8. More records run to their
   ends than before (the last table under "Open: time step too small in long whole-circuit
   runs"), so the saving shows less in the total than in a run.
   ``model_agreement`` moved from 15.3 to 26.7% at ss_cold on the merged netlist, against the
   row's 25% (traced under "Model agreement missed at ss_cold on the merged netlist").

Open: time step too small in long whole-circuit runs
   In the CI runs since commit 72ee8b3 (``xtrtol=14``, ``rshunt=1e12``) the clean runs at
   ss_cold (2.94 us) and ff_hot (2.26 us), four of the five clean mismatch samples and all
   three start-up runs stopped with a time step too small, the step cut to 1.25e-21 s and
   mostly no node named. The stops are not a failure to converge at small steps. At a
   regenerating loop the first attempt of a step can diverge, because the loop's Jacobian
   under backward differences, C/h - g, nearly vanishes when the step h comes close to the
   loop's C/g. The kit's OSDI models (PSP103, r3_cmc) do no voltage limiting, so the next
   iterate lands at kilovolts, the PSP103 junction exponentials overflow and the iterate turns
   into NaN. ngspice then retries with an eighth of the step but starts Newton from that last
   iterate rather than from the accepted point, because the OSDI devices and the C elements
   read the previous iterate in the predictor pass. Each retry therefore evaluates NaN down to
   the minimum step of 1e-20 s (1e-11 of the 1 ns largest step), hence the 1.25e-21 s. The
   NaN test records no node, so the message says "cause unrecorded" or repeats a node from an
   earlier iteration.

   We followed the failing instants with a pass-through of the two OSDI libraries that reports
   non-finite device outputs and leaves the arithmetic untouched, so each run stopped where the
   plain run did. The runs are schematic, and the start-up decks come from
   ``signoff sim signoff/nenreg.toml startup --samples 0``.

   ========================  ==========  ==============================================
   Run                       Stop        Divergence in the failing attempt
   ========================  ==========  ==============================================
   ``startup`` at tt         684.4 ns    ``lift`` of the clean VREFM source at -55 kV,
                                         then its boost latch at -8.9 MV
   ``startup`` at ff_hot     1.842 us    ``cmp_hold`` of both clean comparators,
                                         up to 10 MV
   ``cmp_trip``, a mismatch  22.31 ns    latch of ``cmp_latch_n`` (the comparator
   sample of an older                    netlist of that time) at -3.7 kV, then ``ck``
   netlist                               at -37 GV
   ========================  ==========  ==============================================

   The rhigh's thermal node and bulk stayed at 0 V in the tt case. The kit resistors are smooth
   through zero bias. Over +-2 mV at tt, ss_cold and ff_hot, rppd (1 um by 3.8 and 7.5 um) and
   rhigh (0.5 um by 18.4 um) keep their conductance within 3e-8 of the zero-bias value, and the
   AC conductance at 0 V matches the DC slope.

   Any change of the deck moves the step sizes and with them the stop. Tying the bulk of the
   ``qsrc_bidir`` rhigh to ``lift`` moved the tt start-up stop to 1.004 us, into the down
   sequencer of the clean VREFP source, a loop of kit gates with no resistor in it. The earlier
   copies that ran past their stops with ideal resistors, MOS devices, ``xtrtol=7`` or other
   tolerances were therefore luck, and none of them went into the netlist. The fix belongs in
   the simulator, where a rejected step must restart from the last accepted solution. When the
   pass-through replaces a non-finite iterate by the last accepted solution, the tt start-up
   run goes to the end of its 3.025 us record (44 cycles to the band, a figure from that
   harness and not from sign-off) and the cmp_trip deck finishes all ten bisection steps. That
   harness only tests the explanation. It is not in the project and is not used for sign-off,
   so the rows that need these records stay pending with the reason marked as the tool's.

   With the clean comparators and the extracted core in the whole circuit the stops moved
   again. None of these was traced:

   ========================================  ==========  ===============================
   Run                                       Stop        Node named by ngspice
   ========================================  ==========  ===============================
   ``clean`` at tt, commit 941d501           0.844 us    ``ibias``
   (schematic core)
   ``sine`` at tt, commit 941d501            3.263 us    ``vinp``
   (schematic core)
   ``clean`` at ss_cold, CI of c407db0       4.925 us    ``vsetp_c``
   ``clean`` samples 1, 2 and 4, CI of       0.405,      none, ``vsetm_c``, none
   c407db0                                   1.565 and
                                             1.825 us
   ``dirty`` sample 7, CI of c407db0         0.145 us    none
   ========================================  ==========  ===============================

   The same CI ran to the end the start-up bench at every corner and the clean bench at ff_hot
   and in sample 3, all of which had stopped with the netlist of the landing before.

   The 80 fF VCM down capacitor moved the stops again. At ``xtrtol=14`` the start-up run at tt
   stopped at 425 ns, with no node named. The ``idle`` deck, written on the netlist before that
   capacitor, had stopped there at 84 ns at tt. On the present netlist (``signoff sim``, commit
   ab7788a) the start-up bench gives 53, 45 and 42 cycles at tt, ss_cold and ff_hot both at
   ``xtrtol=7`` and at ``xtrtol=12``, and the idle bench runs at ``xtrtol=14`` at every corner:
   +0.51, -1.06 and +0.92 mV with 10/20, 16/14 and 7/23 packets, against +0.71, -0.90 and
   +0.45 mV with 10/20, 16/14 and 8/22 at ``xtrtol=7``, under a tenth of the 10 mV margin. The
   start-up bench therefore runs at ``xtrtol=12`` (3,520 CPU-seconds for its three runs, against
   1,450 for the one at tt at ``xtrtol=7``) and the idle bench at ``xtrtol=14`` (1,351 for three,
   against 550 for the one at tt). That these settings run past the stops is luck in the sense
   above, as it is for every finished run.

   The clean-clone run of ``.ci/run`` on commit ffe6964 moved every clean stop. None was traced:

   ========================================  ==========  ===============================
   Run                                       Stop        Node named by ngspice
   ========================================  ==========  ===============================
   ``clean`` at tt                           5.166 us    none (253 of 268 phases)
   ``clean`` at ss_cold                      0.539 us    none
   ``clean`` at ff_hot                       1.024 us    none
   ``clean`` samples 3, 4 and 5              3.144,      none
                                             3.444 and
                                             2.704 us
   ``dirty`` sample 7                        0.206 us    none
   ========================================  ==========  ===============================

   Samples 1 and 2, which had stopped before, now ran to the end. The clean run at tt and at
   ff_hot had finished on the netlist before. The profile
   bench, run beside that clean-clone run, gives 19.1 and 19.5 CPU-seconds a cycle at tt on the
   new and the earlier netlist, with
   3,503 and 3,495 accepted points over its 22 cycles, so the change moved where the runs stop
   and not what they cost.

   The stops at ss_cold and ff_hot were traced with a pass-through of the kit's OSDI libraries
   (loaded ahead of ngspice, not in the project) that logs, for every Newton iteration after a
   given time, the nodes outside -0.4 to 1.6 V and the largest updates. It leaves the
   arithmetic untouched, and both runs stopped at the CI instants. Run folders from
   ``signoff sim signoff/nenreg.toml clean --corner ss_cold`` and ``--corner ff_hot`` on commit
   8af70ec, extracted core:

   ========================  ===============  =========  ========================================
   Run                       Last accepted    Step       First diverged iterate
                             point            tried
   ========================  ===============  =========  ========================================
   ``clean`` at ss_cold      539.3033 ns      97.9 ps    third iteration: ``belowcm`` 7.4 kV,
                                                         the VCM comparator's latch nodes 2.8 kV,
                                                         then 1e5 and 3e7 V, NaN from the sixth
   ``clean`` at ff_hot       1,024.0731 ns    146.2 ps   fifteenth iteration: nodes inside the
                                                         extracted core (``x548``, ``x443``,
                                                         ``x568``) at 1.3 to 2.2 kV, NaN at the
                                                         22nd
   ========================  ===============  =========  ========================================

   At ss_cold the attempt spans the opening of the dirty packet window (PKD) while the VCM
   comparator regenerates. The nodes out of range in its first diverged iterate are that
   comparator's, its outputs ``belowcm`` and ``abovecm``, the gates they drive in the VCM source's
   up and down sequencers and the VCM charger, and a few nodes elsewhere (11 of the 135 in the
   dirty VREFP comparator, 9 in the core).
   None is a node of the VCM down path: its 73.5 fF plate, its 6 um transmission gate and its
   1 um discharge switch stay in range. At ff_hot 127 of the 131 nodes out of range in the first diverged iterate are in the
   extracted core, and four are gate nodes of the VCM source's up and down sequencers at 3.5 V;
   the down path's plate and switches stay in range there too. Each
   attempt runs its 100 iterations without converging, and every retry at an eighth of the step
   starts from NaN in all 2,934 nodes, down to 1.25e-21 s. So the 80 fF capacitor moved where a
   large step meets a regenerating latch, as any change of the deck does. The cause is the
   integration, not the circuit, and the circuit was not changed.

   Smaller steps were tried on the clean bench, the rest of its conditions kept (outside CI,
   ``signoff sim`` on copies of commit 8af70ec with the deck's ``xtrtol`` changed, extracted
   core):

   * ``xtrtol=10``: the run at tt stopped at 1.185 us;
   * ``xtrtol=12``: mismatch samples 1 and 2, which finish at ``xtrtol=14``, stopped at 1.818
     and 3.037 us, and sample 5 at 4.484 us. The runs at tt, ss_cold and ff_hot and samples 3
     and 4 finished: 0.734, 0.773 and 0.880 mV, 318.4 uW at tt, and 0.771 and 0.969 mV. Each
     took 97 minutes with eight runs side by side, on a day when the same machine also ran
     CI's clean runs at ``xtrtol=14`` into their 75-minute limit, so that time was the
     machine's and not the setting's.

   Run side by side on one day, the cost of the settings can be compared. The runs below are
   the clean bench at tt, eight or nine at a time on the 8 cores, ``signoff sim`` on copies of
   commit 40c5819 (the netlists of 8af70ec) with only the deck's setting changed, extracted
   core:

   =====================================  ===================  ==========  ========  =========
   Setting                                Result               Band        Power     Minutes
   =====================================  ===================  ==========  ========  =========
   ``xtrtol=14`` (the deck before)        stopped at 5.166 us                        46
   ``xtrtol=14.5``                        stopped at 5.166 us                        46
   ``xtrtol=15``                          stopped at 3.406 us                        30
   ``xtrtol=14`` with KLU                 stopped at 0.325 us                        2
   ``xtrtol=16``                          finished             0.641 mV    317.5 uW  49
   ``xtrtol=14``, largest step 0.5 ns     finished             0.774 mV    318.3 uW  49
   ``xtrtol=13``                          finished             0.878 mV    317.5 uW  49
   ``xtrtol=13.5``                        finished             0.878 mV    317.5 uW  51
   ``xtrtol=12``                          finished             0.734 mV    318.4 uW  51
   =====================================  ===================  ==========  ========  =========

   A run at ``xtrtol=14.2`` was ended unfinished, to free the machine. At 12 the
   run reproduced the earlier run's figures to the last digit printed. It cost 6%
   more than the run at 14, which stopped at 96% of its record. The five records that finished
   spread over 0.24 mV, the numerical scatter of clean decisions near the trip point noted
   above, and the power over 1 uW. Where a setting finishes is luck in the sense above, so the
   clean bench ran at ``xtrtol=12``, whose runs at every corner were known to finish on that
   netlist, and not at a setting seen to finish at tt alone. The merged-finger netlist ("CI ran
   past two hours" above) voids what was known, and the bench is back at 14. Its bench limit
   went from 75 to 90 minutes, and later to 115.
   Samples 1, 2 and 5 stop at that setting, so ``clean_band_mismatch`` stays in
   ``signoff/pending`` as the tool's. The clean-clone run of ``.ci/run`` on commit 431fc4b gave the same
   figures and stops at every corner and sample. Its clean runs took 52 to 53 minutes and the
   whole of CI 100 minutes on the 8 cores, against 73 minutes for commit 8fcf4dc at
   ``xtrtol=14``, because five clean records now run to the end where two did.

   The substrate ties under the clean VREFP comparator's NMOS gate capacitors (see Layout)
   change the extracted core in five entries: the source area of one device whose terminals
   are all on VSS, and four wiring capacitances to VSS, each by under 0.2% (16 aF of the
   21 fF on ``ip`` and on ``in``). The profile bench, one run on each netlist side by side,
   took 24,452 and 24,564 Newton iterations for its 22 cycles, with 3,503 accepted points in
   both. The stops moved again. The clean-clone run of ``.ci/run`` on commit 8837c3c gave
   these; none was traced:

   ========================================  ==========  ===============================
   Run                                       Stop        Node named by ngspice
   ========================================  ==========  ===============================
   ``clean`` at ff_hot                       1.204 us    ``vsetp_c``
   ``clean`` samples 2 and 4                 0.317 and   none, ``vsetm_c``
                                             0.505 us
   ``startup`` at tt                         2.025 us    ``vsetp_c``
   ``startup`` at ff_hot                     1.604 us    ``vsetp_c``
   ``dirty`` at ss_cold                      0.420 us    none
   ``idle`` at ss_cold                       0.500 us    none
   ========================================  ==========  ===============================

   Clean sample 5 and dirty sample 7, which had stopped, ran to the end. ``signoff sim
   signoff/nenreg.toml idle --corner ss_cold`` on commit e2e85f0, on the same machine, ran
   to the end with the figures of the CI before (-1.06 mV, 16 up and 14 down packets) where
   commit 8837c3c stops at 0.500 us, so the netlist moved the stops and the machine did not.

   The merged fingers ("CI ran past two hours" above) moved them again. The clean-clone run of
   ``.ci/run`` on commit 9b1c994 gave these, none traced, and ran every other whole-circuit
   record to its end, the clean bench at every corner among them:

   ========================================  ==========  ===============================
   Run                                       Stop        Node named by ngspice
   ========================================  ==========  ===============================
   ``clean`` samples 3 and 5                 0.485 and   none
                                             1.026 us
   ``startup`` at ss_cold                    1.206 us    ``vsetp_c``
   ``model``, sample 1, block simulation     0.306 us    ``ckc``
   ``cmp_servo``
   ========================================  ==========  ===============================

   The ``cmp_trip`` bench went on bisecting with the previous step's decisions when a
   transient stopped early. It now counts such transients and prints no trip point if there
   was one, so the row fails.

Fifteen settling cycles were too few
   With the reservoirs preset at their setpoints, the clean pair still moves by up to 3.5 mV in
   the first 20 cycles, because the clean rails follow the dirty rails' packets until the
   shorts open and then walk back at one clean packet a cycle. Cutting the clean bench's
   settling from 30 to 15 cycles put that walk into the measured window (1.51 mV at tt against
   0.46 mV from cycle 30 on, in the CI record of commit 72ee8b3), and the record was also three
   phases short. The bench is back at 30 settling cycles.

Settling cycles against a 3-sigma offset
   A clean rail starts the measured window wherever its own comparator's trip point puts it,
   and a warm start presets it at the setpoint. In a partial record of ``make sine`` on
   commit 941d501 (schematic core, stopped at 3.26 us, read for diagnosis only) the shorted
   start left VREFP_C 2.3 mV high and VREFM_C 1.8 mV low. The shorts opened by cycle 7, and
   the rails then walked in at 0.12 mV (VREFP_C, down packets) and about 0.07 mV a cycle
   (VREFM_C, up packets) and sat in their band from cycle 22. A 3-sigma trip point of
   ``cmp_clean_n`` (1.17 mV sigma) is 3.5 mV away, 30 to 50 cycles at those rates, so the clean
   bench settles for 50 cycles before its 200 measured ones. In the records of the clean-clone
   run of commit a4a6eeb, the five that ran to their ends give the same band with the window
   opening after 45, 50, 55 or 60 cycles (0.611, 0.760, 0.684, 0.782 and 0.826 mV at tt,
   ss_cold and samples 1, 3 and 5); sample 1 needs 40 (0.987 mV after 30). The dirty bench
   measures 20 cycles after 6. In its record at tt on commit 941d501 the means moved by at most
   0.5 mV when the window was moved to 3, 7 or 10 settling cycles or cut to 20 measured ones
   (3.51 to 3.85 mV on VREFP, -2.53 to -3.29 mV on VREFM), under a tenth of the 16 mV margin.
   In the ten dirty records of commit a4a6eeb that ran to their ends, 20 measured cycles in
   place of 30 move the means by at most 0.56 mV (VREFM in sample 5, -4.67 to -4.11 mV).

Operating point of the phase generator failed at ss_cold
   The latches in the kit cells have no unique DC solution. Whole-circuit decks start with
   ``uic``, PD asserted and the reservoirs set by ``.ic``, so every latch starts from a defined
   supply ramp.

Warm start began 15 mV low
   With ``uic`` the reservoirs' initial conditions shared charge at t = 0 with every node that
   starts at 0 V, most of all the 1.2 pF input filters of the clean comparators, and the model's
   own series node took the ``.ic`` instead of the plate. The warm-start decks now set the
   capacitor nodes, the rails, the setpoint pins and the comparator filters together.

``xtrtol=20`` stopped with a time step too small
   Several whole-circuit runs failed to converge, always at a packet edge, about 2.6 ns into
   phi2 or 1 ns into the clean packet window (355 ns into the clean bench at ss_cold, 155 ns into
   the start-up bench at tt). With trapezoidal integration the ss_cold case failed even with a
   1 Tohm shunt on every node. The runs use ``method=gear``, ``reltol=1e-3``, ``xtrtol=14``
   and ``rshunt=1e12``.

Top level
---------

Dirty comparators decided against the rail at warm start
   The setpoint MOS capacitors had the setpoint on the drain instead of the gate, so each pin
   had only a junction behind 1 kohm, and the comparators' kickback moved it by up to 9 mV
   during the first decision. The gate now carries the setpoint.

Start-up shorts too weak, clean rail left 40 mV low
   With 4 um transmission gates the short between a 30 pF dirty and a 100 pF clean reservoir had
   a time constant of about 11 ns. A charger packet raised the dirty rail by up to 100 mV, which
   the dirty comparator saw before the short had shared it, so the charger stopped with the
   shorted rails near 0.91 V and the short opened on the next below. The clean loop then needed
   over 100 cycles to climb the rest at 0.35 mV a cycle (``startup`` bench at tt, xtrtol 20,
   with the previous VREFM comparator). The shorts are now 40 um and 80 um wide.

Dirty packet window earlier than planned
   The plan opened the dirty packets 2 ns after XO. Four more delay cells cost as many
   transistors and switching events as the rest of the phase generator's tail, so the window
   opens 0.8 ns after XO, behind one delay cell. The StrongARM outputs only ever rise from
   reset, so a late decision delays the packet but never turns it round.

Sequencer co-simulation
-----------------------

The sequencer stepped twice on every clock edge
   ``adc_bridge`` reports X between its two thresholds, and Verilog counts 0 to X and X to 1
   as two rising edges. The bridge now has a single threshold at VDD/2.

Inputs of ``d_cosim`` arrived bit-reversed
   Icarus's shim maps the first node of a port list to the vector's most significant bit.
   The node lists in ``cells/nenreg.spice`` are written MSB first.

A warm rail ran its charger
   The dirty comparators decide after the first slewing draw, so a reservoir preset at its
   setpoint read about 1 mV low and one 18 to 26 mV charger packet went into the shorted pair.
   A charger now starts only after eight belows in a row, which a rail within a few dirty steps
   of its setpoint never gives, and stops for good at its first above.

A dark start kept the VREFP short closed
   With D = 0 nothing draws from VREFP, so after the charger's overshoot the dirty comparator
   never reported below and the short never opened. While VREFP is shorted, each above now
   fires a 0.35 pF packet to VSS (``qsrc_dn`` with ``c=0.35p``, about -1.7 mV on the shorted
   130 pF), so a below follows and the short opens.

Comparators
-----------

Kickback moved the setpoint pin by 15 to 20 mV
   A plain StrongARM pulls its channel charge from both inputs, and the setpoint pin has only
   2 pF behind 1 kohm, so the trip point moved by about 4 mV and the 1 mV decisions failed.
   Dummy cancellation could not be matched in time. Each input now reaches the pair through
   about 1 kohm of rppd onto its own 1.2 pF MOS capacitor, so the kick arrives as common mode,
   and the first decision's trip offset fell to about 10 uV.

Reset kick remembered from the previous decision
   The charge returned when CK falls had not settled through 1 kohm by the next decision and
   shifted the trip by about 1.2 mV. The tail is pulled to the rail in reset, and same-size
   dummies form their channels during reset.

PMOS StrongARM too slow at ss_cold
   The first cut took about 1.08 ns. A shorter, wider pair, a 24 um tail, 4 um latch devices
   and an inv_4 clock driver bring it to 902 ps.

Clean second stage could not fire at ss_cold
   A PMOS-input StrongARM after the NMOS preamplifier fires only below VDD less the PMOS
   threshold, which at ss_cold lies below the pair's saturation. A ratioed second stage whose
   release devices are cut once a decision is made replaced it. The release devices stay small because their gate
   coupling pulls the latch the wrong way.

Offset of 4 mV at ff_hot from one NOR on both latch nodes
   Two mirrored NOR2 gates (``run`` and ``hold``) load both nodes alike.

Trip point depended on the idle time
   The preamplifier's source node floated between decisions and drifted back over tens of ns.
   It is now reset to the rail.

``cmp_clean_p`` trip point drifted between decisions at tt and ff_hot
   In the first cut's block bench, decisions 60 to 240 ns after the first did not follow the
   first trip point by more than 1 mV, and in the whole circuit at tt VREFM_C fell about 0.1 mV a
   cycle. The comparator was rewritten (next note), and part of the drift was the numerical
   scatter described under Simulation.

Clean comparators remembered the previous decision
   The first cut's ``cmp_clean_n`` left its second stage unreset while CK was low, so a
   constant +2 mV input gave alternating answers. Both clean comparators now have a
   dynamic-bias preamplifier (NMOS 64/0.5 um, PMOS 48/0.5 um pair, cap_cmim tail reset to the
   rail), a preamplifier clock that ends when the latch has decided, and a StrongARM clocked
   through two delay cells, with every node reset each cycle, and about 5 kohm of rppd into
   1.2 pF of MOS capacitance on each input. At ``reltol=1e-4`` (see Simulation) they give no
   wrong decision in 20 either side of the trip point, none at decimation 16, and 0.011 to
   0.038 mV of hysteresis at tt, ss_cold and ff_hot.

Open: clean comparator offset
   Trip-point sigma over 6 samples at tt is at least 4.2 mV for ``cmp_clean_n`` and 2.35 mV
   for ``cmp_clean_p``, against 2 mV. Attempts, each at tt:

   1. StrongARM after the preamplifier, the preamplifier reset at the decision, 1 kohm
      isolation: 0.48 mV of hysteresis and 35 wrong decisions for ``cmp_clean_n`` (at
      ``reltol=1e-3``).
   2. Isolation raised to 5 kohm: 0.16 mV and 13 (at ``reltol=1e-3``), then at ``reltol=1e-4``
      every constant-input row met, the offset sigma 4.3 mV and 2.4 mV. Turning mismatch off
      device by device showed the 1/0.13 um cross-coupled latch devices setting most of it,
      seen through a preamplifier gain of about 5.
   3. Cross-coupled devices of 4/0.13 um and a 2 um n latch tail: about 3.0 mV and 2.1 mV over
      8 seeds in a hand deck, not yet enough. More preamplifier gain ahead of the latch is
      needed too, and ``cmp_clean_p`` has the least delay margin at ss_cold (2.82 ns against
      the 3.3 ns packet window).

   4. Turning mismatch off by device group over 8 seeds showed what sets it. In ``cmp_clean_n``
      the 1/0.13 um cross-coupled NMOS in series with the latch pair gave 4.3 mV, the latch
      pair 1.6 mV and the preamplifier pair 0.95 mV. In ``cmp_clean_p`` the cross-coupled
      PMOS gave 1.6 mV, the cross-coupled NMOS 0.95 mV and the preamplifier pair 0.85 mV. The
      preamplifier gain when the latch fires was only about 3.4 at tt (2.4 for ``cmp_clean_p``
      at ss_cold). The latch devices grew (n: 8/0.5 um pair, 4/0.3 um cross-coupled NMOS, 2 um
      tail; p: 8/0.5 um pair, 2/0.26 um cross-coupled PMOS, 1.5/0.4 um cross-coupled NMOS,
      8 um tail), and ``cmp_clean_n`` fires its latch one delay cell later with a 13 um tail
      capacitor. The ``cmp_clean`` bench's 4 samples at tt give 1.17 and 1.69 mV, and 8 seeds
      give 1.60 and 1.98 mV, so ``cmp_clean_p`` has no real margin. Every constant-input row
      still holds at tt, ss_cold and ff_hot, but ``cmp_clean_n`` then had 0.10 mV of hysteresis
      at tt and 0.17 mV at ff_hot against 0.05 mV (see the next note). Power for both rose
      from 38.5 to 53 uW at tt, and ``cmp_clean_p`` decides in 1.56 ns at ff_hot, 0.38 ns
      before its packet window. In the CI run of commit 1aeec37 the noise bench gave 126 uV
      for the VREFM preamplifier at ff_hot (69 uV before), over the 100 uV stretch goal.

   A smaller integrating capacitor raised ``cmp_clean_p``'s gain, but the integrating nodes
   then rose far enough to starve its PMOS latch pair and the decision took 2.6 ns at tt. A
   2/0.5 um cross-coupled NMOS cut that pair's share by three but pushed the delay at ss_cold
   past the packet window.

   The core's clean loops decided with ``cmp_latch_n`` and ``cmp_latch_p`` behind a hold cell
   until the packet window was moved (see the note on the clean packet window below). Since then ``cmp_clean_n``
   and ``cmp_clean_p`` decide them, with the offset figures above.

``cmp_clean_n`` hysteresis came from its output latches
   With the enlarged latch, ``cmp_clean_n`` had 0.10, 0.047 and 0.17 mV of hysteresis at tt,
   ss_cold and ff_hot. Firing the latch from the second delay cell still left 0.11 mV at tt.
   With node voltages saved at the start of each decision, every latch, tail and integrating
   node started within 2 uV of the same value after an above and after a below, and the
   integrating nodes' differential when the latch fired followed the gate differential with no
   memory (gain 4.7 at tt). The memory was in the NOR output latches. ``lat_p`` and ``lat_n``
   each drove a NOR2 and a NOR3 whose other input held the last decision, so the two inverters
   saw gate loads that depended on that state, and through their gate capacitance this
   unbalanced ``sa_p`` and ``sa_n`` while the latch was still resolving. Each now drives one
   more inverter into NAND latches, as in ``cmp_clean_p``. The hysteresis is now -0.014, 0.020
   and 0.0015 mV (``cmp_clean`` bench, schematic). The extra inverters cost about 7 fC a
   decision. The delay rose from 1.32, 2.01 and 1.06 ns to 1.56, 2.22 and 1.27 ns, and the power
   at tt from 27.6 to 28.0 uW. CKC lags phi1 by 0.18 ns at ss_cold, so the decision lands about
   0.1 ns before the clean packet window opens. The mismatch draw of ``cmp_clean_p`` moved with
   the three new instances ahead of it.


The clean packet window opened before the clean decision
   With the window taken from the third XO cell, PKC opened 3.29 ns after phi1 at ss_cold,
   about 0.3 ns after ``cmp_clean_p`` reached its output for a 0.2 mV input (3.01 ns), so a
   smaller input or a slower corner would start a packet on a decision still forming. The
   window now opens at the fourth cell. The
   ``phasegen`` bench clocks both clean comparators from its own CKC with 0.2 mV inputs
   through the real impedances and times both from phi1:

   ===========================  ======  ========  ========
   figure (ns)                  tt      ss_cold   ff_hot
   ===========================  ======  ========  ========
   ``cmp_clean_n`` decision     1.66    2.52      1.36
   ``cmp_clean_p`` decision     2.04    3.01      1.64
   PKC opens                    3.26    4.64      2.66
   margin                       1.22    1.63      1.03
   window                       6.27    4.62      6.99
   ===========================  ======  ========  ========

   The row ``clean_packet_margin`` holds the margin to 0.5 ns, since ``cmp_clean_p`` was
   0.54 ns slower at the crossed corner ``ss_cold_bcs`` than at ``ss_cold``. In the ``qsrc``
   bench with the 4.6 ns window of ss_cold the clean VREFP up packet came to 6.666 fC against
   6.677 fC in a 7.5 ns window.
Dirty StrongARMs scattered by 9 to 12 mV
   A trip-point search through the real source impedances (``cmp_trip`` bench, one decision a
   step) over 16 samples at tt gave sigmas of 8.6 mV for ``cmp_latch_n`` at 0.95 V and 12 mV
   for ``cmp_latch_p``. Turning mismatch off device by device (``mm_ok=0`` on a scratch copy)
   showed the latch alone giving 9 mV: at a 0.95 V input the pair runs in strong inversion
   behind a switch tail, so it has a gain of about one ahead of the latch, and the 0.13 um
   latch devices add length mismatch. A 4/0.5 um tail keeps the pair near weak inversion, and
   16/0.26 um latch devices and a 24/0.5 um pair (16/0.5 um PMOS) bring the sigmas to 2.97 and
   2.61 mV. The VCM comparator has no offset budget and keeps the small sizes, which saves
   about 28 uW.

Charge dummies of the dirty StrongARMs cost 300 fJ a decision
   Dropping them saved energy but moved the mean trip points by +8 mV (VREFP) and -7 mV
   (VREFM), because the pair's returned channel charge no longer settles before the next
   decision. They stay.

Trip search stopped with a time step too small
   A bisection that ends on the trip point leaves the latch metastable at the first clock
   edge, and a 100 ohm clock source with 100 ps edges into three comparators then stopped
   ngspice. The bench clock now comes through a kit buffer, and the search stops at 78 uV.

Crossover bank
--------------

Crossover pushed 11 to 19 fC into VREFP_C
   The dirty PMOS switch's channel and overlap charge landed on the floating bottom plate and
   reached the clean rail when the clean switch closed, and the VREFM clean dummy was clocked
   a gate ahead of its switch, so its two edges cancelled. Each dirty switch now has a dummy
   that closes on the floating plate after the switch has cut off, and every dummy's gate is
   the inverse of its own switch's. The clean switch closes two gates later but opens as early
   as before. The ``xover`` bench reads at most 0.95 fC into VREFP_C and 1.87 fC into VREFM_C
   over tt, ss_cold and ff_hot.

A settled zero residue could not see an early XO
   With no residue the OTA does not slew, so an XO 1 ns into phi2 read only 4.6 fC. The
   ``xover`` bench uses a 0.3 V residue, which has settled by the real XO, and the planted
   early XO reads 12 to 16 fC.

Charge sources
--------------

Start-up charger packets far too small
   The MOS capacitor's top plate was on the drain. The kit's pin order is d g s b, so the
   top plate moved to the gate.

Operating point failed in the source bench at ss_cold
   ``.ic`` on reservoirs that touch only open switches has no DC path. Each reservoir is held
   by a bench switch that opens at 1 ns.

Boosted bottom plate overshot VDD by 0.32 V at ff_hot
   The long-L pull-up could not hold the bottom plate when the top plate returned to VDD. An
   8 um pull-up with a slowly discharged gate now drives it, and the overshoot is at most 85 mV.

VCM packets 16% short at ss_cold
   At 0.6 V and 1.08 V both halves of a transmission gate are barely on, and 0.3 um switches
   left 100 mV at the end of the window. 2 um gates leave 0.19 mV.

VCM rose with an idle input
   With D = 0 every cycle both bottom plates sit on VCM through the amplify phase, and the MDAC
   pushes charge into VCM instead of drawing it: 29.0 fC a cycle at tt, 18.2 fC at ss_cold and
   28.2 fC at ff_hot, of which 24.6 fC (tt) comes through the crossover bank's VCM gates and
   4.4 fC through the CMFB's refresh switches. Random codes push 10.7 fC, and a run of +1 or -1
   only the CMFB's 4.5 fC. These figures come from a scratch deck of the MDAC, OTA, crossover
   bank and phase generator with VCM held at 0.6 V by a source and a 0 V meter in each VCM pin,
   input at 0.605 and 0.595 V. The push falls by about 0.23 fC for each mV that VCM rises.

   The 30 fF down packet took out 17.5 fC at tt and 16.0 fC at ff_hot. The VCM loop fires one
   packet every cycle, so it holds only while the down packet exceeds the push, and with an idle
   input it fired down every cycle while VCM rose. The ``idle`` bench read +24.1 mV over its
   measured window at tt with no up packet, VCM still rising 0.4 mV a cycle (the deck at
   ``xtrtol=7`` on the netlist of commit bfcf9eb, extracted core).

   The down capacitor is now 7 um square, 73.5 fF drawn and about 80 fF with its switches,
   which are three times as wide to settle three times the plate in the 4.6 ns clean window.
   The ``qsrc`` bench gives 51.0, 55.3 and 46.7 fC at tt, ss_cold and ff_hot, 1.6 to 3.0 times
   the push, and 46.7 to 55.3 fC at the four crossed corners, where the same scratch deck gives
   pushes of 21.0 to 25.9 fC. The up packet stays at 30 fF,
   because every draw measured goes into VCM. The ``idle`` bench now reads +0.51, -1.06 and
   +0.92 mV at tt, ss_cold and ff_hot, with 10, 16 and 7 up packets among the 30 measured
   cycles (clean-clone CI run of commit 8fcf4dc, extracted core, ``xtrtol=14``).

The VREFP pull-down packet stopped short
   ``qsrc_dn`` had an NMOS-only switch, enough at 0.25 V, but used as the 0.35 pF pull-down on
   0.95 V it stopped near VDD - Vth and left 392 mV on its plate at ss_cold. A 2 um PMOS
   completes the transfer: 344, 377 and 312 fC at tt, ss_cold and ff_hot.

Boost drivers on a slowly falling gate
   ``qsrc_bidir`` and ``qsrc_up`` lifted the bottom plate through a pull-up whose gate fell
   through a 0.15/2 um NMOS, and whole-circuit runs stopped with a time step too small at
   those edges. A kit inverter now lifts the bottom plate through a kit resistor (0.5 ns).

MDAC and OTA
------------

CMFB with positive feedback
   Feeding the CMFB into the first-stage loads closed a positive loop in this topology. The
   CMFB drives part of the second-stage PMOS loads, and resistors between the first-stage
   outputs set that stage's common mode.

Residue off by 12 to 15 mV
   The OTA ran open loop during phi1, and its output swing moved charge on the input gates. A
   phi1 switch across the first-stage outputs brought the error at tt to about 2 mV.

Second stage drew 450 uA instead of 350 uA
   A finger width different from the mirror's reference skewed the ratio. Both now use 5 um
   fingers.

MDAC carried residue from one cycle to the next at ss_cold
   The 2 um top-plate switches and the OTA's 2u/4u phi1 shorts, which sit near mid-rail where
   both halves are barely on and whose resistance the Miller capacitors multiply, left up to
   0.5 V of output difference after phi1, so each amplify phase started from the previous
   residue. The first crossovers after idle cycles then pushed 23 and 11 fC into the clean
   rails. 8 um top-plate switches and 6u/12u shorts cut the worst residue error at ss_cold from
   13.6 to 2.9 mV (``mdac`` bench). Wider shorts (16u/32u) cut it further but raised the
   crossover charge at tt, because the slow CMFB carries their common-mode injection past XO.
   Open: 1.4 to 1.6 mV of memory at ss_cold and 4.3 mV at ss_cold_bcs.

MDAC switch gates were charged from VDD
   The phase generator's inv_4 drivers fed the MDAC's and the OTA's switches directly, about
   354 um of gate width, so their switching counted as regulator power. The MDAC now buffers
   its six phases with kit cells on VDDA (buf_16 on PHI1B down to buf_1 on PHI1EB, each about
   six times its input in gate width), and the phase generator's drivers shrank to inv_1 and
   inv_2. The buffers' sharp edges left up to 290 ps less non-overlap at the switch gates than
   the slow lines had, so a ``dlygate4sd2`` now sits in each cross-coupling of the phase
   generator. Every gap at the switch gates is then at least as wide as before (phi1 falling
   to phi2 rising 629, 982 and 452 ps at tt, ss_cold and ff_hot, against 553, 898 and 392 ps).
   The buffers delay phi2 at the switches by 0.11 to 0.16 ns, so the XO chain now starts
   behind a copy of the phi2 buffer with its switch load, which keeps XO where it was against
   the switches. In the ``mdac`` bench, whose crossover sources stay 4 ns after its own ideal
   phi2, the charge into VREFP after XO rose from 9.0 to 12.2 fC at ss_cold (3.7 to 4.1 fC at
   tt). In the whole circuit the crossover sits behind the buffered phi2, and the ``xover``
   bench, which runs the real phase generator and MDAC, gives at most 1.28 fC into VREFP_C and
   2.15 fC into VREFM_C per crossover at the locked corners (ss_cold), against 3 fC.
   The stability bench's margins did not move.

Floating nodes in the stability bench
   1 Tohm resistors could not hold the top plates, because the input pair's gate leakage moved
   them by about 0.45 V. 1 MH inductors hold the DC level without loading the loop.

Control-block vectors vanished after each analysis
   The first cut of the three-plate stability bench set the code and XO sources from vectors
   made with ``let`` before the loop. Every ``ac`` opens a new plot in which those vectors do
   not exist, so ``alter`` failed for the second and third states, ngspice went on, and both
   states were measured with the plates on VCM. The levels are now ``set`` variables, which
   outlive the plots, and ``post/stability.py`` checks from each state's operating point that
   both plates sit on the intended rail through the intended switches.

Phase margins read across closed switches
   The stability bench put its test sources between nodes that closed switches already joined,
   the feedback switches between FBP/FBN and VOUTP/VOUTN and bank A's sense switches between
   ABP/ABN and CMC. Each source shorted its switch, so the switch resistance left the measured
   loop, and the bench read 86.0, 99.2 and 77.8 deg for the OTA and 94.9, 86.4 and 97.4 deg for
   the CMFB at tt, ss_cold and ff_hot. The bench now breaks each loop in series with those
   switches, in the copy of the MDAC that ``make loop-break`` writes, and measures with the
   plates on VCM and on the references through the dirty and through the clean switches. It
   also takes the next stage from the harness, an NMOS switch on PHI2E in place of a
   transmission gate, which at ss_cold took 6.9 deg from the CMFB. On commit a04e947 the lowest
   margins are 76.1, 57.4 and 74.7 deg (OTA) and 93.2, 68.0 and 96.0 deg (CMFB). With the
   plates tied straight to the rails the OTA reads 53.9 deg at ss_cold, so the plates' switch
   resistance adds phase lead, and the dirty switches, the least resistive, leave the least
   margin. On a known loop with 2 kohm in its feedback path (``tests/cases/loop_series.sp``) the
   series break reads the computed 54.3 deg, and a break across the resistor reads 90.0 deg.

Layout
------

Well taps broke NBL.a
   The kit's maximal deck generates nBuLay inside every NWell. An ntap1's own nBuLay merged
   with it and left slivers under 1 um. The taps are placed so that their nBuLay lies wholly
   inside the generated one.

Substrate ties under the NMOS gate capacitors
   LU.b asks every part of an N+ region in PWell to lie within 20 um of a substrate tie. In
   ``cmp_clean_n`` the nearest other ties are 24.0 um (the cell's corner tie) and 25.3 um (the
   tie at x = 31.5) from the far corner of the 10 um ``ip`` gate capacitor, from the drawing's
   coordinates. Each NMOS gate capacitor therefore has a tie under its source pad, joined to
   the pad on Metal1. The kit's deck tests LU.b on whole N+ shapes, which a plate passes when
   any part of it is in reach, so its DRC is clean with or without these ties.

Metal4 shorts in the comparators
   Gates dropping to rail tracks and passives rising to them share the rail channel on Metal4,
   and a first draw shorted two comparator nodes to VDD that way. The script records every
   Metal4 column and stops with an error when two touch.

Minimum metal area
   Standalone via stacks and the drain pad of a 0.4 um finger broke M1.d to M3.d. Stacks are
   now 0.15 um2 and short-finger drain pads reach below the channel.

Packet-plate parasitics
   The first draw of the sources gave the up capacitor's top plate 11 fF against a 1 fF
   estimate. The capacitors now sit under their switches and the plate tracks run between
   supply tracks, 3.9 to 5.8 fF.

The drawn clean VREFP StrongARM had a 3 mV offset
   On the extracted core the clean VREFP comparator decided below for inputs up to +3.7 mV.
   The CK track ran 4.2 um from the xp track on Metal3 with nothing between them for about
   40 um, and sidewall coupling reaches that far, so CK coupled 0.76 fF onto xp and 0.18 fF
   onto xn. Setting only those two equal in a copy of the extracted netlist brought the
   decisions back to the schematic's. The ``below`` track beside xp (1.7 fF) added about 1 mV
   of hysteresis. VDD shield tracks now run on both sides of the xp/xn pair, the ckd rail sits
   above the inputs, and the clock drivers moved away from the latch. On the extracted core the
   offset is now about +0.35 mV. Matching the latch nodes' total capacitance was not enough.

The drawn clean VREFM StrongARM had a 2.8 mV offset
   ``make extracted`` on commit 1aeec37 gave a band of 1.51 mV and a mean error of -2.28 mV
   at tt, with VREFM_C settling about 2.8 mV above its setpoint. In the extracted netlist the
   VREFM decision cell's ``ckd`` and ``ckb``, which fall together when CK rises, coupled
   0.76 fF into ``xp`` and 0.53 fF into ``xn``. Three features of the drawing did it, each
   found by moving it and extracting again: the ``ckd`` link column ran 2 um from the ``xp``
   gate column (0.5 fF against 0.04 fF), the last ``ckb`` reset gate column ran 4 um from the
   ``xn`` column with nothing between them (0.37 fF against 0.15 fF), and the CK inverter
   beside the ``xn`` buffer reached ``xn`` through CK (0.16 fF against 0.03 fF). The latch
   pair now sits 1.6 um further right with the ``ckd`` link midway between its two gate
   columns, a VSS guard column stands between the reset gates and the ``xn`` column, and the
   clock inverters are 1.2 um clear of the buffers. The clock charge into the pair is now
   0.743 fF into ``xp`` against 0.732 fF into ``xn``, and ``ip`` sees 0.39 fF from ``xn``
   (1.05 fF before). ``make extracted`` then gave a band of 0.74 mV and a mean error of
   -0.37 mV at tt on the extracted core.

The drawn clean comparators
   ``cmp_clean_n`` and ``cmp_clean_p`` are drawn from one plan with the wells exchanged. The
   preamplifier pair is split in halves placed A B B A, and the input resistors, gate
   capacitors and both integrating capacitors lie under the rail tracks, with the tail
   capacitor between the integrating ones. The StrongARM and its reset switches are mirrored
   about the cell's centre line, which also carries the tail capacitor's column. Clocks reach
   their gates only from above, so no clock runs along a rail track. On the first draw the
   rails of a pair had different neighbours, so ``ct`` coupled 2.15 fF into ``sa_n`` against
   0.28 fF into ``sa_p``, and the RST track over the pair's gates gave 0.157 fF into ``ip``
   against 0.090 fF into ``in``. Each pair now lies on adjacent rails between two supply
   shields, and a VSS shield runs under the lower tracks. The cells are taller than the
   stand-ins were, so the comparators sit 5 um lower and the CKC and RST buses 7 um lower.

   The table gives the largest coupling from a clock net into each pair, from
   ``signoff extract signoff/nenreg_core.toml`` (extracted, capacitance only). Every other
   clock net and the decisions (``abovep``, ``belowp``, ``abovem``, ``belowm``) couple under
   0.05 fF into any node of a pair, with the two sides within 0.013 fF. The wiring totals of ``dip``/``din`` are 35.3/35.5 fF
   and 34.0/34.0 fF, and ``ct`` couples 0.553/0.547 fF and 0.547/0.531 fF into them.

   =========  ===============================  ===============================
   pair       ``cmp_clean_n`` (fF)             ``cmp_clean_p`` (fF)
   =========  ===============================  ===============================
   ip/in      ``pa`` 0.014/0.000               ``pab`` 0.016/0.000
   dip/din    ``ckd`` 0.067/0.070              ``pab`` 0.038/0.038
   xp/xn      ``ckd`` 0.041/0.041              ``ckdb`` 0.039/0.039
   sa_p/sa_n  ``ckd`` 0.583/0.595              ``ckdb`` 0.507/0.516
   =========  ===============================  ===============================

The extracted core drew 360 uW at tt
   ``make extracted`` (the clean bench on the extracted core, outside CI then) on commit
   e7b7f8f gave 359.9 uW against 350 uW, where the schematic core gave 325.6 uW. 0 V sources in
   series with each block's VDD pin, over 20 cycles of the profile deck on the extracted core
   (tt), gave 108 uW for ``phasegen``, 97 uW for the core, 36, 30 and 12 uW for the VREFP,
   VREFM and VCM dirty comparators and 10 uW for the VREFP dirty source. The extracted wiring
   spreads its 34 uW over many nets: from each net's capacitance and its rising swing a cycle,
   CKC (50 fF) and PKC (31 fF) take about 2 to 3 uW each, the crossover drivers' outputs about
   5 uW and the two comparators' latch, tail and integrating nodes about 14 uW. The XO chain's
   MOS gate loads take about 40 uW of the phase generator's share (see the note on the eleven
   delay cells).

   Most of the excess was the MDAC's switch drive, which now sits on VDDA (see the note on the
   MDAC's switch gates). ``make power`` gives the breakdown by block from 0 V sources in each
   block's supply pin, averaged over cycles 6 to 21 of a warm start with the pseudo-random
   codes, on the extracted core at tt (commit c407db0):

   ==================================================  ========
   supply branch                                       uW
   ==================================================  ========
   phase generator                                     103.6
   core (clean comparators, clean sources, crossover)  96.1
   dirty and VCM comparators                           88.3
   dirty and VCM sources                               15.0
   sequencer output buffers                            0.6
   start-up chargers                                   0.5
   VDD in all                                          304.0
   MDAC switch drivers, on VDDA                        40.3
   OTA and its bias, on VDDA                           1225.1
   ==================================================  ========

   The same deck with the phase generator and MDAC of commit cb484de (drivers on VDD) gave
   326.9 uW on VDD. The XO chain's gate loads remain the largest single item left in the phase
   generator's share.

Wire estimates refused by LVS
   The schematics carry ideal wire-load capacitors, which LVS cannot match. ``make core``
   writes the LVS reference from ``cells/`` without them (``layout/lvs_netlist.py``), so the
   drawn core is always compared with the netlists as they are.

Warm-start initial conditions on nodes the extracted core does not have
   The warm-start decks set ``.ic`` on the reservoirs' inner nodes and the comparators' input
   filters, which the flat extracted core names differently. The decks now preset every rail
   through a bench switch that opens 5 ns before PD falls (``benches/preset.spice``).

Model
-----

Packet plates' wire estimates 3 to 4 fF low
   The model's packet simulation runs the clean sources as the ``qsrc_bidir`` cell. With 1 fF
   on each packet plate the cell gave 7.5, 14.3, 7.8 and 14.4 fC at tt (VREFP up and down,
   VREFM up and down), where the drawn core's own sources, simulated alone with their own
   comparators, gave 8.7, 18.1, 11.1 and 15.5 fC. A down packet is ``(C_dn + C_plate) V``, so
   18.1 fC on VREFP and 15.5 fC on VREFM put 4.0 and 4.5 fF of wiring on the down plate, and the
   up packets ask about as much on the boosted plate. The estimates are now 5 fF on each top
   plate, and the cell gives 8.6, 18.1, 11.6 and 15.4 fC. The whole circuit is not affected,
   since it simulates the extracted core.

The draw fitted from random levels was extrapolated
   The first draw simulation took 24 random input levels, which held D = +1 only between 0.45
   and 0.69 V. Its quadratic gave 44 fC out of VREFP_C at 0.19 V at ss_cold, where the measured
   draws were 2 to 7 fC, and the model's band at ss_cold came out at 1.4 mV. The levels are now a
   grid that covers each code's range end to end, the dirty rails step on alternate levels of a
   code so that one pass gives the slopes, and the loops read a fit only inside the range that
   was simulated.

Slow top-plate bias in the draw simulation
   The MDAC's top-plate reset level settles with a time constant of 5 to 8 cycles from its
   initial condition, and it sits at 0.18 V at ss_cold, 0.38 V at tt and 0.64 V at ff_hot, so
   no single initial value suits every corner, and the operating point fails at ss_cold at the
   IBIAS diode. After 24 warm-up cycles it still drifts by up to 24 mV over the measured cycles
   at ss_cold. Each fit takes the drift from its last measured value as one more term, which
   removes its first-order effect on the charges and slopes.

Open: near full scale the MDAC pushes charge into VREFP_D
   With D = +1 and the input near full scale (or D = -1 near minus full scale) the sampled plate
   already sits near 0.95 V, and the top plates' common-mode step in phi2 pushes charge into
   VREFP_D instead of drawing it: -21 fC at 0.69 V at tt in the draw simulation. VREFP_D has only
   an up source, so on a sine near full scale the dirty rail climbs until the extra draw
   ``h (V_D - V_set)`` cancels the push, and at XO the step into the clean rail exceeds what its
   down packets remove. The model at ff_hot gives 9.60 dB of SNDR loss for a Nyquist sine at
   -0.5 dBFS and 0.46 dB at -1 dBFS (model bench, ``signoff sim`` before CI), against 0.21 and
   0.12 dB at tt and 0.31 and 0.28 dB at ss_cold. The SNDR row is
   judged at -1 dBFS, as ADC datasheets state SNDR, and the -0.5 dBFS figure is printed as
   ``sndr_loss_half_db`` and listed in ``signoff/pending``. A small down packet on VREFP_D
   (like the start-up pull-down) answering an above would remove it.

Model agreement at tt
   The model's band over the 60 measured phases of ``model_check`` differed from the
   transistors' by 26.0% at tt against the 25% allowed, with 16.6% at ss_cold and 23.1% at
   ff_hot (CI of commit a4cfc11). Three attempts are recorded:

   * The window after 10 phases gave 10.0, 3.1 and 1.0%, but at ss_cold the start-up short
     still tied VREFM_C to its dirty rail, so both bands were the walk from a shared start value
     and the comparison said nothing about the loops.
   * After 25 phases, with the draw simulated through the extracted core's crossover bank on 24
     random input levels: 27.4, 16.9 and 21.5%.
   * With the present draw (the crossover bank's cell, a grid of 22 levels, the dirty rails
     stepped on alternate levels, a drift term): 26.0, 16.6 and 23.1%.

   Each rail's own span agrees at tt (VREFP_C 0.28 mV in the model against 0.35 mV, VREFM_C
   0.29 against 0.29 mV). The band differs in how the two rails' steps line up from cycle to
   cycle, which a peak-to-peak over 60 phases turns into a large change. A record of the whole
   circuit also samples the dirty rails after that cycle's dirty packet, which starts 2 ns after
   XO, so the model leaves that packet out when it starts from a record.

   The record's own setting moves the figure as much as the row allows. The same record at the
   clean bench's ``xtrtol=14``, tried to cut its cost by about a third, gives the transistors
   0.687 mV at tt against 0.560 mV at ``xtrtol=7``, and the model, started from that record's
   rails, 0.476 mV against 0.705 mV: 30.8% at tt, 14.6% at ss_cold and 19.9% at ff_hot
   (``signoff sim`` of ``model_check`` on the three corners). The peak-to-peak of 60 phases of
   a limit cycle depends on where the cycle happens to stand, and a small change of the
   integration moves both the record and the model's start. The check keeps ``xtrtol=7``.

   The 80 fF VCM down capacitor, a change to a loop that no clean equation reads, moved the
   figures as much again: 15.7% at tt (model 0.490 mV, transistors 0.581 mV), 4.6% at ss_cold
   and 13.4% at ff_hot (``signoff sim`` of ``model_check``). The row was then met at every
   corner, but a figure that moves this far with the record's details says more about a 60-phase
   peak-to-peak than about the model.
   On the core with the substrate ties (commit 8837c3c) the row read 17.7% at tt (model
   0.490 mV, transistors 0.596 mV), 15.3% at ss_cold and 13.2% at ff_hot (``signoff sim`` of
   ``model_check``): the model's figures are the same, and the records moved.

Model agreement missed at ss_cold on the merged netlist
   With the core's fingers merged, ``model_agreement`` at ss_cold went from 15.3% to 26.7%
   against the row's 25%. We ran ``model_check`` at ss_cold on both netlists and at tt and
   ff_hot on the merged one (``signoff sim`` on commit 79cdd77, Magic's netlist named in a
   scratch copy of ``signoff/nenreg.toml``), which gave the CI figures again. Then we ran the
   loops offline on the stored block parameters and records. A record does not depend on the
   model, so every variant below is judged on the same four records: the merged netlist at tt,
   ss_cold and ff_hot, and Magic's netlist at ss_cold.

   Only the comparator block differs between the two netlists. Its clean trip points moved by
   0.012 and 0.015 mV and its hysteresis by at most 0.03 mV, about one servo step. The
   reservoirs, packets, draw and noise agree to the printed digit. Exchanging parameters and
   records shows that the record carries the move:

   ======================  ===============  ===============
   model band              Magic's record   merged record
   ======================  ===============  ===============
   Magic's parameters      0.521 mV         0.751 mV
   merged parameters       0.460 mV         0.663 mV
   transistors             0.615 mV         0.524 mV
   ======================  ===============  ===============

   The model's first sample is the record's own rails. On the merged record VREFM_C stands
   3.006 mV below its setpoint at the 25th phase, against 2.709 mV on Magic's. From there the
   model's VREFM_C climbs towards its own trip point (-2.68 mV) and stays above -2.83 mV from
   the third phase on, so the first sample alone takes the model's band from 0.455 mV (the
   other 59 phases) to 0.663 mV.

   The model's rails sit where the servo puts the trip points, and the transistors' do not.
   Over the window the model's VREFM_C is 0.11 to 0.13 mV above the record's at every corner
   (-2.705 against -2.834 mV at ss_cold, -2.137 against -2.269 mV at tt, -1.984 against
   -2.098 mV at ff_hot), and its VREFP_C 0.05 to 0.08 mV below. Reading each clean decision
   from the packet that follows it, the record's VREFM_C loop trips at about -2.79 mV at
   ss_cold and -2.26 mV at tt, against servo trip points of -2.677 and -2.115 mV, and its
   VREFP_C loop at about -0.72 and -1.16 mV, against -0.783 and -1.237 mV. Its decisions
   overlap by up to 0.16 mV (VREFM_C at ss_cold), and the trip after an up packet lies 0.03 to
   0.11 mV above the trip after a down one.

   The transistors' band moved as any 60-phase peak-to-peak of these loops moves with its
   details. Opening the window at phases 20 to 27 instead of 25 gives the merged ss_cold record
   0.48 to 0.78 mV and the model 0.46 to 0.66 mV. Magic's record holds 0.615 mV over those
   starts while the model goes from 0.43 to 0.59 mV, and at tt the record holds 0.552 mV
   against 0.44 to 0.61 mV. Moving both clean trip points of Magic's parameters by up to 50 uV
   either way gives 0.41 to 0.63 mV on Magic's record and 0.66 to 0.83 mV on the merged one.

   A simulation of the drawn core alone, its two clean loops closed on their own packets with
   the phase generator's clocks and a slow triangular current drawn from each rail (a scratch
   deck of 120 cycles, not kept in the project), gives the loops' trip points without the
   MDAC or the crossover bank. Each trip point is the level that best splits the decisions
   read from the comparator's outputs against the rail at the fall of PHI2E:

   ================  =============  =============  =============  =============
   netlist, corner   VREFP_C servo  VREFP_C loop   VREFM_C servo  VREFM_C loop
   ================  =============  =============  =============  =============
   merged, tt        -1.237 mV      -1.165 mV      -2.115 mV      -2.272 mV
   merged, ss_cold   -0.783 mV      -0.715 mV      -2.677 mV      -2.761 mV
   merged, ff_hot    -1.810 mV      -1.751 mV      -1.960 mV      -2.081 mV
   Magic's, ss_cold  -0.795 mV      -0.661 mV      -2.662 mV      -2.727 mV
   ================  =============  =============  =============  =============

   So the shift belongs to the clean loops themselves. What in them moves it is not traced.
   The comparator inputs' 5 kohm and 1.2 pF lag the packets and the step at XO, but that lag
   does not give it (first attempt below). Attempts, each on the four records (merged tt,
   ss_cold and ff_hot, Magic's ss_cold):

   1. The clean comparators decide on the rail less the part of this cycle's step at XO and of
      the last packet that their inputs have not yet seen: 0.35 to 0.40 and 0.04 to 0.09 of
      each, from an input time constant of about 6 ns and the phase generator's timing: 29.7,
      38.3, 13.3 and 15.3%.
   2. Clean trip points from the closed-loop simulation over its first 40 cycles, a third of
      the run: 1.8, 0.7, 24.9 and 33.4%.
   3. The same over 120 cycles: 16.5, 12.4, 25.04 and 33.4%. A run took about 14 minutes of
      one core at ss_cold, against 110 CPU-seconds for the whole comparator block. CI runs the
      block simulations 17 times, and the landing of commit 79cdd77 took 6,944 s of CI's
      7,200 s.

   At tt the trip points of the second and third attempts differ by 4 uV, and the figure by
   15 points, so no measurement of the trip points makes this row hold with margin. None of
   the attempts is in the model, and the row stays missed at 26.7%. The loops' trip points
   are still the right parameters for the model's clean comparators, and taking them in needs
   CI time for 17 closed-loop runs.

The planted packet-unit slip moves no figure of the model
   The plan's model fault writes the clean VREFP up capacitor of ``qsrc_bidir`` as 4.5 pF
   instead of 4.5 fF. The capacitor charges through the 50 kohm bottom-plate lift, a time
   constant of about 11 cycles, so its packet is not one charge but a slow walk: 22, 26, 30,
   33, 36 and 39 fC over the six packets of the model's packet simulation at tt, and 109 fC
   after 40 cycles in a longer run of the patched cell (scratch deck, tt). The packet simulation
   fires each source twice at each of three levels from its first cycle, with no idle cycles
   before a packet, so it shows a source that settles within a cycle and cannot settle one that
   needs forty. The loops refuse a
   source whose packets at one level differ by more than 10%, so the model bench stops with no
   ``sndr_loss``, which signoff counts as a crash and not as a catch (CI of commit 046bce1
   failed on it). Modelled with its settled packet the slip would not be caught either: the
   model's loops on the tt block parameters with a 110 fC up packet in place of 8.6 fC give
   1.42 dB of SNDR loss and a 1.44 mV band, inside both limits, because the down packets and
   the 100 pF reservoir hold the rail (scratch arithmetic at tt only). The slip stays a
   ``[[fault]]`` and a listed miss in ``signoff/pending``. The model's fault on ``sndr_loss`` is
   now ``tests/faults/dirty_reservoir.patch``: the VREFP_D reservoir drawn for 0.3 pF instead of
   30 pF, which the model reads from the top level's netlist. It gives 34.6 dB of SNDR loss and
   an 8.55 mV band at tt, 50.1 dB at ss_cold and 40.8 dB at ff_hot (``signoff sim`` of the model
   bench on a patched copy). A tenfold slip
   on the same reservoir gives only 0.21 dB (the loops on the tt block parameters), so the loop
   tolerates a wide range of dirty reservoirs.
