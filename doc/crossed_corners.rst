Crossed corners
===============

The locked corners pair slow transistors with a low supply and cold, and fast transistors with a
high supply and hot. The block benches are also run at four crossed corners, which pair the
extremes the other way round or turn the passives against the transistors. They are defined in
``benches/crossed.toml``:

=============== ======= ====== ====== ==================
corner          process VDD    temp   res, cap, hbt
=============== ======= ====== ====== ==================
``ss_cold_hv``  ss      1.32 V -20 C  wcs
``ff_hot_lv``   ff      1.08 V 85 C   bcs
``ss_cold_bcs`` ss      1.08 V -20 C  bcs
``ff_hot_wcs``  ff      1.32 V 85 C   wcs
=============== ======= ====== ====== ==================

These runs are outside CI and nothing judges them. Every figure below is from the schematic, one
run a bench at each corner. The ``phasegen``, ``mdac``, ``xover`` and ``qsrc`` figures were made on
commit c407db0, with no edits in ``cells/`` or ``benches/``, by::

   signoff sim benches/crossed.toml BENCH --corner ss_cold_hv,ff_hot_lv,ss_cold_bcs,ff_hot_wcs \
       -j 2 --out build/h_crossed/BENCH

for ``BENCH`` in ``phasegen``, ``mdac`` and ``xover``. The ``qsrc`` bench takes the clean packet
window as its parameter ``pk_clean_high`` (7.5 ns unless set), so it was run once a corner with the
``pkc_window_ns`` that ``phasegen`` gave there, for example::

   signoff sim benches/crossed.toml qsrc --corner ss_cold_bcs --at pk_clean_high=4.622e-9 \
       -j 1 --out build/h_crossed/qsrc_ss_cold_bcs

The same bench with its own 7.5 ns window is in ``build/h_crossed/qsrc``.

The ``cmp_latch`` figures come from earlier runs, made before that commit from the working tree
into ``build/work/blocks/BENCH_crossed``, with the same command. The ``stability`` figures were
made on commit a04e947 by ``make crossed BENCH=stability``. The ``cmp_trip`` figures were made
before ``benches/crossed.toml`` had a ``cmp_trip`` bench. Its deck was written by ``signoff sim
signoff/nenreg.toml cmp_trip`` and run by hand with ngspice after the model library, temperature
and supply lines were changed to each crossed corner (nominal models, no mismatch), in
``build/work/blocks/cmp_trip_crossed``. The ``mdac`` and ``xover`` figures include the wider
top-plate and OTA resets and the bias-line capacitor, and the ``qsrc`` figures the
inverter-driven ``qsrc_up`` bottom plate and the PMOS in ``qsrc_dn``.

Summary
-------

Every block keeps working at the four corners. Nothing misses a planned limit, neither in the
rows that the benches judge at the locked corners nor in the project's own rows, but several
figures come close:

* The clean window at ``ss_cold_bcs`` is 3.01 ns, 0.21 ns above the 2.8 ns minimum (3.24 ns in
  the earlier run). XO there comes 5.91 ns after phi2, 0.14 ns later than before and 0.59 ns
  below the 6.5 ns maximum. At ``ff_hot_wcs`` XO comes 3.10 ns after phi2, 0.30 ns above the
  2.8 ns minimum.
* The clean packet margin is 1.01 ns at its smallest (``ff_hot_wcs``), against the 0.5 ns that
  the locked corners are held to, and neither clean comparator made a wrong or missing decision.
  At ``ss_cold_bcs`` ``cmp_clean_p`` decides 3.03 ns after phi1 and PKC opens 4.64 ns after
  phi1, which leaves the shortest clean packet window of the four, 4.62 ns.
* In that 4.62 ns window the VCM down packet is still 0.90 mV short of its rail when the window
  closes, and the up packet 0.29 mV. The 0.90 mV on about 80 fF is 0.07 fC of a 46.7 fC packet.
  Every other transfer settles to within 0.5 mV.
* The MDAC at ``ss_cold_bcs`` still remembers the previous cycle. The first +1 after two idle
  cycles settles 4.56 mV away from the end of a run of +1, and pushes 3.7 fC more into VREFP and
  6.6 fC more into VREFM after XO. Its worst residue error there is 5.14 mV. At the locked
  ``ss_cold``, in a run before the MDAC's phases were buffered, the residue moved by 1.4 to
  1.6 mV and VREFP took 6.5 fC more. The OTA's phi1 reset sits near mid-rail, where its
  switches are barely on at 1.08 V and -20 C.
* ``xover`` stays under 3 fC per crossover at every corner. For runs of equal codes the largest
  are 1.74 fC into VREFP_C at ``ff_hot_wcs`` and 1.76 fC into VREFM_C at ``ss_cold_bcs``.
  Alternating codes, which the row leaves out, reach 2.42 fC into VREFP_C at ``ss_cold_hv``.
* ``cmp_latch_p`` takes up to 1.98 ns to decide at ``ss_cold_bcs``, so the VREFM decision comes
  about 1.5 ns into the dirty packet window there. The window is 15 ns long and a late decision
  only delays the packet.
* ``qsrc_bidir`` overshoots VDD on its top plate by up to 102 mV at ``ss_cold_hv``, and its
  VREFP up packet spans 5.5 to 9.7 fC over the four corners.
* The CMFB loop of the OTA has 14 dB of DC gain at ``ff_hot_lv``, against 18.8 dB at the locked
  ``ff_hot``.

Phase generator
---------------

XO must come between 2.8 ns and 6.5 ns after phi2 rises, and the clean window (XO to PHI2E
falling) must be at least 2.8 ns long. The bench also clocks ``cmp_clean_n`` and ``cmp_clean_p``
from CKC, two of each with the rail 0.2 mV above and 0.2 mV below its setpoint through the real
impedances. Every decision over two cycles and the opening of PKC are timed from phi1 rising.
``decision_n_ns`` and ``decision_p_ns`` are the latest decisions, and the packet margin is PKC's
opening less the later of the two. The project holds it to at least 0.5 ns. The non-overlap gaps
are read at the phase generator's outputs.

==================== ============ =========== ============= ============
figure               ss_cold_hv   ff_hot_lv   ss_cold_bcs   ff_hot_wcs
==================== ============ =========== ============= ============
``xo_ns``            3.82         4.20        5.91          3.10
``clean_window_ns``  5.52         5.10        3.01          6.40
phi1 to phi2 (ps)    614          656         1006          468
phi2 to phi1 (ps)    404          440         673           312
CKD after XO (ns)    0.37         0.46        0.54          0.35
PKD after XO (ns)    0.70         0.87        1.02          0.66
CKC after phi1 (ns)  0.16         0.17        0.26          0.12
PKC after phi1 (ns)  3.09         3.50        4.64          2.66
``pkc_window_ns``    6.47         6.01        4.62          6.99
``decision_n_ns``    1.51         1.93        2.52          1.37
``decision_p_ns``    1.85         2.22        3.03          1.66
``packet_margin_ns`` 1.25         1.28        1.62          1.01
``decision_errors``  0            0           0             0
power (uW)           123.0        89.1        78.3          137.9
==================== ============ =========== ============= ============

Note that ``ff_hot_lv`` has a later XO than ``ss_cold_hv``. The delay cells follow the supply
more than the process, so ``ss_cold_bcs`` (slow and 1.08 V) and ``ff_hot_wcs`` (fast and
1.32 V) bound the window. PKC follows the same cells, so the packet margin is smallest at
``ff_hot_wcs``, where the chain gains more speed than the comparators do. The decisions agree
within 0.08 ns with the ``cmp_clean`` delays below plus CKC's lag behind phi1. The delay cell in
each cross-coupling makes the phi1 to phi2 gap 40 to 47% longer than in the earlier run and the
phi2 to phi1 gap 20 to 32% longer.

Charge sources
--------------

Packets in fC, each the mean over three cycles, and top-plate extremes in mV. The dirty sources
run in a 15 ns window and the clean ones (``qsrc_bidir``, ``qsrc_vcm``) in the corner's own
``pkc_window_ns`` from the phase generator table.

============================= ============ =========== ============= ============
figure                        ss_cold_hv   ff_hot_lv   ss_cold_bcs   ff_hot_wcs
============================= ============ =========== ============= ============
clean packet window (ns)      6.466        6.010       4.622         6.992
``qsrc_up``, VREFP up         467.6        275.0       274.9         467.5
``qsrc_up`` top over VDD      66.3         43.5        44.8          61.5
``qsrc_up`` bottom over VDD   302.8        98.8        106.8         302.0
``qsrc_dn`` 1 pF, VREFM down  273.0        224.1       224.0         273.2
``qsrc_dn`` 0.35 pF, VREFP    377.4        311.2       310.9         377.7
``qsrc_bidir`` VREFP up       9.69         5.54        5.59          9.62
``qsrc_bidir`` VREFP down     15.53        13.14       13.13         15.53
``qsrc_bidir`` VREFM up       9.25         6.43        6.45          9.24
``qsrc_bidir`` VREFM down     15.74        12.99       13.01         15.71
``qsrc_bidir`` top over VDD   98.6 / 101.9 73.5 / 75.6 75.0 / 87.7   93.3 / 89.8
``qsrc_vcm`` up               23.21        12.83       13.19         22.89
``qsrc_vcm`` down             54.91        47.40       46.71         55.29
``qsrc_vcm`` short, up / down -3.02 / 6.26 0.00 / 0.00 0.29 / 0.90   0.00 / 0.00
``qsrc_start`` 10 pF from 0 V 9956         9050        7624          11511
``qsrc_start`` 10 pF, 0.95 V  3552         1280        1222          3731
``qsrc_start`` 2 pF from 0 V  2002         1820        1533          2314
``qsrc_start`` 0.5 pF, 0.6 V  347          241         229           366
============================= ============ =========== ============= ============

The up packet of ``qsrc_up`` stays above 230 fC at every corner and its top plate stays within
0.3 V of VDD. Its bottom plate rises up to 0.30 V above VDD for a moment when the precharge
returns the top plate to VDD. Only the 2 kohm resistor and the capacitor see that node. The
boosted packets follow VDD, so the two 1.32 V corners give 1.7 times the packets of the two
1.08 V corners.

Every transfer and precharge settles to within 0.5 mV inside its window, except the VCM packets
in the 4.62 ns clean window of ``ss_cold_bcs``. The ``qsrc_vcm`` short row gives how far the top
plate is from the rail, in mV, when the window closes. The 0.90 mV of the down packet is 0.07 fC
on its 80 fF.

The two ``qsrc_vcm`` rows of packets and the short row come from the 7 um down capacitor, run
on a later commit than the rest of the table with the same command and windows. At
``ss_cold_hv`` that bench reads the up plate 3.02 mV below its rail, which no unfinished
transfer can give, so the reading falls after the gates have begun to open. The earlier 4 um
cell reads -3.03 / 2.94 mV there in the same bench.

Comparators
-----------

``cmp_latch`` decides +-1 mV four times on the 20 ns clock. The delay is the worst of the four,
from CK rising to the output, and the kick is the largest excursion of the setpoint pin
(1 kohm onto 2 pF).

=========================== ============ =========== ============= ============
figure                      ss_cold_hv   ff_hot_lv   ss_cold_bcs   ff_hot_wcs
=========================== ============ =========== ============= ============
``cmp_latch_n`` +1 / -1 mV  ok / ok      ok / ok     ok / ok       ok / ok
``cmp_latch_n`` delay (ps)  581          804         976           597
``cmp_latch_n`` kick (mV)   1.26         3.04        2.84          3.87
VCM comparator +1 / -1 mV   ok / ok      ok / ok     ok / ok       ok / ok
VCM comparator delay (ps)   415          402         733           315
``cmp_latch_p`` +1 / -1 mV  ok / ok      ok / ok     ok / ok       ok / ok
``cmp_latch_p`` delay (ps)  1198         1579        1978          1167
``cmp_latch_p`` kick (mV)   3.63         4.19        2.92          5.37
=========================== ============ =========== ============= ============

``cmp_trip`` finds each trip point by bisection over +-40 mV, to 0.08 mV, with nominal models.

================= ============ =========== ============= ============
trip point (mV)   ss_cold_hv   ff_hot_lv   ss_cold_bcs   ff_hot_wcs
================= ============ =========== ============= ============
``cmp_latch_n``   +0.20        -0.04       +0.20         -0.04
VCM comparator    +0.04        -0.04       +0.04         -0.04
``cmp_latch_p``   -0.12        -0.12       -0.20         -0.04
================= ============ =========== ============= ============

The clean comparators ran the ``cmp_clean`` bench (schematic, nominal models) with the buffered
output latches of ``cmp_clean_n``. Neither made a wrong decision at +-0.2 mV, every cycle or
after 15 idle cycles, and every bracket closed. The delay is timed from CKC.

=========================== ============ =========== ============= ============
figure                      ss_cold_hv   ff_hot_lv   ss_cold_bcs   ff_hot_wcs
=========================== ============ =========== ============= ============
``cmp_clean_n`` hysteresis  -0.003 mV    0.002 mV    0.008 mV      0.017 mV
``cmp_clean_p`` hysteresis  0.008 mV     0.010 mV    0.004 mV      0.012 mV
``cmp_clean_n`` delay       1.40 ns      1.81 ns     2.21 ns       1.30 ns
``cmp_clean_p`` delay       1.73 ns      2.08 ns     2.76 ns       1.62 ns
power, n + p                61.9 uW      48.9 uW     36.6 uW       78.3 uW
=========================== ============ =========== ============= ============

MDAC
----

The ``mdac`` bench runs 24 cycles: four idle cycles (D = 0, no input), four at D = +1, two
idle, one +1, four at -1, two idle, one -1, four alternating and two at D = 0 with +-0.15 V.
The memory figures compare the same code and input after two idle cycles with the end of a run
of four. The charge after XO is what flows back into a reference between a 4 ns XO and the
opening of its switch, which the clean rail would carry.

The MDAC's six switch phases now come through kit buffers on VDDA, so the VDDA supply row holds
the buffers' switching current as well as the OTA's.

=============================== ============ =========== ============= ============
figure                          ss_cold_hv   ff_hot_lv   ss_cold_bcs   ff_hot_wcs
=============================== ============ =========== ============= ============
residue error, run of +1 (mV)   -0.39        -1.95       -0.08         -1.39
residue error, alternating (mV) 0.25         1.26        3.14          0.86
worst residue error (mV)        0.55         1.95        5.14          1.41
memory in residue, +1 (mV)      -0.07        0.00        -4.56         -0.01
memory in residue, -1 (mV)      0.08         0.00        4.63          0.01
VREFP charge, +1 (fC)           67.1         58.8        62.6          70.2
into VREFP after XO, +1 (fC)    3.78         1.70        0.15          3.56
worst into VREFP after XO (fC)  4.18         2.59        7.93          3.57
worst into VREFM after XO (fC)  2.93         1.92        6.82          2.63
memory after XO, VREFP +1 (fC)  -1.47        -0.43       3.71          -0.78
memory after XO, VREFM +1 (fC)  -0.87        -0.16       6.56          -0.44
top-plate reset level (mV)      366          447         317           496
VDDA supply (uA)                1061         1073        888           1243
=============================== ============ =========== ============= ============

Stability
---------

Each margin is the lowest of the three plate states (VCM, and the references through the dirty
and through the clean switches), and the unity-gain frequency and DC gain are those of that state.

================== ============ =========== ============= ============
figure             ss_cold_hv   ff_hot_lv   ss_cold_bcs   ff_hot_wcs
================== ============ =========== ============= ============
``ota_pm_deg``     76.9         76.8        57.3          78.9
lowest state       dirty        dirty       dirty         VCM
OTA UGF (MHz)      152          145         142           139
OTA DC gain (dB)   52.8         44.0        48.6          47.2
``cmfb_pm_deg``    85.3         98.1        71.9          94.5
lowest state       VCM          VCM         VCM           VCM
CMFB UGF (MHz)     29           26          25            28
CMFB DC gain (dB)  25.5         14.4        26.4          17.1
bias line (pF)     2.65         2.64        2.65          2.64
bias pole (MHz)    20.0         15.8        20.0          15.8
OTA supply (uA)    1042         1062        872           1222
================== ============ =========== ============= ============

Both loops keep more than 45 degrees everywhere.

Crossover bank
--------------

Charge into each clean rail per crossover, with the dirty and clean rails of each reference at
one level, in fC. ``qp_max_fc`` and ``qm_max_fc`` are the largest magnitudes over the last two
cycles of the runs at +1, 0 and -1.

================================ ============= ============= ============= =============
figure                           ss_cold_hv    ff_hot_lv     ss_cold_bcs   ff_hot_wcs
================================ ============= ============= ============= =============
``qp_max_fc``                    1.34          1.19          1.34          1.74
``qm_max_fc``                    0.43          1.35          1.76          0.21
VREFP, D = +1 / -1               1.29 / 1.16   -1.19 / -1.15 -1.07 / -1.15 -1.74 / -1.73
VREFM, D = +1 / -1               0.36 / 0.17   -1.26 / -1.35 -1.48 / -1.71 0.16 / 0.21
alternating, VREFP / VREFM       2.42 / 0.85   0.69 / 1.28   1.13 / 1.53   0.77 / 1.15
break-before-make, P / M (ps)    150 / 171     158 / 181     254 / 275     111 / 128
clean open before phi1, P (ps)   179           212           298           155
================================ ============= ============= ============= =============

Each rail takes charge of the same sign and about the same size for +1 and for -1, and almost
none at D = 0, so the charge comes with the switching of the clean rail rather than with the
code. At ``ss_cold_hv`` VREFP_C gains 1.2 to 1.3 fC. At ``ff_hot_lv`` and ``ss_cold_bcs`` both
clean rails lose 1.1 to 1.7 fC, and at ``ff_hot_wcs`` VREFP_C loses 1.7 fC while VREFM_C takes
under 0.25 fC. The ``mdac`` bench gives 3.6 to 3.8 fC back into VREFP after a 4 ns XO at both
1.32 V corners, so the opposite signs at ``ss_cold_hv`` and ``ff_hot_wcs`` do not come from the
MDAC's settling alone.
