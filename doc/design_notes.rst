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
   points of a cycle. The decks set ``xtrtol``, which is the documented override, to 20, and
   ``[spice]`` sets ``trtol=20`` for decks without A devices. The switched-capacitor charges
   that the rows measure are end-of-phase values, which a looser truncation limit hardly moves.

``reltol=1e-4`` doubled the cost of every cycle
   The phase generator alone took 3,084 points for 100 ns at ``reltol=1e-4`` and 1,185 at
   ``1e-3``. All runs use ``1e-3``.

Operating point of the phase generator failed at ss_cold
   The latches in the kit cells have no unique DC solution. Whole-circuit decks start with
   ``uic``, PD asserted and the reservoirs set by ``.ic``, so every latch starts from a defined
   supply ramp.

Sequencer co-simulation
-----------------------

The sequencer stepped twice on every clock edge
   ``adc_bridge`` reports X between its two thresholds, and Verilog counts 0 to X and X to 1
   as two rising edges. The bridge now has a single threshold at VDD/2.

Inputs of ``d_cosim`` arrived bit-reversed
   Icarus's shim maps the first node of a port list to the vector's most significant bit.
   The node lists in ``cells/nenreg.spice`` are written MSB first.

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
