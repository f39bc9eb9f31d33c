Sizer
=====

``make size`` sizes block B from the specification, the device tables and the circuit equations, and writes
design/mirror_b.sized.json. The file names the command that made it and holds the design in the form of
design/mirror_b.json, its estimated area and its predicted figures at all 15 corners. design/mirror_b.json stays the
hand-sized block (doc/sizing_b.rst) until the sized design has been built and signed off beside it (design review,
T3). ``make size-check``, part of ``make``, sizes again and fails unless the result equals the committed file.

Inputs
------

The corners and every limit are read from signoff/mirror.limits.toml. design/sizer_b.toml holds what the
specification does not: the benches' conditions, the search space, the weights of the objective, the plan's design
targets and the figures taken from the hand-sized layout.

.. list-table::
   :header-rows: 1

   * - input
     - from
   * - device quantities of nfet_01v8 and nfet_01v8_lvt
     - the device tables (doc/tables.rst), at every corner and at 125 C
   * - collector and base current of the vertical NPN
     - the NPN table of npn_05v5_W1p00L1p00 (``python -m wilgm.npn``, part of ``make tables``), one instance a
       um2 of M3's source, as the dc bench adds it
   * - threshold mismatch of a finger
     - the kit's delvto expression with its mismatch draw, at the drawn W and L (``wilgm.mismatch``)
   * - pocket junction
     - ``wilgm.junction`` at the p-well the pocket generator draws around M3
   * - wiring capacitance
     - the Cw lines of signoff's extraction of the hand-sized layout (signoff run at cb40d2b), scaled with the
       array and the pocket
   * - area
     - the devices' footprint times 2.4544, the ratio in the hand-sized layout (830.28 um2); an estimate only

Model
-----

At each corner the sizer solves the DC operating point from the tables: VGS1 from IIN, VB and the IBIAS node from
IBIAS, then VCAS and node X together by Newton's method. At X, M2's current equals M3's channel current, M3's
source junction current and the NPN's emitter current. At VCAS, the follower MF supplies the sink MS, both of M3's
junctions and the NPN's base. Iout is M3's channel current less its drain junction current.

.. list-table::
   :header-rows: 1

   * - figure
     - as the sizer predicts it
   * - gain_b
     - Iout/IIN at 50 uA and 0.9 V from that operating point, a DC ratio with the body and NPN currents taken out
       (R4, S1)
   * - gain_sigma_b
     - (gm/ID) times each device's threshold sigma for M1 and M2, with each finger drawn on its own; M3 through M2's
       gds/ID (R8)
   * - bw_b
     - the small-signal model of doc/analysis.rst with the tables' elements at the operating point, the wiring
       and the pocket junction, solved numerically
   * - rout_b
     - the same model driven from IOUT at DC, with the junction conductance of M3's source (R6)
   * - vmin_b
     - the row's own definition: Iout solved from 0.9 V down in 5 mV steps, to the first point 1 % off (R3)
   * - supply_b
     - VDD driving VCAS through the pocket junction, the VCAS wiring and MF's gds, up to 10 MHz
   * - ibias_b
     - IBIAS, MF's current and the NPN's collector current, all drawn from VDD (T5)
   * - flat_b
     - the greatest gain error at 1, 2, 5, 10, 25, 50, 100, 175 and 250 uA
   * - ibody_b
     - M3's junction currents at 125 C, at each process's hottest corner

The bias branch must hold VCAS within 50 mV of its 50 uA value at 250 uA and 125 C (R2), and M2's Vds at 250 uA is
compared with the square law's 2 ID/gm (R10).

Search
------

A fixed-seed differential evolution of scipy (20 generations of 84 designs) chooses the discrete sizes: the unit
finger W and L of M1 and M2, their finger counts, the tied device's flavour, W, L and finger count, MB's W and L,
the ratio of MS to MB and of MF to MG, MG and MF's W, the number of 5/4 um nfet_01v8 fingers of a bypass
capacitor on VCAS and IBIAS in 0.5 uA steps. The search sees the eleven corners of the screening list
(``wilgm.sizer.SCREENING``, the hottest and coldest corner of each process and tt_27) and stops a design at the
first binding row it misses. Nelder-Mead then refines IBIAS and MB's L inside its model bin, and every corner is
checked. A corner that binds outside the screening list joins it and the refinement runs again.

A design that misses a binding row is never chosen. Among the others the sizer maximises the worst corner's
bandwidth in MHz, less 0.01 MHz a um2 of area, less 20 MHz for each unit of a stretch row's excess relative to its
limit (R10's shortfall counts in units of 0.1 V), and less 50 MHz for each unit of a design target's excess
relative to the room between the target and the limit. The targets are the plan's budgets: gain 0.985 to 1.015 at
every corner, sigma 1.5 % at tt_27 (2 % with three times the 11 % uncertainty of a 40-sample sigma kept free),
250 MHz at tt_27, Rout 5 Mohm, vmin 0.45 V, supply 0.5 uS, bias current 10 uA and area 1500 um2. A longer L of M1
and M2 cuts the Vds error but costs bandwidth, which the cost sees directly (R9). An unreachable specification
ends with ``size: infeasible:`` and every binding row missed, each with its best figure and worst corner.

The weights were set by sizing with them. In a one-off run with 5 MHz for a unit of stretch excess
(``python -m wilgm.sizer`` with mhz_per_stretch = 5, not kept) the sizer bought bandwidth with flat_b (16.98 % at
ss_85) and left M2 193 mV short of saturation at 250 uA; at 20 MHz flat_b stays near the hand-sized block's.
Thirty generations gave the same design as twenty at both weights (two more one-off runs, not kept).

Result
------

From ``make size`` (75.0 s on one core of this machine, ``taskset -c 4 python -m wilgm.sizer``):

.. list-table::
   :header-rows: 1

   * - device
     - kind
     - fingers x W / L (um)
     - hand-sized
   * - M1, M2
     - nfet_01v8
     - 30 and 32 x 2 / 0.75
     - 20 and 21 x 2 / 1
   * - M3
     - nfet_01v8_lvt
     - 18 x 5 / 0.35
     - 16 x 5 / 0.5
   * - MB, MS
     - nfet_01v8
     - 1 and 2 x 1.125 / 0.501
     - 1 and 2 x 1.125 / 1.3
   * - MG, MF
     - nfet_01v8_lvt
     - 1 and 2 x 4 / 0.5
     - the same
   * - MC
     - nfet_01v8, gate on VCAS
     - 12 x 5 / 4
     - none
   * - IBIAS
     -
     - 2.547 uA
     - 4.5 uA

The sizer shortened M1, M2 and M3, widened the array to keep the mismatch and M2's saturation at 250 uA, and
added a bypass capacitor of about 2 pF on VCAS, which lowers the bias node's impedance, the R_B of the model. Worst
corner of every row, predicted by the sizer for its design and for the hand-sized one, beside the hand-sized
block's extracted figure from signoff run at cb40d2b (views/values.csv):

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - sized, predicted
     - hand-sized, predicted
     - hand-sized, signed off
   * - gain_b, least
     - 0.98
     - 0.996 (fs_m40)
     - 0.9917 (fs_m40)
     - 0.9923 (fs_m40)
   * - gain_b, greatest
     - 1.02
     - 1.015 (sf_85)
     - 1.010 (sf_85)
     - 1.011 (sf_85)
   * - gain_sigma_b
     - 0.02
     - 0.0153 (tt_27), 0.0176 (sf_m40)
     - 0.0135 (tt_27), 0.0159 (ff_m40)
     - 0.0120 (tt_27, 40 samples)
   * - bw_b
     - 150 MHz
     - 192.2 (ss_85)
     - 176.7 (fs_85)
     - 187.3 (fs_85)
   * - rout_b
     - 1 Mohm
     - 2.99 (fs_85)
     - 3.97 (fs_85)
     - 3.85 (fs_85)
   * - vmin_b
     - 0.5 V
     - 0.372 (fs_85)
     - 0.440 (fs_85)
     - 0.427 (fs_85)
   * - supply_b
     - 2 uS
     - 0.342 (fs_85)
     - 0.275 (fs_85)
     - 0.277 (fs_85)
   * - ibias_b (stretch)
     - 15 uA
     - 8.14 (fs_85)
     - 14.0 (fs_85)
     - 14.0 (fs_85)
   * - flat_b (stretch)
     - 3 %
     - 7.86 (sf_85), missed
     - 7.27 (fs_85), missed
     - 7.21 (sf_85), missed
   * - ibody_b (stretch)
     - 0.5 uA
     - 2.40 (fs), missed
     - 2.58 (fs), missed
     - 2.57 (fs), missed
   * - area_b (stretch)
     - 2500 um2
     - 1746, estimated
     - 830, estimated
     - 830.3

No binding row binds the sized design. The nearest are gain_b at sf_85 (1.015, on its target), the R2 condition
(VCAS moves 48.6 mV of its 50 mV at fs and 125 C) and M2's saturation at 250 uA (0.1 mV to spare at ss_85 by the
square law's measure). It misses the 250 MHz target at tt_27 (218.1 MHz), the 5 Mohm target at fs_85, the 1.5 %
sigma target (1.53 %) and the 1500 um2 area target. The sized design has not been built: design/mirror_b.json
stays the hand-sized block and ``wilgm:sizer_block_b`` stays in signoff/pending until it is.

Accuracy
--------

tests/test_sizer.py holds the sizer's figures of the hand-sized block (tests/cases/sizer/hand_b.json) to its
signed-off ones: gain within 0.3 %, bandwidth, Rout and supply within 10 %, vmin within 6 %, ibias_b within 1 % and
ibody_b within 5 % at fs. The bandwidth is 5.7 % low at fs_85 (176.7 MHz from ``python -m wilgm.sizer --evaluate
tests/cases/sizer/hand_b.json`` against 187.3 MHz). The small-signal elements at tt_27 are within 3 % of
ngspice's own operating point of the hand-sized schematic (tests/cases/analysis/block_b.toml), c_vcas within 6 %.
Compliance and a 4 % gain error are held to transistor-level ngspice runs in the tests (R3, R4), and sigma to the
500-sample Monte Carlo of ``make mc`` (0.01352 against 0.01335).
