Sizer and the built block B
===========================

The sizer chooses the device sizes and bias current of block B from the specification, the device tables and the
circuit equations, and predicts every row at the 15 corners of the specification and at the five supply crossings
of signoff/mirror.toml. Its first design kept the devices of the hand-sized block (design/mirror_b.hand.json),
added a bypass capacitor of ten 5/4 um nfet_01v8 fingers from VCAS to VSS and set IBIAS to 4.5 uA. That design was
built through schematic, layout and extraction, compared row by row with the hand-sized block and, no worse on any
binding row, became design/mirror_b.json (design review, T3). Since issue 23 IBIAS comes from the die's pfet
reference on a rail that droops to 1.62 V, the bias branch's follower is native, and the sizer's present design
is built (Bias input from the die's reference, below). The hand-sized block's choices are kept below because they
are the sizer's reference.

``make size`` runs the sizer and writes design/mirror_b.sized.json. The file names the command that made it and
holds the design in the form of design/mirror_b.json, its estimated area and its predicted figures at all 20
corners. ``make size-check``, part of ``make``, sizes again and compares the result with the committed file. Both
targets then do the same for block A's bias branch (Block A: bias branch and sizing, at the end of this note).

Regeneration on another host
----------------------------

The device tables are rebuilt by ngspice on every machine, so their values differ between hosts in the last bits,
and OpenBLAS picks its kernels by CPU. A text comparison of full-precision floats failed on that account: a
reference-row limit came out as 3.9654558577024273 against the committed 3.9654558577024 (``make size-check`` on a
build of c1df72e, design unchanged). The sizer now keeps such differences out of the result:

- every figure, limit and area estimate is written at four significant digits, and the check compares the design
  exactly and every figure against its written value within half a unit of the fourth digit;
- costs are compared on a grid of 1e-6 MHz, so that a last-bit difference cannot reorder two designs;
- the Makefile runs every Python step with one OpenBLAS thread and one fixed core type (Nehalem);
- where the check's sizing still ends on another design, both designs are scored at every corner on this host,
  both costs are printed, and the check passes only if they agree on that grid, holding the committed design's
  figures to the file.

tests/test_sizer.py moves every tabled value of the devices and the NPN by 1e-12 of itself, sizes again and
requires the committed design and a passing check
(``test_tables_perturbed_in_their_last_bits_size_the_same_design``), and holds the check to a figure off in its
last written digit (fails), a difference below that digit (passes), another design at the same or another cost,
and a missing or garbled file. The bias axes are left as they are in that test, because the sweeps compute them in
Python and every host writes the same grid.

Time
----

One sizing of block B, ``OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1 OPENBLAS_CORETYPE=Nehalem taskset -c 0
python -m wilgm.sizer --check``, on core 0 of this machine (AMD EPYC, 8 cores), with the same device tables. The
times are the sizer's own (its ``size:`` lines); starting Python and importing scipy and sympy add about 1.1 s.

.. list-table::
   :header-rows: 1

   * - commit
     - search
     - polish
     - whole sizing
   * - a942646, before
     - 38.5 s
     - 130.5 s
     - 173.6 s
   * - b4d3bfa, lookups gathered, corners together
     - 13.1 s
     - 11.1 and 12.9 s
     - 26.5 and 28.4 s
   * - dbcce77, after (``taskset -c 0 make size-check`` in a clean clone, two runs)
     - 3.4 s
     - 4.1 and 4.0 s
     - 9.5 and 9.4 s

Every run ends on the same design. The same check with every core free took 9.9 and 10.3 s, and ``make
size-check`` 10.6 s of wall time on core 0.

Issue 23 added the native follower, the pfet reference and five corners, and released the gain and Rout reference
rows, so far more of the search's designs reach the operating point solve. The same command on core 0 took 12.3
and 13.5 s with every core free and 14.7 and 15.2 s with tests on four other cores (search about 4 s, polish of 227
designs about 4 s, refinement about 3 s), and CI's ``make size-check`` on a clean clone of 1f7edc9 took 10.2 s, past
the plan's 10 s, which ``wilgm:sizer_time`` lists. What changed before it:

- a lookup gathers the eight corners of each point's cell directly from a flat grid and takes many requests and
  corners in one pass, bit for bit as alone (``wilgm.tables.lookups``);
- the corners of a design, and the polish's neighbours of a step, are solved together;
- the search judges a generation at a time, so that its designs are solved together (Search, above);
- Newton's 2 by 2 step is Cramer's rule, and the points of a corner stop together, as they would alone;
- the start of X, the compliance scan and the bandwidth's fine grid each take every eighth or tenth point first,
  then the points of the step where the quantity crosses, which gives the whole grid's first crossing wherever
  it crosses once;
- the bias branch, its two diodes and M1's diode voltage are kept by the devices that set them;
- table files are read whole, member by member, with their CRC checked.

Inputs
------

The corners and every limit are read from signoff/mirror.limits.toml, and the supply crossings from the
[[corner]] entries of signoff/mirror.toml (``--config``). design/sizer_b.toml holds what the specification does
not: the benches' conditions (among them the die's reference mirror, the rail's low end and the pin's headroom),
the search space, the weights of the objective, the plan's design targets and the figures taken from the
hand-sized layout.

.. list-table::
   :header-rows: 1

   * - input
     - from
   * - device quantities of nfet_01v8, nfet_01v8_lvt, the native nfet_03v3_nvt and the reference's pfet_01v8
     - the device tables (doc/tables.rst), at every corner and at 125 C; a supply crossing reads the tables of its
       process and temperature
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
IBIAS (the native MG may sit at VGS 0 or below, so the IBIAS node is sought from VB up), then VCAS and node X
together by Newton's method. At X, M2's current equals M3's channel current, M3's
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
     - the row's own definition: Iout solved from 0.9 V down in 5 mV steps, to the first point 1 % off (R3),
       every eighth step first and then the steps inside the one where Iout leaves the band
   * - supply_b
     - VDD driving VCAS through the pocket junction, the VCAS wiring and MF's gds, and through the IBIAS node,
       which MF follows: MF's Cgd, the IBIAS wiring and the reference pfet's gds and Cgd + Cdb at its VSD (VDD
       less the pin, its VSG set by IBIAS) into the diodes MG and MB; up to 10 MHz
   * - ibias_b
     - IBIAS, MF's current and the NPN's collector current, all drawn from VDD (T5)
   * - flat_b
     - the greatest gain error at 1, 2, 5, 10, 25, 50, 100, 175 and 250 uA
   * - ibody_b
     - M3's junction currents at 125 C, at each process's hottest corner

The bias branch must hold VCAS within 48 mV of its 50 uA value at 250 uA and 125 C (R2's 50 mV less a 2 mV
margin for the model, whose first native design came out at 49.99 mV against 50.2 mV on extraction), the IBIAS pin
must sit at most 1.32 V, 0.3 V below the rail's 1.62 V (C1), at every corner, and M2's Vds at 250 uA is compared
with the square law's 2 ID/gm (R10). The 125 C figures are taken at each process's hottest corner of the
specification, not at a crossing.

Search
------

A fixed-seed differential evolution of scipy (20 generations of 84 designs) chooses the discrete sizes: the unit
finger W and L of M1 and M2, their finger counts, the tied device's flavour, W, L and finger count, MB's W and L,
the ratio of MS to MB and of MF to MG, MG and MF's W, the number of 5/4 um nfet_01v8 fingers of a bypass
capacitor on VCAS and IBIAS in 0.5 uA steps. The search sees the eleven corners of the screening list
(``wilgm.sizer.SCREENING``, the hottest and coldest corner of each process and tt_27) and stops a design at the
first row it must meet and misses. Each generation is judged at once (scipy's deferred updating): the DC and
mismatch figures of its designs at the first screening corner are solved together, then the small-signal figures
of those that pass, and a design that passes both, or does not solve, goes on alone. The figures come out bit for
bit as alone (``test_generation_solved_together_as_alone``). A discrete polish follows: from the reference, and from the search's best where
that meets every row it must, the best of the steps that move one choice up or down, judged at every screening
corner, while a step lowers the cost. Nelder-Mead then refines IBIAS (to 10 nA) and MB's L inside its model bin
(on the 5 nm grid), and every corner is checked. A corner that binds outside the screening list joins it and the
refinement runs again.

A design that misses a binding row, or a reference row, is never chosen. Among the others the sizer maximises the
worst corner's bandwidth in MHz, less 0.01 MHz a um2 of area, less 20 MHz for each unit of a stretch row's excess
relative to its limit (R10's shortfall counts in units of 0.1 V), and less 50 MHz for each unit of a design
target's excess relative to the room between the target and the limit. The targets are the plan's budgets: gain
0.985 to 1.015 at every corner, sigma 1.5 % at tt_27 (2 % with three times the 11 % uncertainty of a 40-sample
sigma kept free), 250 MHz at tt_27, Rout 5 Mohm, vmin 0.45 V, supply 0.5 uS, bias current 10 uA and area 1500 um2.
A longer L of M1 and M2 cuts the Vds error but costs bandwidth, which the cost sees directly (R9). An unreachable
specification ends with ``size: infeasible:`` and every row missed, each with its best figure and worst corner.

Reference rows
~~~~~~~~~~~~~~

``[reference]`` in design/sizer_b.toml names the hand-sized block. The sizer predicts it at the 15 corners of the
specification, with IBIAS from the pfet reference, and holds each binding row, and each stretch row it meets
(ibias_b; never area), at the reference's own margin to its limit at its worst corner, at those corners only:
sigma at most 0.0159, bw_b at least 176.7 MHz, vmin_b at most 0.440 V, ibias_b at most 14.04 uA. A design within
0.01 % of a limit of the reference counts as no worse. supply_b is held 0.04 uS (2 % of its limit) below the
reference's 0.746 uS, because its 10 MHz figure is set by femtofarads of wiring that the model holds at the
hand-sized layout's values (Attempts below).

The hand-sized block is no design at the rail's low end: its lvt follower puts the pin at 1.59 V at fs_m40 by the
model (1.54 V on the extraction of the block built before issue 23, which has the same bias branch), past the
headroom row. No design with native followers reaches its gain and Rout
margins, so ``[reference.released]`` releases gain_b (0.9895 to 1.0105) and rout_b (3.966 Mohm), each with its
reason. With them held, ``make size`` ends ``size: infeasible:`` with gain 0.9889 at fs_m40 and 1.014 at sf_85 and
Rout 3.965 Mohm at fs_85 at best (``python -m wilgm.sizer --settings`` with the table removed). A diode-connected
native MG sits near the edge of saturation (VDS = VGS with a threshold near 0 V), which may be why VCAS tracks X
less closely over temperature; no run here isolates that. Each row stays held at its limit at every corner.

The reference also starts the search and the polish, with its own sizes added to the search's lists, its follower
made native at the search's one length and a bypass of the search's least ten fingers, because the hand-sized
block has none.

The weights were set by sizing with them. In a one-off run with 5 MHz for a unit of stretch excess
(``python -m wilgm.sizer`` with mhz_per_stretch = 5, not kept) the sizer bought bandwidth with flat_b (16.98 % at
ss_85) and left M2 193 mV short of saturation at 250 uA; at 20 MHz flat_b stays near the hand-sized block's.

Result
------

From ``make size`` at dde881d (140 s on one core of this machine, ``taskset -c 4 python -m wilgm.sizer``; 32 s of
search, 104 s of polish over 274 designs): the hand-sized block with a bypass capacitor of ten 5/4 um nfet_01v8
fingers from VCAS to VSS, about 1.4 pF (ngspice's cgg of one finger is 142 fF at fs_85, in a probe of the supply
deck), and IBIAS 4.5 uA. That block is compared with the hand-sized one below (Comparison).

From ``make size`` in issue 23, with the native follower, the pfet reference and the supply crossings: M3 22
fingers of 5/0.35 um, MB and MS 2/1.5 um, MG and MF native 5/0.8 um, ten bypass fingers and IBIAS 3.17 uA, built
as design/mirror_b.json. The tables below are of this design.

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - IIN
     - input
     - signal current, sunk by the block
   * - IOUT
     - output
     - mirrored current, sunk by the block; the load holds it near 0.9 V
   * - IBIAS
     - input
     - bias reference current, 3.17 uA from the die's pfet mirror on VDD, sunk by the block at about 0.7 to 1.1 V
   * - VDD
     - supply
     - 1.8 V; drain of the follower MF, deep n-well and its n-well ring
   * - VSS
     - supply
     - ground, substrate guard ring

Devices
~~~~~~~

Every finger is its own instance in the netlist, as in the layout; the schematic draws each device once as an
instance array of its fingers (Schematic, below).

.. list-table::
   :header-rows: 1

   * - device
     - kind
     - fingers x W / L (um)
     - role
   * - M1
     - nfet_01v8
     - 20 x 2 / 1
     - input diode
   * - M2
     - nfet_01v8
     - 21 x 2 / 1
     - output device, W2/W1 = 1.05
   * - M3
     - nfet_01v8_lvt
     - 22 x 5 / 0.35
     - tied cascode in the pocket; drains on both outer strips, sources on the 11 inner strips
   * - MB
     - nfet_01v8
     - 1 x 2 / 1.5
     - bias diode, sets VCAS
   * - MS
     - nfet_01v8
     - 2 x 2 / 1.5
     - sink under the follower, 2 x IBIAS
   * - MG
     - nfet_03v3_nvt
     - 1 x 5 / 0.8
     - level shift, replica of MF
   * - MF
     - nfet_03v3_nvt
     - 2 x 5 / 0.8
     - source follower from VDD that drives VCAS
   * - MC
     - nfet_01v8
     - 10 x 5 / 4
     - bypass capacitor, gate on VCAS, source, drain and bulk on VSS; lowers the bias node's impedance, the R_B
       of the model

Comparison
~~~~~~~~~~

This comparison is of the first sizing (dde881d), with an ideal IBIAS; Bias input from the die's reference, below,
compares the present block with it. Worst corner of every binding row: the sizer's prediction of its design (design/mirror_b.sized.json), that design
extracted (``signoff run signoff/mirror.toml -j 6`` at dde881d, committed as views/values.csv) and the hand-sized
block extracted (signoff run at fdf9ac8, the views/values.csv of that commit).

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - sized, predicted
     - sized, extracted
     - hand-sized, extracted
   * - gain_b, least
     - 0.98
     - 0.9917 (fs_m40)
     - 0.992270 (fs_m40)
     - 0.992270 (fs_m40)
   * - gain_b, greatest
     - 1.02
     - 1.010 (sf_85)
     - 1.01104 (sf_85)
     - 1.01104 (sf_85)
   * - gain_sigma_b
     - 0.02
     - 0.0159 (ff_m40), 0.0135 (tt_27)
     - 0.0145 (tt_27, 40 samples)
     - 0.0120 (tt_27, 40 samples)
   * - bw_b
     - 150 MHz
     - 187.8 (fs_85)
     - 205.2 (ss_85)
     - 187.3 (fs_85)
   * - rout_b
     - 1 Mohm
     - 3.965 (fs_85)
     - 3.84542 (fs_85)
     - 3.84543 (fs_85)
   * - vmin_b
     - 0.5 V
     - 0.4398 (fs_85)
     - 0.426828 (fs_85)
     - 0.426828 (fs_85)
   * - supply_b
     - 2 uS
     - 0.306 (fs_85)
     - 0.266 (fs_85)
     - 0.277 (fs_85)

Stretch rows, sized extracted against hand-sized extracted: ibias_b 14.04 against 14.04 uA, settle_b 2.15 against
1.94 ns (ss_85 and fs_85), flat_b 7.21 % against 7.21 % (both missed), ibody_b 2.57 against 2.57 uA (both missed),
area_b 1613 against 830 um2, and the ripple row 2.46 against 16.6 uA at the worst corner: the bypass takes most
of the logic's supply noise off VCAS.

The sized design is no worse on any binding row, so it is the built block:

- gain_b, rout_b and vmin_b are the hand-sized block's to 0.01 %: the devices that set them are the same. The
  differences in the fifth figure come from the wiring of the larger layout.
- bw_b rises 9.5 % and supply_b falls 4.0 %.
- gain_sigma_b of the 40-sample row is 0.0145 against 0.0120. M1, M2 and M3 are the same devices and MC draws no DC
  current. The bypass fingers shift which draw lands on which finger. The 500-sample runs of ``make mc`` below tell
  the two blocks apart no more than their own spread.

.. list-table::
   :header-rows: 1

   * - block
     - run
     - sigma of gain_b, 500 samples at tt_27
     - 95 % interval
   * - sized (built)
     - ``make mc`` at dde881d
     - 0.01343
     - 0.01264 to 0.01432
   * - hand-sized
     - ``make mc`` at 991944b
     - 0.01335
     - 0.01257 to 0.01424

The hand-sized run was made before the block's ports moved to its edge, and no later run of it is recorded. Both
runs are described in Block B: step, body-current and ripple benches, and make mc (Monte Carlo, 500 samples).

Bias input from the die's reference
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Issue 23 drives IBIAS from a 4/1 um pfet_01v8 mirror output on VDD in every bench and adds the five supply
crossings. The block built before it (lvt follower, c2ad9f6) and the present one, each extracted and run with the
same benches and corners (``signoff run signoff/mirror.toml --only drc,lvs,pex,spec`` on each; the present block's
values equal those of ``make`` at 1f7edc9), worst corner of each row over the 20 corners:

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - before (lvt follower)
     - after (native follower)
   * - gain_b
     - 0.98 to 1.02
     - 0.9857 (fs_m40 at 1.62 V)
     - 0.9841 (fs_m40 at 1.62 V)
   * - gain_sigma_b
     - at most 0.02
     - 0.0144
     - 0.0120
   * - bw_b
     - at least 150 MHz
     - 205.1 (fs_85 at 1.62 V)
     - 204.0 (fs_85 at 1.62 V)
   * - rout_b
     - at least 1 Mohm
     - 3.82 (fs_85 at 1.62 V)
     - 2.98 (fs_85 at 1.62 V)
   * - vmin_b
     - at most 0.5 V
     - 0.423 (fs_85)
     - 0.395 (fs_85)
   * - supply_b
     - at most 2 uS
     - 3.18 (fs_m40 at 1.62 V), missed
     - 0.546 (fs_85 at 1.62 V)
   * - ibias_headroom_b, at 1.62 V
     - at least 0.3 V
     - 0.083 (fs_m40), missed
     - 0.579 (fs_m40)
   * - vcas_shift_b, 125 C
     - at most 50 mV
     - 48.2 (fs at 1.62 V; no row yet)
     - 47.1 (fs_m40 at 1.98 V)
   * - ibias_b (stretch)
     - at most 15 uA
     - 13.59 (fs_85)
     - 10.00 (fs_85)
   * - flat_b (stretch)
     - at most 3 %
     - 7.31 (fs_85 at 1.62 V)
     - 8.02 (fs_85 at 1.62 V)
   * - ripple_b (no limit)
     - none
     - 1.71 at tt_27, 2.48 at most
     - 2.22 at tt_27, 3.25 at most
   * - area_b (stretch)
     - at most 2500 um2
     - 1613
     - 1674

Gain and Rout, whose reference rows are released, move toward their limits and hold them. Two sizings before this
one were signed off the same way and not kept: without a floor on the bypass the sizer dropped it (ripple 11.1 uA
at tt_27), and with a floor of eight fingers ripple was 2.95 uA; the floor is now the earlier block's ten fingers.
The first native sizing, before the R2 margin, came out at 50.2 mV of VCAS drop on extraction.

Attempts
~~~~~~~~

Each built through the layout and signed off in a scratch copy of the working tree between fdf9ac8 and d02bc89,
which no commit holds (``signoff run signoff/mirror.toml -j 6``, one-off runs), its design file kept in
tests/cases/sizer/:

.. list-table::
   :header-rows: 1

   * - attempt
     - design
     - extracted, worst corner
     - against the hand-sized block
   * - 1, no reference (attempt_1.json)
     - M1 and M2 30 and 32 x 2 / 0.75, M3 18 x 5 / 0.35, MB and MS 1.125 / 0.5, MC 12 fingers, IBIAS 2.544 uA
     - bw 201.3 MHz, rout 2.87 Mohm, vmin 0.362 V, supply 0.394 uS, gain 0.9963 to 1.0156, sigma 0.0154
     - worse on gain, rout and supply: the sizer spent the slack the hand-sized block keeps
   * - 2, reference rows (attempt_2.json)
     - hand-sized with MC 3 fingers
     - bw 199.5 MHz, supply 0.300 uS, sigma 0.0169 (40 samples), the rest the hand-sized block's
     - supply worse by 8.5 %: with the devices unchanged the wiring moved it (below)
   * - 3, polish (attempt_3.json)
     - hand-sized with MC 7 fingers
     - bw 203.9 MHz; supply 0.290 uS, or 0.277 uS with VSS's track next to the array
     - supply worse by 4.9 %, or by 0.25 %
   * - 4, supply spare (design/mirror_b.json)
     - hand-sized with MC 10 fingers
     - as the comparison above; supply 0.278 uS with the old track order
     - no worse on any binding row

Attempt 1 is the sizer as it stood at fdf9ac8 with MB's length put on the grid; it also drew metal 1 gate pads
under the minimum area at M3's 0.35 um length, which the pocket generator now joins. Its bypass row, laid out
last, ran the VDD and IBIAS port tracks over it (6.65 fF from IBIAS to VDD, supply_b 0.475 uS); with the bypass
first in the row supply_b fell to the table's 0.394 uS. In attempt 2 supply_b still rose with the devices those of
the hand-sized block, and one line at a time the extracted wiring showed why
(signoff's supply deck at fs_85 on the hand-sized extraction with each Cw line swapped for attempt 2's): 0.14 fF
more from IIN to VDD, 0.11 fF less from IOUT to VDD, 0.13 fF less from X to VDD and 0.31 fF more from VB to VDD
each move the 10 MHz figure by 1 to 3 %. The model keeps these at the hand-sized layout's values, so the sizer now
holds supply_b 2 % of its limit below the reference, and the bias row's tracks run with VSS next to the array.
That order lowers the sized design's supply_b from 0.278 to 0.266 uS but raises the hand-sized block's from 0.277
to 0.287 uS (a scratch signoff run of design/mirror_b.hand.json with the layout script of d02bc89); the comparison
above takes the hand-sized block as it was signed off.

Schematic
---------

``python -m wilgm.schematic`` draws each block from its design file, read through ``wilgm.design``. Each device is
drawn once, as an xschem instance array of its fingers (``M1[19:0]``), which xschem netlists as one instance a
finger (``XM1[19]`` to ``XM1[0]``). Devices stacked drain on source through a net that is no port share a column
(M2 and M3 on X; in block B MB and MG on VB, MS and MF on VCAS; in block A MB and MG on VB). A diode-connected
bottom device is mirrored to face its partner in the next column and their gates share one wire. Bottom sources drop
to a ground rail that ends at the VSS pin; bulks and drains on VSS tie to the source beside the device. Drains on IOUT
and VDD run up to a wire of their own to the pin at the right; IIN and IBIAS are input pins at the left. Gates and
bulks whose wire would cross the sheet carry a label (VCAS at M3 and MC in block B, IBIAS at M3 and MC in block A,
VSS at the bulks of stacked devices); a wired net with no pin or label gets one wire label with its name. The emitter
refuses a drawing in which a pin lands on no wire end or label, or one group of wires holds two nets.

M3 has shared strips, so its outer fingers own whole drain strips and their ad, as, pd and ps differ from the inner
fingers'. An instance array carries one attribute set, so M3 is drawn as two arrays side by side, ``M3[20:1]`` and
``M3[21],M3[0]``; an odd finger count gives three, its two outer fingers differing too. A text beside each device
gives fingers x W/L in um.

ngspice reads a bracket in an ``@m`` path as an index, so benches/analysis/parameters.py renames xschem's finger
names (``XM1[3]`` to ``XM1_3``) before it prints device parameters.

The views of 1215b92, built on that tree (``make netlist``, ``make build/netlist/mirror_a.spice``, ``make
build/gds/mirror_b.gds``, ``signoff run signoff/mirror.toml --only lvs -j 1``, ``make testbench`` for each block),
against the per-finger schematic of a1b1f7f:

.. list-table::
   :header-rows: 1

   * - check
     - block A
     - block B
   * - netlist device lines, sorted, instance names left out
     - 92, the same as at a1b1f7f
     - 79, the same as at a1b1f7f
   * - LVS against the layout
     - 92 devices and 5 ports match (signoff run in make at 7103db0)
     - 79 devices and 5 ports match
   * - testbench: gain, ibias_ua, bw_mhz
     - 1.00725, 3.147, 271.8
     - 1.00049, 9.494, 265.1, the same as at a1b1f7f

Testbench
---------

``python -m wilgm.schematic`` writes beside each block's schematic and symbol a testbench, xschem/mirror_b_tb.sch:
VDD 1.8 V, IIN 50 uA with an ac source and 50 fF to VSS, IOUT held at the design's 0.9 V, IBIAS at the design's
value from the die's reference (two 4/1 um pfet_01v8 of the kit's symbol on VDD, the reference current into the
input one), the kit's corner library at tt and a control block that prints gain, ibias_ua and bw_mhz. The
schematic holds neither the pocket junction nor the vertical NPN, which signoff's benches add to the extracted
netlist. ``make testbench`` netlists it with xschem and runs ngspice. For the block built at 1f7edc9 it gives gain
1.00049, ibias_ua 9.494 and bw_mhz 265.1, against 1.00041, 9.494 uA and 230.0 MHz extracted at tt_27 in the signoff run of
``make`` at 1f7edc9. The test (tests/test_schematic.py) holds the gain within 0.3 %, the bias
current within 2 % and the bandwidth within 25 % above the extracted block's.

Hand-sized reference
--------------------

design/mirror_b.hand.json, the block signed off at fdf9ac8 and the sizer's reference. Its sizes came from corner
sweeps of the schematic; the sized design keeps them all and adds the bypass. Its choices:

- **Tied device.** M3 is nfet_01v8_lvt, 80 um wide in 16 fingers, because its forward body current at 85 C is the
  central constraint (design review R1). Putting the sources on the inner strips only gives 11.6 um2 of source
  diffusion instead of 23 um2 for separate fingers, which halves the source junction's area at a given Vgs3.
- **Bias branch.** VCAS = Vgs(MB) + Vgs(MG) - Vgs(MF). MG and MF run at the same current density, so VCAS follows
  Vgs(MB) and tracks the nfet corner as Vgs1 does. The follower supplies M3's body current from VDD, so the body
  current no longer comes out of IBIAS (R2). A single 10 uA diode at VCAS was tried first, in one-off schematic
  runs that are not kept, and starved at 125 C and 250 uA, where the body current reached 9 to 12 uA.
- **Vds2.** X sits at 0.35 to 0.37 V over the 15 corners, below the 0.45 to 0.5 V first proposed. With VCAS near
  0.95 V the compliance was 0.59 V at fs_85 in a one-off schematic run (not kept), because M3's drain junction
  to the p-well turns on as Vout falls (R6). VCAS of 0.74 to 0.85 V keeps vmin_b under 0.43 V at every corner.
- **Ratio.** The lower Vds2 leaves a systematic error of about 4 to 6 % (the sweep's gain divided by 1.05) that
  the 21/20 finger ratio cancels. Over the 15 corners the gain then spans 0.993 to 1.011 on the schematic, the low
  end cold (no body current, largest Vds error) and the high end hot.
- **Finger width.** Unit fingers of 2 um keep the kit's per-instance mismatch factor low (R8). A schematic Monte
  Carlo of 40 samples gives a sigma of 1.49 % (``signoff sim signoff/mirror.toml dc --schematic --corner tt_27``)
  and the extracted one 1.20 % (signoff run at fdf9ac8). Their ratio of 1.24 lies inside the band of about 1.37 that two
  independent 40-sample estimates leave at 95 %, so the runs do not tell the two apart.
- **Supply.** The pocket junction (28 to 57 fF from VCAS to VDD over the corners, cpocket_ff of the ac bench in the
  signoff run at fdf9ac8) sees the follower's output impedance, so gsup_b stays under 0.3 uS, below the 0.5 uS
  target.

125 C lies outside the specification's corners for these rows; it is the ``at`` of the stretch row ibody_b. On the
hand-sized schematic at 125 C, from
``signoff sim signoff/mirror.toml dc --schematic --samples 0 --corner tt_27,ss_27,ff_27,sf_27,fs_27 --at temp=125``:

.. list-table::
   :header-rows: 1

   * - process
     - gain_b
     - gain_250_b
     - ibody_250_b_ua
     - ibias_b_ua
   * - tt
     - 0.983
     - 0.885
     - 9.13
     - 15.0
   * - ss
     - 0.965
     - 0.852
     - 13.9
     - 15.9
   * - ff
     - 0.995
     - 0.909
     - 5.89
     - 14.5
   * - sf
     - 1.001
     - 0.916
     - 4.95
     - 14.3
   * - fs
     - 0.953
     - 0.835
     - 16.3
     - 16.4

The follower keeps VCAS at 0.72 to 0.78 V at 50 uA, but the body current itself is lost from Iout: at fs and
250 uA it is 6.5 % of Iout, and gain_b would miss its 0.98 at fs and ss if 125 C were one of its corners.

Accuracy
--------

tests/test_sizer.py holds the sizer's figures of the built block to its signed-off ones (views/values.csv, from the
signoff run at dde881d): gain within 0.3 %, bandwidth and Rout within 10 %, vmin within 6 %, ibias_b within 1 % and
ibody_b within 5 % at fs. At fs_85 the bandwidth is 8.6 % low (187.8 against 205.4 MHz), Rout 3.1 % high and vmin
3.0 % high. supply_b is 15 % high (0.306 against 0.266 uS), past the test's 10 %: that case is a listed miss
(``wilgm:miss:sizer_supply``), and a second test holds the prediction above the extracted figure, on the safe side
of a max row. The IBIAS path of the supply model is checked against a second simulation: signoff's supply deck at
fs_85 on the hand-sized block's extraction (signoff run at fdf9ac8) gives 0.277 uS as run and 0.222 uS with 1 uF
from IBIAS to ground, and the model's ratio with and without the path is within 10 % of that 1.25. The rest of the
gap is in the junction path: with IBIAS held, the model's 0.275 uS stands against the extracted 0.222 uS.

The small-signal elements at tt_27 are within 3 % of ngspice's own operating point of the hand-sized schematic
(tests/cases/analysis/block_b.toml), c_vcas within 6 %. Compliance and a 4 % gain error are held to
transistor-level ngspice runs in the tests (R3, R4), and the hand-sized block's sigma to the 500-sample Monte Carlo
of ``make mc`` at 991944b (0.01352 against 0.01335). The built block predicts 0.01352 at tt_27 against 0.01343
from its own 500 samples (``make mc`` at dde881d).

Review cases
~~~~~~~~~~~~

Two designs from a seeded random draw inside the sizer's search (seed 20261226), both with M3 as nfet_01v8, are
kept in tests/fixtures/. ``python -m wilgm.predict tests/fixtures/sizer-draw-r05.json
tests/fixtures/sizer-draw-r10.json`` netlists each design's schematic with xschem, runs the dc, ac and rout
benches on it at tt_27 and fs_85 (pocket junction from the sizer's rule, vertical NPN in the DC benches, IBIAS
from the pfet reference since issue 23) and
compares the sizer's figures, predicted without wiring because a schematic has none. The gain is compared as its
signed error Iout/Iin - 1. tests/test_predict.py holds each figure within 25 %, and since issue 11 the compliance
vmin_b_v from the same rout run as well (its figures are not in the table below). The prediction test at twelve
sizing points uses the same command (doc/prediction.rst).

.. list-table::
   :header-rows: 1

   * - design
     - corner
     - gain error, predicted / simulated
     - bandwidth (MHz)
     - Rout (Mohm)
   * - r05
     - tt_27
     - 0.06576 / 0.06556 (+0.3 %)
     - 224.0 / 255.9 (-12.5 %)
     - 12.74 / 13.23 (-3.7 %)
   * - r05
     - fs_85
     - -0.01478 / -0.01376 (+7.4 %)
     - 205.1 / 232.7 (-11.8 %)
     - 1.540 / 1.466 (+5.0 %)
   * - r10
     - tt_27
     - 0.08507 / 0.08915 (-4.6 %)
     - 566.2 / 689.1 (-17.8 %)
     - 6.236 / 6.725 (-7.3 %)
   * - r10
     - fs_85
     - 0.00349 / 0.00774 (-54.9 %, miss)
     - 513.1 / 623.3 (-17.7 %)
     - 1.709 / 1.596 (+7.1 %)

The table is of ``python -m wilgm.predict`` in issue 23. With an ideal IBIAS (before issue 23) r05's gain error at
fs_85 simulated -0.01175 (25.8 % off, listed as a miss then) and r10's 0.01097 (68.2 % off). The pfet reference
moved both simulated figures while the predictions stayed. The sizer takes IBIAS as the reference current at DC,
while the pfet's output current follows its VSD, which with these designs' lvt followers is small; the current
delivered was not measured here. r05 now holds; r10's gain miss
stays listed (``wilgm:miss:review_r10_gain``). The review's first figures, 0.0040 and 0.0210 simulated, were taken
without the vertical NPN, which moves both by about 1 %. For r10 at fs_85 with an ideal IBIAS the prediction
missed by 0.75 % of the ratio while VCAS agreed within 1.5 mV and X within 1 mV.
At the bias ngspice finds there, the tables give M1's current (1/0.5 um fingers, VDS = VGS = 0.799 V) 0.46 % high
and M2's (VDS = 0.232 V) 0.20 % low, 0.66 % of the ratio, which is nearly all of the gap. These lookups were a
one-off probe of the dc bench's run folder, not kept as a test. Removing the model's wiring takes r10's bandwidth
at tt_27 from the review's 32 % low (469 against 690 MHz) to 18 % low.

Block A: bias branch and sizing
-------------------------------

Block A (design/mirror_a.json) is the conventional low-voltage cascode mirror against which block B is judged. It
keeps the built block B's M1, M2, M3 and MC, with M3's body on VSS and no pocket, and has a bias branch of its own:
MG, gate and drain on the IBIAS pin and source on VB, stacked on the diode MB. The IBIAS pin is M3's gate, VCAS.
IBIAS comes from the die's pfet_01v8 4/1 um mirror output, so ibias_a is IBIAS and no body current is drawn.
``python -m wilgm.sizer --settings design/sizer_a.toml`` runs the block A path of the sizer (wilgm.sizer_a);
design/sizer_a.toml holds what the specification does not.

Model
~~~~~

At each of the 20 corners, with n fingers of each device and its table's current per finger:

.. math::

   n_B\,I_{MB}(V_B, V_B, 0) = I_{BIAS}, \qquad
   n_G\,I_{MG}(V_{CAS} - V_B,\; V_{CAS} - V_B,\; -V_B) = I_{BIAS}

.. math::

   I_{M2}(V_{GS1}, X, 0) = I_{M3}(V_{CAS} - X,\; V_{out} - X,\; -X), \qquad I_{out} = I_{M3}

VGS1 comes from IIN as in block B. X is found by Newton's method inside a bracket that each step narrows. Each
argument list is (VGS, VDS, VBS), and M3 is read from the tables' substrate range (VBS from -1.2 to 0 V; the designs
here need -0.53 V at most, VB of the sized design at fs_m40). There is no junction, NPN or body current. Since X = V_GS,MB + (V_GS,MG -
V_GS3), MG run at about M3's current density and at about M3's body bias (-VB against -X) cancels most of the bracket,
so X follows MB's diode over process and temperature.

The small-signal figures use the block A form of doc/analysis.rst (body on VSS). The bias branch and the reference
give VCAS its resistance to AC ground and its capacitance:

.. math::

   r_b = \left(\frac{1}{Z} + g_{ref}\right)^{-1}, \qquad
   Z = \frac{1}{g_B} + \frac{1 + g_{mb,G}/g_B}{g_{m,G} + g_{ds,G}}, \qquad g_B = g_{m,B} + g_{ds,B}

c_vcas holds MC, M3's Cgb, MG's Cgs, Cgb and Cdb (its Cgs taken to ground, as VB sits at MB's 1/gm), the
reference's Cgd + Cdb at its VSD (VDD less the pin) and the wiring. VDD drives VCAS through g_ref + s (C_ref +
C_ibias,vdd), and X and IIN through their wiring to VDD; supply_a is the largest |dIout/dVDD| up to 10 MHz. The
pin must sit at most 1.32 V, 0.3 V below the rail's 1.62 V, at every corner, as block B's hard row
ibias_headroom_b; M2's margin at 250 uA is weighed as for block B (R10). The wiring is block B's hand-sized
layout's without the pocket, and the area is block B's estimate; block A's own layout (1354.5 um2) is not yet
measured into design/sizer_a.toml.

Against the hand sizing's ngspice runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The schematic runs behind the hand sizing (M1, M2, M3, MG, MB and the pfet reference, IIN 50 uA, Vout 0.9 V,
VDD 1.8 V, no MC and no wiring; ``python benches/sizing/bias_a.py`` at 3955e4b, doc/block_a.rst) against ``python -m wilgm.sizer --settings
design/sizer_a.toml --evaluate design/mirror_a.json --schematic`` at c41d730, which prints every corner's figures.
Each cell is predicted / simulated; voltages in V.

.. list-table::
   :header-rows: 1

   * - corner
     - gain
     - VCAS
     - X
     - VB
     - VGS1
     - vmin_a
   * - tt_27
     - 1.0065 / 1.0072
     - 0.938 / 0.937
     - 0.374 / 0.374
     - 0.403 / 0.403
     - 0.673 / 0.672
     - 0.355 / 0.340
   * - ss_m40
     - 1.0127 / 1.0131
     - 1.119 / 1.117
     - 0.467 / 0.465
     - 0.494 / 0.493
     - 0.730 / 0.729
     - 0.426 / 0.415
   * - ff_85
     - 0.9951 / 0.9963
     - 0.776 / 0.776
     - 0.292 / 0.292
     - 0.322 / 0.322
     - 0.626 / 0.625
     - 0.322 / 0.287
   * - fs_85
     - 1.0037 / 1.0048
     - 0.918 / 0.918
     - 0.355 / 0.355
     - 0.388 / 0.387
     - 0.677 / 0.676
     - 0.342 / 0.331
   * - sf_m40
     - 1.0081 / 1.0084
     - 0.978 / 0.977
     - 0.402 / 0.402
     - 0.428 / 0.427
     - 0.680 / 0.679
     - 0.379 / 0.361
   * - fs_m40
     - 1.0129 / 1.0130
     - 1.144 / 1.143
     - 0.477 / 0.476
     - 0.506 / 0.505
     - 0.742 / 0.741
     - 0.437 / 0.426
   * - sf_85
     - 0.9932 / 0.9953
     - 0.750 / 0.750
     - 0.280 / 0.280
     - 0.310 / 0.310
     - 0.613 / 0.613
     - 0.315 / 0.280
   * - ss_85
     - 1.0034 / 1.0043
     - 0.893 / 0.893
     - 0.344 / 0.343
     - 0.376 / 0.376
     - 0.664 / 0.663
     - 0.338 / 0.322
   * - ff_m40
     - 1.0083 / 1.0084
     - 1.004 / 1.002
     - 0.415 / 0.414
     - 0.440 / 0.439
     - 0.692 / 0.691
     - 0.389 / 0.371

Every node is within 2 mV. The gain is within 0.07 % of the ratio at -40 and 27 C and 0.09 to 0.21 % low at 85 C.
vmin_a comes out 11 to 35 mV high, on the safe side of its max row, most at ff_85 and sf_85. Near vmin M3 sits in
triode with a VDS of tens of mV, inside the first 0.1 V step of the tables' VDS axis, which would explain an error
of this sign; no run here isolates it, nor the gain's gap at 85 C. The ngspice runs have no MC, which draws no DC
current, so the DC figures compare directly; the runs measured no bandwidth, Rout or supply figure.
tests/test_sizer.py holds the tt_27 nodes within 5 mV and the gain error within 0.1 % of the ratio, vmin_a within
0 to 30 mV above, and the solved nodes to the tables' own currents (MB and MG carry IBIAS, M2 and M3 the same
current).

Search
~~~~~~

M1, M2, M3 and MC are read from the built block B (design/mirror_b.json, ``[search] main_path``), so a change to
block B moves block A's main path with it. The search chooses MG's and MB's model (nfet_01v8 or nfet_01v8_lvt),
finger W (1, 2, 4, 5 um) and L (the tables' 11 lengths, 0.15 to 4 um), MG's 1 to 8 fingers, MB's 1 to 24 and
IBIAS from 5 to 10 uA, the plan's bias budget, well inside ibias_a's 15 uA. The cost is block B's: the worst
corner's bandwidth less 0.01 MHz a um2, less the stretch rows' and targets' excess, and any design missing a binding
row or the pin's headroom costs more than every design that meets them.

The main path's figures depend on the bias branch only through VCAS, and its bandwidth hardly at all through r_b
(0.23 % at the worst corner from 3 kohm to 1 Mohm, 0.1 % for 200 fF more on VCAS, hand-sized block). The search
therefore screens its designs: the main path is solved once at 91 levels of VCAS (0.5 to 1.4 V in 10 mV) at every
corner and interpolated, and VB and VCAS come from each diode's current on a 5 mV grid of VGS at each of the
tables' VBS. Screening leaves out the supply coupling. A fixed-seed differential evolution (20 generations, 2688
designs in all, as scipy's Sobol start rounds the population of 90 up to 128; deferred updating; started at the
hand-sized block with IBIAS at 5 uA) and a discrete polish run on
the screened costs, then IBIAS is scanned in 10 nA steps and the six best screened are solved in full at every
corner; the lowest full cost is the design. With a 20 mV screening grid the same search ended on a worse design
(cost -126.26 against -128.18 MHz), so the grid stays at 10 mV.

Result
~~~~~~

``make size`` at 05fe2c3 sized MG as 6 fingers of nfet_01v8_lvt 5/0.75 um, MB as 9 fingers of nfet_01v8_lvt
4/0.75 um and IBIAS 5.07 uA (design/mirror_a.sized.json), and the check at 347e480 regenerates the same file. Worst
corner of each row with the wiring, ``python -m wilgm.sizer --settings design/sizer_a.toml --evaluate`` on each file
at c41d730:

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - hand-sized (design/mirror_a.json)
     - sized
   * - gain_a, least
     - 0.98
     - 0.9932 (sf_85)
     - 1.007 (ff_85)
   * - gain_a, greatest
     - 1.02
     - 1.013 (fs_m40)
     - 1.015 (ss_m40)
   * - gain_sigma_a
     - 0.02
     - 0.0159 (ff_m40)
     - 0.0159 (ff_m40)
   * - bw_a
     - 150 MHz
     - 196.4 (ss_85)
     - 197.5 (ss_85)
   * - rout_a
     - 1 Mohm
     - 5.18 (sf_85)
     - 6.43 (ff_85)
   * - vmin_a
     - 0.5 V
     - 0.437 (fs_m40)
     - 0.446 (fs_m40)
   * - supply_a
     - 2 uS
     - 0.058 (sf_85)
     - 0.050 (ss_85)
   * - pin headroom at 1.62 V
     - at least 0.3 V
     - 0.476 (fs_m40)
     - 0.465 (fs_m40)
   * - ibias_a (stretch)
     - 15 uA
     - 3.17
     - 5.07
   * - flat_a (stretch)
     - 3 %
     - 11.21 (sf_85)
     - 6.78 (sf_85)
   * - M2's margin at 250 uA (R10)
     - at least 0 V
     - -0.091 (sf_85)
     - -0.017 (sf_85)
   * - area_a, estimate (stretch)
     - 2500 um2
     - 1653
     - 1682
   * - cost
     -
     - -84.39 MHz
     - -128.18 MHz

The sized branch holds VCAS higher at hot corners (0.819 against 0.750 V at sf_85), which lifts X there: flat_a
and M2's margin at 250 uA improve, while the gain moves up to the target's 1.015 and vmin_a rises by 9 mV. Its lower
cost comes from the two stretch rows; it is not better on every binding row, and IBIAS 3.17 uA of the hand-sized
block lies below the search's 5 uA. design/mirror_a.json stays the built design.

One sizing of block A, ``OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1 OPENBLAS_CORETYPE=Nehalem taskset -c 7 python -m
wilgm.sizer --settings design/sizer_a.toml --check`` at 347e480 on core 7 of this machine (AMD EPYC): 6.0 s by the
sizer's own ``size:`` lines (the main path's grid, reading the tables included, 3.4 s; search and polish 1.9 s; the
six finalists 0.7 s) and 7.9 s of wall time.
