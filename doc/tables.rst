Device tables
=============

The sizer reads every small-signal quantity from tables that ngspice sweeps at each corner, not from square-law
guesses. A table holds one model at one process corner and temperature. It is swept per finger, at the finger
widths the layout draws, because SKY130's models are binned and do not scale between bins. ``make tables`` builds
every table into build/tables/, holds two corners to a second simulation and draws the charts below.

Contents
--------

Quantities are those of one finger (``nf=1``). pfet_01v8 is swept mirrored: its table's VGS, VDS and VBS are VSG,
VSD and VSB, and its currents flow from source to drain.

.. list-table::
   :header-rows: 1

   * - quantity
     - unit
     - source in ngspice
   * - id
     - A
     - channel current, operating-point ``id`` (drain junction leakage not included)
   * - gm, gmb, gds
     - S
     - ``gm``, ``gmbs``, ``gds``
   * - cgs, cgd, cgb
     - F
     - intrinsic ``-cgs``, ``-cgd``, ``-cgb`` plus the overlap terms ``cgso``, ``cgdo``, ``cgbo``
   * - cds
     - F
     - intrinsic ``-cds``, the drain charge's change with the source voltage, negative in saturation; a
       diode-connected finger loads its node with cgs + cgb + cdb + cds
   * - cdb, csb
     - F
     - intrinsic ``-cdb``, ``-csb`` plus the junction ``capbd``, ``capbs``
   * - isb
     - A
     - source junction current ``ibs``, positive when forward biased

gm/ID and gmb/gm are derived at lookup. cdb, csb and isb are held for an inner and an outer finger. Magic's
generator draws 0.29 um diffusion strips, so an inner finger owns half of each shared strip (area 0.145 W um2,
perimeter W + 0.29 um) and an outer or single finger a whole one (0.29 W um2 and 2 (W + 0.29) um). These are the
values in block B's extracted netlist (0.725 um2 and 5.29 um for a 5 um inner finger, 0.58 um2 and 4.58 um for a
single 2 um finger).

The tables hold the model's intrinsic operating-point values. The kit's cells add a source and a drain diffusion
resistance of 0.14/W squares, which the extracted netlist keeps because Magic writes no ``nrs`` or ``nrd``. At the
check points (``python -m wilgm.tablecheck``) gm, gmb and gds at the terminals are 0.2 to 0.6 % lower. In a hand calculation,
the terminal values are the intrinsic ones over 1 + (gm + gmb + gds) Rs, and for the 2/1 um pfet_01v8 at tt_27
(Rs = 0.07 squares of 1670 ohm, 117 ohm) that is (23.3 + 5.4 + 0.07) uS x 117 ohm = 0.34 %, the gap the check
shows. The same resistance adds Cgs gmb Rs = 10.4 fF x 9.43 uS x 117 ohm = 0.011 fF to the terminal Cgb of that
pfet at fs_125, the 2.8 % by which its table Cgb misses.

Grid
----

.. list-table::
   :header-rows: 1

   * - model
     - finger W (um)
     - L (um)
     - VBS (V)
   * - nfet_01v8
     - 1, 1.125, 2, 4, 5
     - 0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2, 3, 4
     - -1.2, -0.9, -0.6, -0.4, -0.2, 0, then 0.1 to 0.7 in 0.1 steps
   * - nfet_01v8_lvt
     - 1, 2, 4, 5
     - as nfet_01v8
     - as nfet_01v8
   * - pfet_01v8
     - 1, 2, 4, 5
     - as nfet_01v8
     - -1.2, -0.9, -0.6, -0.4, -0.2, 0
   * - nfet_03v3_nvt
     - 1, 2, 4, 5
     - 0.5, 0.6, 0.7, 0.8, 0.9
     - as nfet_01v8

VGS runs from 0 to 1.8 V in 50 mV steps and VDS from 0 to 1.8 V in 100 mV steps. The native device (the bias
branch's follower) conducts below VGS 0, so its VGS starts at -0.3 V, and its model card covers L from 0.5 to
0.908 um only. The corners are the five processes
of signoff/mirror.limits.toml at each of its temperatures (-40, 27 and 85 C), plus 125 C, which no row names but
where the body current is largest: 20 corners, 60 ngspice runs (one per corner and group: the two thin-oxide
nfets, the pfet and the native nfet) and 26 055 460 bias points of one finger. The junction parts of the outer finger come from a second VDS-VBS sweep at VGS = 0.9 V, where
each instance's ``as``, ``ad``, ``ps`` and ``pd`` are altered. Its junction capacitances add to the inner finger's.
Its body current is the inner finger's scaled by the ratio of the two sweeps, because the drain current through the
source resistance lowers the internal VBS and so the current moves with VGS.

On this machine ``taskset -c 0,1 python -m wilgm.sweep`` took 278 s on 2 workers before the native device was
added, and with it 64 s on 8 workers (``make build/tables/built``). The
files take 1.1 GB (``du -sh build/tables``).

Deep n-well
-----------

The kit has no separate card for a device in deep n-well. nfet_01v8 and nfet_01v8_lvt inside a pocket are the same
models with the p-well as their fourth terminal, so one table serves both. What changes is the range of VBS that
the reader accepts. In the substrate VBS stays at or below 0 V. In a pocket it runs from -0.6 V to +0.7 V, because
the tied cascode's body sits at its gate and reaches 0.5 V and above when cold or at 250 uA (design review, R7).

NPN
---

``python -m wilgm.npn`` (part of ``make tables``) sweeps the kit's vertical NPN, npn_05v5_W1p00L1p00, at every
corner: Vbe from 0 to 0.8 V in 10 mV steps with the collector 1 V above the base, as M3's source, p-well and deep
n-well see it. It stores the collector and base current of one instance in build/tables/sky130A/npn_05v5/, and
``wilgm.npn.load(corner)`` interpolates them on their logarithm. The model depends on the resistor corner only,
and every process section of the kit's library takes the nominal one, so the five processes give the same currents.
Below about 0.4 V the stored currents are mostly ngspice's gmin current across the reverse-biased collector
junction (a few pA), which the sign-off benches carry too.

Reader
------

``Table.lookup(quantity, w, l, vgs, vds, vbs, source, drain, well)`` from ``wilgm.tables.load(model, corner)``
returns a value or an array of values. W must be a swept width. L is interpolated as a power law between the swept
lengths of its own bin (the kit's bins are half-open, [lmin, lmax)), never across a bin boundary. The bias is
interpolated trilinearly, on the logarithm for id, gm, gmb, gds and isb. Every lookup off the grid, outside the
well's VBS range, in a file that is missing or garbled, in a wrong unit or from a kit other than the one asked for
raises ``TableError``.

Check against a second simulation
---------------------------------

``python -m wilgm.tablecheck`` (part of ``make tables``) simulates one finger of each model at tt_27 and fs_125
and compares each quantity at one bias point (nfet_01v8 2/1 um at VGS 0.8 V, nfet_01v8_lvt 5/0.5 um at 0.6 V,
pfet_01v8 2/1 um at VSG 1.2 V, each at VDS 0.9 V and VBS -0.2 V, and nfet_03v3_nvt 5/0.8 um at VGS 0.3 V, VDS
0.9 V and VBS -0.9 V, the follower's bias). gm, gmb and gds are central differences of the
terminal drain current, the capacitances the imaginary part of a terminal current in .ac at 1 MHz, and the body
current a 0 V source in the body lead at VBS = 0.5 V. Points between the grid lines test the interpolation. The
worst errors of that run (``make tables``, with the native device), over both corners and the four models:

.. list-table::
   :header-rows: 1

   * - comparison
     - tolerance
     - worst error
   * - id
     - 2 %
     - 0.00 %
   * - gm, gmb, gds
     - 2 %
     - 0.57 %
   * - gmb/gm
     - 2 %
     - 0.00 %
   * - cgs, cgd
     - 2 %
     - 0.56 %
   * - cgb
     - 2 %
     - 2.81 % (pfet_01v8 at fs_125, listed as ``wilgm:miss:table_pfet_cgb``); the others 0.84 %
   * - cdb, csb, both geometries
     - 2 %
     - 1.03 %
   * - isb, both geometries
     - 2 %
     - 0.48 % (nfet_03v3_nvt at tt_27); the others 0.02 %
   * - id off the grid in L only
     - 5 %
     - 2.26 %
   * - id off the grid in VGS only (25 mV off)
     - 5 %
     - 2.20 %
   * - id off the grid in VDS or VBS only
     - 5 %
     - 0.52 %
   * - id, gm off the grid in every axis
     - 5 %
     - 4.30 %
   * - cgs off the grid in every axis
     - 5 %
     - 0.53 %

The 0.2 to 0.6 % in the conductances is the diffusion resistance above, and so is the Cgb miss. A swapped gm and
gmb, a factor of two or a sign flip lies far beyond 2 %, and the unit tests show that doctored copies of the tables
fail. The interpolation error is largest for nfet_01v8_lvt. The sizer should keep L on the swept lengths.

Charts
------

``python -m wilgm.charts`` writes gm/ID against ID/W, gm/gds and fT against gm/ID, and the body current against VBS
at each temperature to build/tables/charts/. The two below were drawn by that command from the tables of the run
above.

.. figure:: figures/gm_id.png

   gm/ID against ID/W at tt_27, VDS 0.9 V and VBS 0.

.. figure:: figures/body_current.png

   Source-body current of one 5/0.5 um nfet_01v8_lvt finger with an inner source (the tied cascode's finger) in a
   pocket, at tt and four temperatures.

The body current below about 0.3 V at -40 C and 27 C is ngspice's gmin across the junction (1e-12 S), not the
diode. pfet_01v8 shows a second subthreshold slope between about 1e-8 and 1e-7 A/um. It comes from the model card
and was not looked into further.

Not covered
-----------

- Only tt_27 and fs_125 are held to a second simulation. The other 18 corners are written by the same code.
- Fingers with ``nf`` above 1 and widths other than those swept need new sweeps.
- The tables carry no mismatch. Monte Carlo stays with the benches.
