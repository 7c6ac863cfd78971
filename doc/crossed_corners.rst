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
run a bench at each corner, made from the working tree with::

   signoff sim benches/crossed.toml BENCH --corner ss_cold_hv,ff_hot_lv,ss_cold_bcs,ff_hot_wcs \
       -j 2 --out build/work/blocks/BENCH_crossed

for ``BENCH`` in ``phasegen``, ``qsrc``, ``cmp_latch``, ``mdac``, ``stability`` and ``xover``.
``benches/crossed.toml`` has no ``cmp_trip`` bench, so its deck was written by
``signoff sim signoff/nenreg.toml cmp_trip`` and run by hand with ngspice after the model
library, temperature and supply lines were changed to each crossed corner (nominal models, no
mismatch), in ``build/work/blocks/cmp_trip_crossed``. The ``mdac``, ``stability`` and ``xover``
figures include the wider top-plate and OTA resets and the bias-line capacitor, and the
``qsrc`` figures the inverter-driven ``qsrc_up`` bottom plate and the PMOS in ``qsrc_dn``.

Summary
-------

Every block keeps working at the four corners. Nothing misses a planned limit in the rows that
the benches judge at the locked corners, but several figures come close:

* The MDAC at ``ss_cold_bcs`` still remembers the previous cycle. The first +1 after two idle
  cycles settles 4.3 mV away from the end of a run of +1, and pushes 3.3 fC more into VREFP and
  6.4 fC more into VREFM after XO. At the locked ``ss_cold`` the residue moves by 1.4 to 1.6 mV
  and VREFP takes 6.5 fC more. The OTA's phi1 reset sits near mid-rail, where its switches are
  barely on at 1.08 V and -20 C.
* ``xover`` stays under 3 fC per crossover for runs of equal codes, with 2.3 fC into VREFM_C at
  ``ss_cold_hv`` and 2.6 fC at ``ff_hot_wcs`` the largest. Alternating codes, which the row
  leaves out, reach 3.3 fC into VREFM_C at ``ff_hot_wcs``.
* The clean window at ``ss_cold_bcs`` is 3.24 ns, 0.44 ns above the 2.8 ns minimum, and XO at
  ``ff_hot_wcs`` comes 3.08 ns after phi2, 0.28 ns above the 2.8 ns minimum.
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
falling) must be at least 2.8 ns long.

=================== ============ =========== ============= ============
figure              ss_cold_hv   ff_hot_lv   ss_cold_bcs   ff_hot_wcs
=================== ============ =========== ============= ============
``xo_ns``           3.75         4.16        5.77          3.08
``clean_window_ns`` 5.64         5.22        3.24          6.49
phi1 to phi2 (ps)   431          449         717           318
phi2 to phi1 (ps)   322          343         562           236
CKD after XO (ns)   0.39         0.47        0.56          0.36
PKD after XO (ns)   0.72         0.89        1.06          0.67
power (uW)          133.7        96.8        86.9          152.5
=================== ============ =========== ============= ============

Note that ``ff_hot_lv`` has a later XO than ``ss_cold_hv``. The delay cells follow the supply
more than the process, so ``ss_cold_bcs`` (slow and 1.08 V) and ``ff_hot_wcs`` (fast and
1.32 V) bound the window.

Charge sources
--------------

Packets in fC, each the mean over three cycles, and top-plate extremes in mV.

============================= ============ =========== ============= ============
figure                        ss_cold_hv   ff_hot_lv   ss_cold_bcs   ff_hot_wcs
============================= ============ =========== ============= ============
``qsrc_up``, VREFP up         467.6        275.0       274.9         467.5
``qsrc_up`` top over VDD      66.8         43.5        44.8          61.5
``qsrc_up`` bottom over VDD   302.8        98.8        106.8         302.0
``qsrc_dn`` 1 pF, VREFM down  273.0        224.1       224.0         273.2
``qsrc_dn`` 0.35 pF, VREFP    377.4        311.2       310.8         377.7
``qsrc_bidir`` VREFP up       9.69         5.54        5.59          9.62
``qsrc_bidir`` VREFP down     15.53        13.14       13.13         15.53
``qsrc_bidir`` VREFM up       9.26         6.43        6.45          9.24
``qsrc_bidir`` VREFM down     15.74        12.99       13.01         15.71
``qsrc_bidir`` top over VDD   98.6 / 102.1 73.5 / 75.6 74.8 / 87.7   93.3 / 89.8
``qsrc_vcm`` up               23.23        13.00       13.20         23.09
``qsrc_vcm`` down             18.79        16.12       16.05         18.80
``qsrc_start`` 10 pF from 0 V 9956         9050        7624          11511
``qsrc_start`` 10 pF, 0.95 V  3552         1280        1222          3731
``qsrc_start`` 2 pF from 0 V  2002         1820        1533          2314
``qsrc_start`` 0.5 pF, 0.6 V  347          241         229           366
============================= ============ =========== ============= ============

The up packet of ``qsrc_up`` stays above 230 fC at every corner and its top plate stays within
0.3 V of VDD. Its bottom plate rises up to 0.30 V above VDD for a moment when the precharge
returns the top plate to VDD. Only the 2 kohm resistor and the capacitor see that node. Every
transfer and precharge settles to better than 0.5 mV inside its window. The boosted packets
follow VDD, so the two 1.32 V corners give 1.7 times the packets of the two 1.08 V corners.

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

=============================== ============ =========== ============= ============
figure                          ss_cold_hv   ff_hot_lv   ss_cold_bcs   ff_hot_wcs
=============================== ============ =========== ============= ============
residue error, run of +1 (mV)   -0.51        -1.94       0.01          -1.40
residue error, alternating (mV) 0.22         1.26        2.94          0.86
worst residue error (mV)        0.60         1.95        4.96          1.41
memory in residue, +1 (mV)      -0.05        0.00        -4.33         -0.01
memory in residue, -1 (mV)      0.05         0.00        4.39          0.01
VREFP charge, +1 (fC)           66.8         55.8        61.6          67.2
into VREFP after XO, +1 (fC)    2.95         1.26        -0.34         2.99
worst into VREFP after XO (fC)  3.78         2.30        7.39          3.00
worst into VREFM after XO (fC)  2.65         1.77        6.67          2.40
memory after XO, VREFP +1 (fC)  -1.24        -0.32       3.26          -0.65
memory after XO, VREFM +1 (fC)  -0.64        -0.05       6.42          -0.28
top-plate reset level (mV)      366          447         317           496
OTA supply (uA)                 1024         1040        857           1203
=============================== ============ =========== ============= ============

Stability
---------

================== ============ =========== ============= ============
figure             ss_cold_hv   ff_hot_lv   ss_cold_bcs   ff_hot_wcs
================== ============ =========== ============= ============
``ota_pm_deg``     90.6         80.0        92.4          82.2
``ota_ugf_mhz``    159          146         229           141
OTA DC gain (dB)   52.8         44.0        48.5          47.2
``cmfb_pm_deg``    88.5         98.7        92.5          96.0
``cmfb_ugf_mhz``   28.7         25.8        27.0          27.0
CMFB DC gain (dB)  25.9         14.3        26.3          17.0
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

================================ ============ =========== ============= ============
figure                           ss_cold_hv   ff_hot_lv   ss_cold_bcs   ff_hot_wcs
================================ ============ =========== ============= ============
``qp_max_fc``                    1.80         0.24        0.76          1.32
``qm_max_fc``                    2.29         0.67        1.25          2.58
VREFP, D = +1 / -1               1.75 / 1.64  0.20 / 0.09 -0.40 / -0.48 -1.29 / -1.31
VREFM, D = +1 / -1               2.20 / 2.22  0.58 / 0.39 -0.92 / -0.78 2.52 / 2.55
alternating, VREFP / VREFM       2.73 / 2.54  0.81 / 0.69 0.78 / 1.04   1.10 / 3.26
break-before-make, P / M (ps)    142 / 167    155 / 180   254 / 280     110 / 128
clean open before phi1, P (ps)   132          159         237           107
================================ ============ =========== ============= ============

At ``ss_cold_hv`` both rails take about 2 fC on every crossover, with the same sign for +1 and
-1. The ``mdac`` bench shows about 3 fC flowing back into VREFP after a 4 ns XO at that corner,
so most of it is the OTA still settling at XO rather than switch injection. At ``ff_hot_wcs``
the VREFM charge is the same for +1 and -1 while the VREFP charge has the opposite sign, which
looks like injection on the VREFM side of ``xover_bank``.
