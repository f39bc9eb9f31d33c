Prediction test: the sizer against ngspice at twelve sizing points
===================================================================

``make predict`` holds the sizer's bandwidth, Rout and gain error, and its compliance, to transistor-level
ngspice at twelve sizing points of each block (the plan, Sizer; design review R3 and R4). ``make test`` runs it
beside pytest, and signoff runs block B's half twice more as the table_swap fault.

Points
------

tests/cases/predict/points_b.toml holds the points as choices of the sizer's search (``sizer.build``): a base, the
built design's choice with W2/W1 = 1, and each point's own values over it. They were chosen from the sizer's
prediction alone, with \|Iout/Iin - 1\| of at least 2 % at both corners (the plan asks for 1 %), and written
before the first comparison (commit e7b2049). W2/W1 is 1 except at p06, p10 and p12. Every point has MG and MF of
nfet_03v3_nvt at 0.8 um and MC of 5/4 um fingers.

tests/cases/predict/points_a.toml holds block A's points. Each takes M1, M2, M3 and MC of block B's point of the
same number, M3 moved to the substrate with its gate on the IBIAS pin, and a bias branch (MG on MB, wilgm.sizer_a)
drawn at random with a fixed seed by ``python benches/sizing/points_a.py``, which kept the first of up to 40 draws
whose gain error from the sizer's schematic model lay between 2 and 25 % at both corners. The file was written
and committed (0dcfacf) before block A's first comparison with ngspice. Pairing the points with block B's spreads
block A's main path as widely as block B's, and lets a01 and p01 share their ngspice runs.

.. list-table::
   :header-rows: 1

   * - point
     - M1, M2, M3, MC of
     - MG W/L (um) x fingers
     - MB W/L (um) x fingers
     - IBIAS (uA)
   * - a01
     - p01
     - nfet_01v8 5/1 x 8
     - nfet_01v8 5/2 x 19
     - 3
   * - a02
     - p02
     - lvt 4/1 x 5
     - nfet_01v8 2/2 x 10
     - 8
   * - a03
     - p03
     - nfet_01v8 4/2 x 8
     - lvt 4/2 x 9
     - 4
   * - a04
     - p04
     - lvt 5/0.35 x 1
     - lvt 4/1.5 x 10
     - 6
   * - a05
     - p05
     - lvt 4/0.5 x 4
     - lvt 5/1 x 8
     - 6
   * - a06
     - p06
     - nfet_01v8 5/0.35 x 5
     - lvt 2/1.5 x 7
     - 3
   * - a07
     - p07
     - lvt 5/0.75 x 7
     - lvt 2/0.5 x 12
     - 3
   * - a08
     - p08
     - lvt 1/0.5 x 8
     - nfet_01v8 5/0.75 x 22
     - 5
   * - a09
     - p09
     - nfet_01v8 4/0.5 x 5
     - lvt 4/1 x 9
     - 3
   * - a10
     - p10
     - lvt 4/2 x 3
     - lvt 1/0.75 x 1
     - 3
   * - a11
     - p11
     - lvt 1/2 x 7
     - lvt 1/1 x 21
     - 3
   * - a12
     - p12
     - nfet_01v8 1/0.75 x 2
     - lvt 5/0.75 x 7
     - 6

.. list-table::
   :header-rows: 1

   * - point
     - M1, M2 finger W/L (um)
     - fingers M1/M2
     - M3 W/L (um) x fingers
     - MB, MS W/L (um), MS/MB
     - MG, MF W (um)
     - IBIAS (uA)
     - MC fingers
   * - p01
     - 1/0.5
     - 40/40
     - lvt 5/0.35 x 22
     - 2/1.5, 2
     - 5
     - 3.17
     - 10
   * - p02
     - 2/0.5
     - 16/16
     - nfet_01v8 4/0.5 x 16
     - 2/1.5, 2
     - 5
     - 3.17
     - 10
   * - p03
     - 4/0.75
     - 10/10
     - lvt 2/0.5 x 24
     - 2/2, 2
     - 5
     - 3.17
     - 10
   * - p04
     - 5/0.75
     - 8/8
     - nfet_01v8 5/0.75 x 12
     - 2/3, 2
     - 5
     - 3.17
     - 10
   * - p05
     - 2/1
     - 20/20
     - nfet_01v8 5/1 x 12
     - 2/4, 2
     - 5
     - 3.17
     - 10
   * - p06
     - 1/1
     - 30/33
     - lvt 4/0.75 x 20
     - 2/1.5, 2
     - 5
     - 5
     - 10
   * - p07
     - 4/1.5
     - 12/12
     - lvt 4/0.75 x 20
     - 1/1, 2
     - 5
     - 3.17
     - 10
   * - p08
     - 5/1.5
     - 8/8
     - nfet_01v8 2/0.75 x 24
     - 2/3, 3
     - 5
     - 3.17
     - 10
   * - p09
     - 2/2
     - 24/24
     - lvt 5/1 x 8
     - 2/2, 2
     - 2
     - 3.17
     - 10
   * - p10
     - 4/2
     - 16/15
     - nfet_01v8 5/0.5 x 10
     - 2/3, 2
     - 5
     - 6
     - 10
   * - p11
     - 1/1.5
     - 36/36
     - lvt 2/0.35 x 24
     - 1.125/1.5, 1
     - 5
     - 4
     - 10
   * - p12
     - 5/0.5
     - 10/12
     - nfet_01v8 4/0.5 x 10
     - 2/2, 2
     - 4
     - 3.17
     - 0

Method
------

- Predicted: ``sizer.Evaluator(schematic=True)`` for block B and ``sizer_a.Evaluator(schematic=True)`` for block
  A, the sizer's model without the layout's wiring, which a schematic does not have, and without block B's
  reference rows, which only the search needs.
- Simulated: ``python -m wilgm.predict --points`` writes each point's design file, schematic and xschem netlist
  (kit symbols with their area and perimeter expressions) under build/predict/points/, and runs the dc, ac and
  rout benches of benches/mirror.py on it at tt_27 and fs_85: pocket junction from the sizer's pocket rule,
  vertical NPN in block B's DC benches, IBIAS from the pfet_01v8 reference. With both files, each pair of points
  (a01 with p01 and so on) is one netlist, which each bench measures in one ngspice run, so the 72 bench runs of
  block B carry block A's as well. They share one pool, a worker a core, one ngspice thread a run.
- Figures: the gain as its signed error Iout/Iin - 1 at 50 uA (R4), bw_b_mhz, rout_b_mohm and vmin_b_v, and block
  A's alike. The plan counts three figures; the compliance comes from the same rout run and is counted too (R3).
- Count: a point is within 25 % at a corner when every figure is, the error taken against the simulated figure.
  At least 10 of 12 of each block at each corner, or the command fails. Every miss is printed, with the worst error of each
  figure. A missing or garbled simulated figure fails the command; it never counts as a hit.

Results
-------

``make test`` at 5d09ba8 (``taskset -c 0,1``, the predict part of its output; CI at 5245b3e printed the same rows):

.. list-table::
   :header-rows: 1

   * - corner
     - within 25 %
     - within 10 %
     - worst gain error
     - worst bandwidth
     - worst Rout
     - worst vmin
   * - tt_27
     - 12 of 12
     - 6 of 12
     - -4.0 % (p08)
     - -17.4 % (p05)
     - -6.7 % (p08)
     - +9.4 % (p09)
   * - fs_85
     - 12 of 12
     - 4 of 12
     - -11.6 % (p12)
     - -17.4 % (p05)
     - +11.1 % (p04)
     - +4.6 % (p08)

Block A, ``make predict`` at 0a6fffa (``taskset -c 4-7``):

.. list-table::
   :header-rows: 1

   * - corner
     - within 25 %
     - within 10 %
     - worst gain error
     - worst bandwidth
     - worst Rout
     - worst vmin
   * - tt_27
     - 12 of 12
     - 7 of 12
     - -2.2 % (a07)
     - -16.4 % (a05)
     - -4.6 % (a04)
     - +8.7 % (a05)
   * - fs_85
     - 12 of 12
     - 7 of 12
     - -2.9 % (a07)
     - -16.0 % (a05)
     - -6.8 % (a08)
     - +9.4 % (a05)

Block B's rows in the same run are those above, except its worst Rout at tt_27 at -6.8 % (p08), which moved in its
last digit with block A in the same ngspice run.

Our own goal is 12 of 12 within 10 % at both corners. Bandwidth keeps 6 points out at each corner: the model
gives 4.8 to 17.4 % less than the schematic at every point, never more. At fs_85 Rout is over 10 % high at p04,
p05 and p10 (10.1 to 11.1 %, all with nfet_01v8 as M3) and the gain error of p12 is 11.6 % low (0.02187 against
0.02475). The cause of the bandwidth's bias was not probed here; doc/analysis.rst lists what the model leaves out
(the transcapacitances Cdg of M2 and Cds of M3). Block A's bandwidth is low by 4.5 to 16.4 % at every point
as well. Block A has no pocket, so the pocket's terms cannot be the whole cause; the main path's model, which
both blocks share, is the likelier place, but no run here isolates it. Against the extracted built block B, with the wiring, the sizer's bandwidth is held within 10 %
(tests/test_sizer.py).

Planted fault
-------------

tests/faults/table_swap.patch swaps gm and gmb as a table is read. In CI at 5245b3e signoff caught it (faults 7 of
7): every point's bandwidth missed (p01 at tt_27 predicted 118 MHz against 431.2 simulated, the worst -76.5 % at p10
at both corners), so 0 of 12 points at each corner, while every gain error, Rout and vmin row printed as in the
clean run. That fits the model: the gain error comes from the tables' ID, and with the tied device's gate and bulk
on one node its gm and gmb enter Rout only as their sum. The fault's command calls python, not make: in the copy
make took the patched reader for a changed prerequisite of the tables and swept them again (``make`` at 9d364de,
CI at c00034b).

Time
----

Block B's half makes 72 ngspice runs, each of which reads the combined SKY130 library for about 6 s (doc/benches_b.rst). Until 5d09ba8 a
bench made two, a first to find VCAS (doc/benches_b.rst). On 2 cores (``taskset -c 0,1``), pytest and the prediction
test side by side took 8 min 42 s in ``make test`` at 5d09ba8 (983 s user) and 8 min 37 s in CI at 5245b3e, inside
the plan's 10 min. Signoff's clean and table_swap runs of it took 7 min 53 s and 7 min 33 s of that CI run's
41 min 54 s. With them, signoff's checks took 21 min 13 s there and 19 min 13 s in CI at d803d99, against the
plan's 20 min (``wilgm:ci_step_times``).
