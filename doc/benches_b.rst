Step, body-current, ripple and substrate benches, and make mc
=============================================================

Three benches join dc, ac, rout and supply. Each is a [[bench]] of signoff/mirror.toml that runs
``benches/mirror.py`` on the extracted netlist at every corner, with block B's pocket capacitor and, for the DC
ones, its vertical NPN, as the others do. Step and ripple hold both blocks (Both blocks, below); body measures block
B's tied device, which block A has not. The figures below come from ``make`` (``signoff run``) on the
extracted netlist of the hand-sized block with its ports at the edge (Block B layout), before the sized design with
its bypass capacitor replaced it (Sizer and the built block B); doc/datasheet_mirror_b.rst holds the built block's.
The Monte Carlo section is of the built block.

Conditions
----------

.. list-table::
   :header-rows: 1

   * - bench
     - stimulus
     - figure
   * - step
     - IIN from 25 to 175 uA in 100 ps at 2 ns, 50 fF on IIN, IOUT at 0.9 V; transient to 40 ns with steps of at
       most 5 ps
     - settle_b_ns, from the start of the step to the last time the error against the final Iout crosses 1 %
   * - body
     - IIN at 50 uA, then at 250 uA; the row runs it at 125 C
     - ibody_b_ua, ibody_250_b_ua: the current in one 0 V source in series with the bulks of the tied fingers,
       which the driver finds by their terminals
   * - ripple
     - eight sky130_fd_sc_hd__inv_4 from the kit's cell netlist, each loaded with 50 fF and clocked at 100 MHz, on
       the block's VDD; VDD comes from 1.8 V through 0.3 ohm and 3 nH (a 2 mm bond wire, a package lead and a
       board trace) with 2 pF of decoupling on the die
     - ripple_b_ua: peak-to-peak Iout from 25 to 65 ns, eight clock edges after the start-up has settled

Tied device and pocket
----------------------

Every bench of block B, the four of the first release included, finds the tied fingers by their connections:
each nfet whose gate and bulk share a net other than VSS, of nfet_01v8 or nfet_01v8_lvt alike, so that a design
the sizer writes with either model can be measured. The fingers must be the design file's pocket device in model,
count, W and L (``--design``, design/mirror_b.json by default). The pocket capacitor needs the p-well's area and
perimeter. On Magic's extraction they come from the drawn layout, which is taken only when
build/gds/mirror_b.layout.json names the SHA-256 of the same design file and of the GDS beside it. On a schematic
netlist they come from the sizer's pocket rule (design/sizer_b.toml), which gives the built block's drawn
108.555 um2 and 44.1 um. Each bench writes the source it took on its standard error.

The pocket capacitor's value depends on VCAS. Since issue 11 each bench is one ngspice run: the cell carries
Cpocket at 1 fF, and the deck's control section sets it from the kit's pw2dn terms (``junction.pocket_terms``) at
the VCAS of its first operating point, before any other analysis. The driver then computes the same capacitance
from the printed VCAS and fails when the two differ by more than 1e-5. Until then a first run without the
capacitor found VCAS; each ngspice start reads the combined SKY130 library for about 6 s (5.6 to 6.4 s for a deck
of the library and one resistor, ``ngspice -b`` on one core in issue 11). On the built block's
schematic the dc, ac, rout, supply, step, body and ripple benches printed the same figures both ways at fs_85 and
ss_m40 (every printed digit, a comparison of the two drivers in issue 11, not kept). On the extracted block four
of signoff's values moved in their sixth digit (ripple_b at sf_27 and ss_27, supply_b at sf_85 and sf_m40), a
change of the size that setting the capacitor from ngspice's own VCAS, not from a printed one of seven digits,
can make; views/values.csv was renewed with it (signoff run at c00034b).

IBIAS from the die's reference
------------------------------

Since issue 23 every block B bench, the views check and the xschem testbench feed IBIAS as the die's reference
does: a pfet_01v8 mirror of 4/1 um a side on VDD, the design's IBIAS into its input device, its output into the
pin. The sizes come from design/sizer_b.toml (conditions, reference), and each pfet is one finger with whole
0.29 um strips. The corners of signoff/mirror.toml add the supply crossings ss_m40, fs_m40 and fs_85 at 1.62 V and
ff_85 and fs_m40 at 1.98 V, with the res and cap of their process and temperature. Two own rows join:

.. list-table::
   :header-rows: 1

   * - row
     - bench and figure
     - limit
     - built block (``make`` at 1f7edc9)
   * - ibias_headroom_b
     - dc, VDD less the pin at VDD 1.62 V, at every corner
     - at least 0.3 V
     - 0.579 to 0.912 V, least at fs_m40 (pin 1.04 V)
   * - vcas_shift_b
     - body, VCAS at 50 uA less VCAS at 250 uA, at 125 C
     - at most 50 mV (design review R2)
     - 18.7 to 47.1 mV, greatest at fs

The dc bench also prints the pin itself (ibias_pin_v) at each corner's own VDD. At 1.62 V the pin at each crossing:

.. list-table::
   :header-rows: 1

   * - crossing
     - pin at 1.62 V
     - headroom
   * - ss_m40_1v62
     - 0.999 V
     - 0.621 V
   * - fs_m40_1v62
     - 1.041 V
     - 0.579 V
   * - fs_85_1v62
     - 0.876 V
     - 0.744 V
   * - ff_85_1v98
     - 0.740 V
     - 0.880 V
   * - fs_m40_1v98
     - 1.041 V
     - 0.579 V

The 1.98 V crossings are run at 1.62 V by this row, as every corner is.

Results
-------

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - range over 15 corners
     - worst
   * - settle_b
     - at most 10 ns (stretch)
     - 1.35 to 1.95 ns
     - fs_85
   * - ibody_b, 125 C
     - at most 0.5 uA (stretch)
     - 0.73 to 2.57 uA
     - fs, missed at every corner
   * - ibody_250_b_ua, 125 C (own figure)
     - none
     - 4.9 to 16.2 uA
     - fs
   * - ripple_b
     - none (stretch)
     - 7.8 to 16.6 uA, with 27 to 41 mV peak-to-peak on VDD
     - fs_85

The body current at 125 C is set by the tie itself. The gate-to-bulk connection holds M3's source junction
forward biased at its VGS, about 0.4 V, and 16 fingers of 5 um nfet_01v8_lvt carry it. The follower supplies it,
so IBIAS is not starved (design review R2), but the row misses and is listed as ``wilgm:stretch:ibody_b``. The ripple
comes through the pocket junction, which couples each VDD edge onto VCAS: on the frozen schematic netlist at fs_85
it falls below a tenth when the junction's capacitance is removed (tests/test_benches.py,
test_ripple_comes_through_the_pocket). It also depends on the supply model above, which
the specification does not give.

Checks
------

tests/test_benches.py runs each bench on the frozen schematic netlist:

- settle_b_ns with a ten times finer time step stays within 0.1 ns of the bench's at tt_27, and the current before
  and after the step is 25 and 175 uA within 5 %.
- ibody_b_ua at ss_85 matches the 16 tied fingers simulated alone at the bench's VCAS and X within 1 %.
- ripple_b_ua matches the peak-to-peak of the bench's own waveform within 1 %, falls to zero with the clock
  held low, and falls below a tenth without the pocket junction's capacitance.

Monte Carlo, 500 samples
------------------------

``make mc`` runs the dc bench on the extracted block at tt_27 with 500 fixed-seed mismatch samples
(``signoff sim signoff/mirror.toml dc --corner tt_27 --samples 500``) and reads each sample's gain with
``python -m wilgm.montecarlo``, which writes a histogram to build/mc/gain_b.png. For the built block it took
2 min 23 s on 6 cores of this machine.

.. list-table::
   :header-rows: 1

   * - figure
     - built block
     - hand-sized block
   * - mean gain_b
     - 1.00415
     - 1.00512
   * - sigma of gain_b
     - 0.01343 (95 % interval 0.01264 to 0.01432)
     - 0.01335 (95 % interval 0.01257 to 0.01424)
   * - worst sample
     - 1.05146 (sample 33)
     - 1.04111 (sample 210)

The row's limit is 0.02. The hand-sized block's column is the run this note held before, ``make mc`` on the
hand-sized block, where signoff's own sigma of the same 500 samples was 0.01335371. The bypass fingers draw no DC
current, so the two blocks share their mismatch; the intervals overlap. CI keeps running the row's 40 samples.

Since block A joined, the dc bench holds both cells, and ``make mc`` reports both blocks' gain from the same 500
samples, each sample drawing its mismatch over both blocks' devices (build/mc/gain_a.png and gain_b.png). ``make
mc`` at 14010f8 took 7 min 49 s on 6 cores:

.. list-table::
   :header-rows: 1

   * - figure
     - block A
     - block B
   * - mean gain
     - 1.00743
     - 1.00067
   * - sigma of gain
     - 0.01310 (95 % interval 0.01234 to 0.01397)
     - 0.01406 (95 % interval 0.01324 to 0.01499)
   * - worst sample
     - 1.04777 (sample 261)
     - 1.03866 (sample 297)

Signoff's own sigma of the same samples was 0.01310048 and 0.01406428. Block B's sigma is 0.0006 above the built
block's run before, inside both intervals, with the draw now spread over block A's devices too.

Substrate
---------

The substrate bench needs an extraction of its own, because signoff's joins the substrate to VSS through the guard
ring. ``layout/substrate.py`` removes the 224 licon contacts of the p-taps outside the deep n-well from a copy of
the GDS, and ``layout/substrate.tcl`` extracts that copy flat with Magic, capacitance included (both run in
``make layout``). The substrate is then a node of its own under every nfet outside the pocket. The bench ties it
to VSS through 10 ohm, for the ring's contacts and the substrate's spreading resistance to them, adds the deep
n-well's ps2dn junction to VDD at the drawn area (160.8 um2) and perimeter (52.7 um), and drives it with 1 V ac.

Until block A joined, no row of the specification judged these figures, so ``make substrate`` ran the bench at the
15 corners outside signoff (``benches/outside.py``, with a header of the process section and the temperature
only); since then it is a [[bench]] of signoff with own rows (Both blocks, below). The figures below are of the built block, whose bypass fingers also have their
bulk on the substrate, from ``make substrate`` at 05d88a0. The hand-sized block gave 1.32 to 1.35, 11.5 to 11.7,
110 to 115 and 198 to 272 uS at the same four frequencies (``make substrate`` at abbd240).

.. list-table::
   :header-rows: 1

   * - frequency
     - abs(Iout) per volt of substrate, 15 corners
   * - 1 MHz
     - 1.42 to 1.45 uS
   * - 10 MHz
     - 12.5 to 12.7 uS
   * - 100 MHz
     - 108 to 115 uS
   * - 1 GHz
     - 271 (sf_85) to 351 uS (fs_m40)

Above 1 MHz the figure grows with frequency, so the coupling is capacitive, through the junctions and wiring
between the substrate and IIN and X. tests/test_benches.py holds the extracted figures at 10 and 100 MHz to the
frozen schematic with its bulks moved to a driven node within 30 %. Magic's extraction already holds 24.1 fF from
VDD to the substrate, which the ps2dn junction (38 fF at tt_27) counts again (both from the tt_27 run folder of
``make substrate`` at 05d88a0, build/outside/substrate/tt_27; 24.5 fF at abbd240); with the substrate driven by an
ideal source, neither capacitor changes Iout.

Both blocks
-----------

Since block A joined, step and ripple hold both cells, as dc, ac, rout and supply do (doc/block_a.rst). Their
control lines set each block's VCAS and junction after one operating point, run one transient for both blocks,
and then measure each block from it, so both blocks cost about one block's run (step 11.9 s and ripple 18.2 s at
tt_27 on one core, against 18.1 and 30.8 s with a transient for each block). Block B's settle_b and ripple_b moved
in their sixth digit at most against the runs with a transient of their own. ac and supply share one ac analysis
the same way. From the signoff run at acf67c8 (``--only drc,lvs,pex,spec,lef,rebuilt``), over the 20 corners:

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - block A
     - block B
   * - settle (ns)
     - at most 10 (stretch)
     - 1.55 (ff_m40) to 2.15 (sf_85)
     - 1.62 (ff_m40) to 2.15 (ss_85)
   * - ripple (uA peak to peak)
     - none (stretch)
     - 0.023 (ff_m40) to 0.046 (ff_85 at 1.98 V)
     - 1.17 (sf_m40) to 3.25 (fs_m40 at 1.98 V)
   * - ibody_b at 125 C (uA)
     - at most 0.5 (stretch)
     -
     - 0.61 (sf) to 2.38 (fs), missed

Block A's ripple is a seventieth of block B's. Nothing but the reference's output ties VDD to block A's VCAS,
while block B's pocket junction couples each VDD edge onto it. tests/test_benches.py holds block A's settle_a to
a run with a ten times finer step within 0.1 ns, and its ripple_a to its own waveform within 1 % and to below a
hundredth with the clock held low, on both blocks' frozen schematic netlists in one run.

The substrate bench runs both blocks as well. ``make layout`` cuts the substrate contacts and extracts each block
flat (layout/substrate.tcl names the flat cell CELL_flat). The substrate bench is a [[bench]] of signoff/mirror.toml
for both cells with eight own stretch rows, unbounded until the specification sets a limit (sub_1meg_a to
sub_1g_b). Signoff's extraction joins the substrate to VSS, so for the blocks in the netlist signoff hands it the
driver takes the flat extractions of ``make layout`` instead, each only when its report
(build/substrate/CELL.json) names the SHA-256 of the GDS that signoff extracted and that GDS's layout report
names the design file. It renames each to its block with port SUB and runs both in one deck; block A has no deep
n-well, so only block B carries the ps2dn junction. ``benches/outside.py substrate --netlist
build/substrate/mirror_a.spice:build/substrate/mirror_b.spice`` runs the same at the 15 corners outside signoff,
which is where these figures come from (at acf67c8):

.. list-table::
   :header-rows: 1

   * - frequency
     - block A (uS)
     - block B (uS)
   * - 1 MHz
     - 1.42 (fs_m40) to 2.36 (sf_85)
     - 1.30 to 1.54
   * - 10 MHz
     - 10.1 to 11.8
     - 12.7 to 13.1
   * - 100 MHz
     - 89.6 to 103
     - 107 to 114
   * - 1 GHz
     - 461 (sf_85) to 637 (fs_m40)
     - 270 to 352

Block A couples more at 1 MHz and 1 GHz and less at 10 and 100 MHz. Block A's cascode sits on the substrate
while block B's deep n-well screens its own, which would fit the 1 GHz figures; no run here took the paths apart. tests/test_benches.py holds block A's extracted figures at 10 and
100 MHz to its schematic with the bulks moved to a driven node within 30 %, a second simulation as for block B,
and block B's figures in the joint run to a run of block B alone within 1e-5. The hand estimate from gmb and the
ring resistance that issue 13 names was not made.

Forward term
------------

The sizer's predicted body current at 125 C is held to the body bench's figures of the extracted built block (the
snapshot in views/values.csv) by test_prediction_against_signed_off_block in tests/test_sizer.py, within 5 % at fs
and 10 % at sf. The planted fault forward_term drops the forward-bias term of M3's source junction from the model
in a copy, and signoff requires that comparison to fail there.
