Design notes
============

Failures met while building the first cut, each with its cause and fix. Figures are from the
block benches named, on the schematic, unless a note says otherwise.

Simulation
----------

Whole-circuit runs crawled at a 20 ps step
   ngspice takes the print step of ``tran`` as its largest step, so ``tran 20p`` forced
   1,000 points a cycle even while nothing switched. The decks now give a 0.1 ns print step
   and a 1 ns largest step.

XSPICE tightened the time step for the whole circuit
   With any A device in the netlist ngspice lowers ``trtol`` from 7 to 1, which tripled the
   points of a cycle. The decks set ``xtrtol``, the override that ngspice reads, to 20. The
   switched-capacitor charges that the rows measure are end-of-phase values, which a looser
   truncation limit hardly moves.

``reltol=1e-4`` doubled the cost of every cycle
   The phase generator alone took 3,084 points for 100 ns at ``reltol=1e-4`` and 1,185 at
   ``1e-3``. All runs use ``1e-3``.

Open: time step too small at ss_cold in the clean bench
   The clean bench at ss_cold stopped at 1.525 us (cycle 76), about 1 ns into the clean packet
   window, with ``xtrtol=7`` and ``reltol=1e-3`` in the CI run of this landing. Every such stop
   seen so far fell at a packet edge of ``qsrc_bidir`` or ``qsrc_up``, whose boost drivers have
   a 0.15/2 um pull-down on a slowly falling gate. The cause is not found yet.

Open: time step too small on the IBIAS node in a mismatch sample
   The fourth mismatch sample of the clean bench at tt stopped at 3.26 us with ngspice naming
   node ``ibias``, which the harness drives from an ideal 20 uA source straight into the OTA's
   diode-connected NMOS. A bias line with some capacitance, as on a chip, is the first thing to
   try.

Operating point of the phase generator failed at ss_cold
   The latches in the kit cells have no unique DC solution. Whole-circuit decks start with
   ``uic``, PD asserted and the reservoirs set by ``.ic``, so every latch starts from a defined
   supply ramp.

Warm start began 15 mV low
   With ``uic`` the reservoirs' initial conditions shared charge at t = 0 with every node that
   starts at 0 V, most of all the 1.2 pF input filters of the clean comparators, and the model's
   own series node took the ``.ic`` instead of the plate. The warm-start decks now set the
   capacitor nodes, the rails, the setpoint pins and the comparator filters together.

``trtol=20`` stopped with a time step too small
   Several whole-circuit runs failed to converge, always at a packet edge, about 2.6 ns into
   phi2 or 1 ns into the clean packet window (355 ns into the clean bench at ss_cold, 155 ns into
   the start-up bench at tt). With trapezoidal integration the ss_cold case failed even with a
   1 Tohm shunt on every node. Gear integration with the same shunt (``rshunt=1e12``, which
   leaks 0.02 fC a cycle from a clean rail) passed it, so the runs use ``method=gear``,
   ``reltol=1e-3``, ``rshunt=1e12`` and ``xtrtol=20``. ``xtrtol=7`` also converged, at about
   twice the cost.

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
   A PMOS-input StrongARM after the NMOS preamplifier fires only below VDD - |Vtp|, which at
   ss_cold lies below the pair's saturation. A ratioed second stage whose release devices are
   cut once a decision is made replaced it. The release devices stay small because their gate
   coupling pulls the latch the wrong way.

Offset of 4 mV at ff_hot from one NOR on both latch nodes
   Two mirrored NOR2 gates (``run`` and ``hold``) load both nodes alike.

Trip point depended on the idle time
   The preamplifier's source node floated between decisions and drifted back over tens of ns.
   It is now reset to the rail.

Open: ``cmp_clean_p`` trip point drifts between decisions at tt and ff_hot
   Decisions 60 to 240 ns after the first one do not follow the first trip point, by more than
   1 mV, in the ``cmp_clean`` block bench. It passes at ss_cold. In the whole circuit at tt the
   clean VREFM rail fell about 0.1 mV a cycle, from 249.6 to 228.6 mV over 200 cycles, while the
   VREFP loop held its rail within 0.5 mV, so the band came out at 17.8 mV. Until the cause is
   found, the core's VREFM loop decides with ``cmp_latch_p`` and holds the decision in two NOR
   latches.

Open: ``cmp_latch_n`` offset
   Ten seeds of ``mos_tt_mismatch`` in a block run outside the sign-off tool gave a mean of
   -1.97 mV and a sigma of about 13.9 mV, against the 3 mV that the dirty mean-error budget
   assumes. A bare StrongARM without the input network scattered by about 10 mV too, so the
   minimum-length reset and latch devices are suspected rather than the input pair.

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

Floating nodes in the stability bench
   1 Tohm resistors could not hold the top plates, because the input pair's gate leakage moved
   them by about 0.45 V. 1 MH inductors hold the DC level without loading the loop.
