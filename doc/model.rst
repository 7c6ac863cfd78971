Model
=====

The model in ``model/`` steps the five loops cycle by cycle: dirty VREFP, dirty VREFM, VCM,
clean VREFP and clean VREFM. It stands in where a whole-circuit record cannot be simulated to
the end, gives the clean band of each mismatch sample, and carries the clean reference into a
10-bit pipeline for the SNDR. Every parameter comes from block simulations that its own
command bench runs at the same corner and mismatch sample, on the netlists that signoff hands
to the bench, so nothing is typed in from an earlier run.

Loops
-----

Each cycle takes the input level and stage code of that cycle, as the clean bench does
(``model/loops.py``):

#. During phi2, up to XO, each dirty rail gives the slewing charge
   ``q_dirty(D, vin) + h(D) (V_D - V_set)`` out of its reservoir.
#. The dirty comparators decide on the dirty rails 0.5 ns after XO.
#. From XO to PHI2E each clean rail gives ``q_clean(D, vin) + g(D) (V_D - V_C)``, the settling
   tail and the crossover's injection plus the charge that the dirty-to-clean step at XO moves
   through Cs.
#. The clean reference is sampled as PHI2E falls.
#. In phi1 the clean comparators decide, with their noise when it is asked for, and each clean
   source moves one packet; the dirty and VCM sources answer the decisions taken at XO.

A comparator reads above when its input less its setpoint exceeds its trip point. The trip
point is the offset less half the hysteresis after a below and plus half after an above, so a
negative hysteresis widens the loop's limit cycle. With decimation N the clean comparators
decide every Nth cycle and the sources repeat the last decision.

The start-up shorts, the chargers and the pull-down packet of VREFP_D are left out. The model
starts with every rail at its setpoint and the shorts open, and the 50 settling cycles of the
clean bench take up the walk to the comparators' trip points.

The VCM draw depends on the code and the input level but not on the VCM rail's own level. In
the circuit it falls by about 0.23 fC a cycle for each mV that VCM stands above its setpoint
(D = 0 at tt). Both hold the rail with D = 0 every cycle, because the VCM down packet removes
more than that draw at every corner, which the ``idle`` bench shows on the transistors. No
equation of the clean rails reads VCM, so the band and the SNDR do not depend on it, and the
model's VCM figures are not a prediction of the circuit's.

Block simulations
-----------------

.. list-table::
   :header-rows: 1
   :widths: 18 40 42

   * - block
     - what is simulated
     - what the loops take from it
   * - reservoirs
     - nothing: the cap_cmim instances and extracted capacitors on each rail are read from the
       extracted core and from ``cells/nenreg.spice``, at the corner's MIM capacitance
     - C of each rail
   * - packets
     - the charge sources as their cells, ``qsrc_bidir`` with the core's sizes, each rail held by
       a source at its setpoint and a few levels around it, clocked by the phase generator
     - packet charge against rail voltage, and its spread between repeated packets
   * - draw
     - MDAC, OTA, crossover bank and phase generator with the rails held; 22 input levels that
       cover each code's range, the dirty rails 10 mV high on every other level of a code
     - per code, ``q(vin)`` of each rail (quadratic), and the slopes ``g`` and ``h``
   * - comparators
     - the clean comparators inside the extracted core and the dirty and VCM comparators, each
       driven by a servo in the testbench whose step shrinks from cycle to cycle
     - offset and hysteresis of each comparator
   * - noise
     - ``.noise`` of the clean preamplifiers held in their integrating state, as the ``noise``
       bench does
     - input-referred rms noise of each clean comparator, an estimate

A mismatch sample's block simulations carry that sample's seed. ngspice draws mismatch device
by device in netlist order, so a block's draw is a fair sample of the same statistics, not the
very draw that the same seed gives the whole circuit.

Two choices keep the block simulations inside the CI budget. The packet simulation runs the
sources as their cells, because the drawn core's own sources cost about 200 CPU-seconds a run,
and the schematic's wire estimates were raised from 1 fF to 5 fF on each packet plate so that
the cell's packets match the drawn ones: at tt the drawn core gave 8.7, 18.1, 11.1 and 15.5 fC
(VREFP up and down, VREFM up and down) where the cell with 1 fF gave 7.5, 14.3, 7.8 and 14.4 fC
and with 5 fF gives 8.6, 18.1, 11.6 and 15.4 fC. The draw simulation uses the crossover bank's
schematic cell, as the ``xover`` bench does, because inside the extracted core it cost 450
instead of 200 CPU-seconds.

The loops refuse a packet source whose repeated packets at one rail level differ by more than
10%, since they take a packet to depend on its rail voltage alone. The sources repeat within
about 1%. A fit of the draw is never extrapolated: an input outside the levels that the block
simulation covered for a code is read at the nearest end of that range.

Benches and rows
----------------

``model`` runs the block simulations and then:

* ``band_mv``, the noiseless clean band over the 200 cycles and codes of the clean bench after
  its 50 settling cycles, and ``band_noise_mv`` with comparator noise drawn from a fixed seed;
* ``band_nN_mv``, the noiseless band with decimation N from 1 to 16;
* ``sndr_loss_db``, the SNDR of a 4,096-point coherent sine at bin 2,047 (24.99 MHz at
  50 MS/s), -1 dBFS, through a 1.5-bit first stage and an ideal 9-bit back end that share the
  modelled references, against the same pipeline with ideal references. Comparator noise is
  included. ``sndr_loss_half_db`` gives the same at -0.5 dBFS.

``model_check`` runs the same block simulations and a short record of the whole circuit of
its own: the clean bench's circuit and codes with ``xtrtol=7``, 25 settling and 60 measured
amplify phases. The noiseless model starts from the record's rails at the first measured phase
and runs the same cycles and codes. ``band_error_pct`` is the difference of the two bands,
relative to the transistors'. Its window opens after 25 phases because at ss_cold the start-up
short still ties VREFM_C to its dirty rail 16 phases in, which the model leaves out.

The rows ``model_band`` (every corner) and ``model_band_mismatch`` (five fixed-seed samples at
tt) hold ``model.band_mv`` to 1.5 mV. They stand in for ``clean_band`` and
``clean_band_mismatch`` while those whole-circuit runs stop in the simulator.

The model's planted fault, ``tests/faults/dirty_reservoir.patch``, draws the VREFP_D reservoir
for 0.3 pF instead of 30 pF in ``cells/nenreg.spice``. The model reads the reservoir from that
netlist, and the dirty rail's swing reaches the clean references through the step at XO: at tt
``sndr_loss`` reads 34.6 dB and ``band_mv`` 8.55 mV (``signoff sim`` of the model bench on a
patched copy), 50.1 dB and 186.9 mV at ss_cold and 40.8 dB and 35.8 mV at ff_hot. A tenfold slip
of the capacitance on the same reservoir gives only 0.21 dB at tt (the loops on the tt block
parameters), so the planted slip is the hundredfold one: the capacitance taken in the wrong
unit, which makes the side ten times too small.

The plan's fault, ``tests/faults/packet_unit.patch``, writes the clean VREFP up capacitor of
``qsrc_bidir`` as 4.5p. It is kept as a ``[[fault]]`` and listed in ``signoff/pending`` as a
miss: the 4.5 pF capacitor charges through the 50 kohm bottom-plate lift over many cycles, so
the packet simulation sees packets that grow from 22 to 39 fC over its six at tt, and the loops
refuse the source, which signoff counts as a crash, not a catch. With its settled packet, about
110 fC, the loops at tt give 1.42 dB, inside the limit (doc/design_notes.rst).

The block simulations run side by side, up to three at a time with the packets first in line,
one ngspice thread each, so a model bench takes about four to five minutes on idle cores instead
of about eight. The first block that fails, or a packet source that the loops refuse, ends the
others at once. The CPU seconds of each block are printed as ``cpu_NAME_s``.

``make model-plots`` runs the model bench at the three corners and draws
``doc/model_band_decimation.png`` and ``doc/model_spectrum.png`` from it with
``model/plots.py``. The committed plots were drawn by ``model/plots.py`` from the model run on
the block parameters of the model bench runs of commit faaeb8e (``signoff sim`` at each
corner). With decimation N the noiseless band grows roughly as 0.3 mV times N, to 4.5 to 4.8 mV
at N = 16, as a decision repeated N times lets each rail walk N packets past its trip point.
