Block A: the conventional mirror
================================

Block A is the low-voltage cascode mirror against which block B's gate-to-bulk tie is judged. It has block B's
ports, and M1, M2, M3 and MC of the built block B (design/mirror_b.json) unchanged, so the two compare at equal
current and equal gate area. M3 sits in the p-substrate with its bulk on VSS, and the bias branch is its own.

.. list-table::
   :header-rows: 1

   * - device
     - model
     - fingers x W/L (um)
     - connection
   * - M1
     - nfet_01v8
     - 20 x 2/1
     - diode on IIN, common-centroid array with M2
   * - M2
     - nfet_01v8
     - 21 x 2/1
     - drain X, gate IIN
   * - M3
     - nfet_01v8_lvt
     - 22 x 5/0.35
     - drain IOUT, source X, gate IBIAS, bulk VSS
   * - MG
     - nfet_01v8_lvt
     - 3 x 5/0.35
     - diode from IBIAS to VB
   * - MB
     - nfet_01v8_lvt
     - 16 x 5/0.35
     - diode from VB to VSS
   * - MC
     - nfet_01v8
     - 10 x 5/4
     - gate on IBIAS, a bypass capacitor to VSS

Bias branch
-----------

IBIAS flows into the stack of MG on MB, so the IBIAS pin is the cascode's gate, VCAS = VGS(MB) + VGS(MG). MG is
M3's own device at a similar current density (0.21 uA/um against M3's 0.48 uA/um) with its source at VB, about
30 mV above X, so its VGS and body effect follow M3's over process and temperature, and X settles near VB. MB is
a low-density lvt diode that puts VB near 0.4 V. Block B's 21/20 finger ratio was chosen for its X near 0.34 V,
where it cancels the Vds error between M1 (at VGS1) and M2, so block A's X must sit near the same value. There is
no body current to supply, so the branch draws nothing from VDD, and the bias current is IBIAS alone.

Other branches were run the same way and dropped. A single nfet_01v8 diode (W/L 1/4 or 1/6) gives X rising
with temperature against M3's falling VGS, so the gain spans 0.980 to 1.015 or 0.991 to 1.028 over the nine
corners. MB as an nfet_01v8 diode (8 x 2/1) or a longer lvt diode leaves X at 0.47 to 0.58 V and the gain at 1.023
to 1.039. MB in triode with its gate on VCAS (the usual wide-swing bias) tracks temperature no better than the
single diode. The stack of lvt diodes tracks best.

The table is the schematic without MC and without wiring, at VDD 1.8 V, from
``python benches/sizing/bias_a.py`` (issue 12, at 3955e4b); VDD 1.62 V moves no figure by more than 0.1 mV.

.. list-table::
   :header-rows: 1

   * - corner
     - gain
     - VCAS (V)
     - X (V)
     - VB (V)
     - VGS1 (V)
     - compliance (V)
   * - tt_27
     - 1.0072
     - 0.937
     - 0.374
     - 0.403
     - 0.672
     - 0.340
   * - ss_m40
     - 1.0131
     - 1.117
     - 0.465
     - 0.493
     - 0.729
     - 0.415
   * - ff_85
     - 0.9963
     - 0.776
     - 0.292
     - 0.322
     - 0.625
     - 0.287
   * - fs_85
     - 1.0048
     - 0.918
     - 0.355
     - 0.387
     - 0.676
     - 0.331
   * - sf_m40
     - 1.0084
     - 0.977
     - 0.402
     - 0.427
     - 0.679
     - 0.361
   * - fs_m40
     - 1.0130
     - 1.143
     - 0.476
     - 0.505
     - 0.741
     - 0.426
   * - sf_85
     - 0.9953
     - 0.750
     - 0.280
     - 0.310
     - 0.613
     - 0.280
   * - ss_85
     - 1.0043
     - 0.893
     - 0.343
     - 0.376
     - 0.663
     - 0.322
   * - ff_m40
     - 1.0084
     - 1.002
     - 0.414
     - 0.439
     - 0.691
     - 0.371

The IBIAS pin is VCAS, at most 1.14 V, so the die's pfet reference keeps at least 0.48 V at 1.62 V.

Benches
-------

Block A runs the same decks as block B (benches/mirror_dc.sp and the others, ``benches/mirror.py``). Each deck
holds its circuit and its control lines once for each block in the netlist signoff hands it, with the block's
suffix on every node, so one ngspice run measures both extracted cells at a corner or sample. Block A's part has
no pocket capacitor, no body ammeter and no vertical NPN; lines marked ``*@tied`` are written for block B only.
The dc, ac, rout and supply benches hold both cells, and the ac bench prints bw_ratio, block B's bandwidth over
block A's, whenever both are present. Block B's figures in the joint run equal those of a run of block B alone
(tests/test_benches.py, which also holds block A's gain, VCAS, bias current and bandwidth to a deck written apart
from the driver's template). The step, ripple and substrate benches hold both cells too (doc/benches_b.rst, Both blocks); the body bench
measures block B's tied device only.

Results
-------

Both blocks on their extracted netlists at the 15 corners and the 5 supply crossings, IBIAS from the bare pfet
mirror on VDD (capacitance from its gate line to VSS couples VDD into IBIAS and can take the supply row over its
limit; decouple that line to VDD if at all), from the signoff run in ``make`` at 7103db0 (SIGNOFF PASS, faults
7 of 7). Each figure is the worst over the 20 corners, with its corner.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - block A
     - block B
   * - gain
     - 0.98 to 1.02
     - 0.9953 to 1.0131 (fs_m40 at 1.98 V)
     - 0.9841 (fs_m40 at 1.62 V) to 1.0123
   * - gain sigma, 40 samples at tt_27
     - at most 0.02
     - 0.0118
     - 0.0137
   * - bandwidth (MHz)
     - at least 150
     - 210.7 (ss_85)
     - 204.0 (fs_85 at 1.62 V)
   * - Rout (MOhm)
     - at least 1
     - 5.48 (sf_85)
     - 2.98 (fs_85 at 1.62 V)
   * - compliance (V)
     - at most 0.5
     - 0.426 (fs_m40 at 1.98 V)
     - 0.395 (fs_85)
   * - \|dIout/dVDD\| to 10 MHz (uS)
     - at most 2
     - 0.030 (fs_85 at 1.62 V)
     - 0.546 (fs_85 at 1.62 V)
   * - IBIAS headroom at 1.62 V (V), own row
     - at least 0.3
     - 0.478 (fs_m40)
     - 0.579 (fs_m40)
   * - bias current (uA), stretch
     - at most 15
     - 3.18 (ff_85 at 1.98 V)
     - 10.00 (fs_85)
   * - flatness 1 to 250 uA (%), stretch
     - at most 3
     - 10.3 (sf_85), missed
     - 8.02 (fs_85 at 1.62 V), missed
   * - area (um2), stretch
     - at most 2500
     - 1354.5
     - 1674.4
   * - bw_ratio, B over A, stretch
     - at least 1.2
     - 0.965 (fs_85 at 1.62 V) to 0.989 (sf_85), missed
     -

Block A holds every binding row. Its supply coupling is a twentieth of block B's, because nothing ties VDD to its
VCAS but the reference's output, while block B's pocket junction and native follower do. At equal current and
gate area the tie does not widen the bandwidth here: block B is 1 to 3.5 % slower than block A at every corner. Block
A's flatness misses the stretch row as block B's does, with the 21/20 finger ratio that centres the gain at 50 uA,
and by more at sf_85; no run here took that difference apart.

With both blocks in one netlist, the 40 mismatch samples draw their values across both blocks' devices, so block
B's gain sigma moved from 0.0120 to 0.0137 against the run before block A joined; block B's other figures moved at
most in their sixth digit.
