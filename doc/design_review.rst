Design review
=============

Findings R1 to R11 come from the design review of the plan, S1 to S3 from a second reading of it, T1 to T5
from a review of the plan and the work items that follow block B, B1 and B2 from a seeded random draw of sizing
points inside the sizer's search (seed 20261226), whose designs the benches could not measure, C1, U1 to U3
from the third review of the plan, and D1 from a reading of the datasheet's conditions. Each finding has the
case that fails, its severity, the fix we made and what covers it now. Where nothing covers it yet, the row of
``signoff/pending`` that lists it is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Forward source-body current of the tied cascode takes current from Iout at 85 C. With M3 an nfet_01v8 of
       40/0.5 um in 8 fingers, 50 uA and VCAS at 0.95 V, it is 1.68 uA at tt_85 (gain 0.946) and 2.86 uA at fs_85
       (gain 0.918), against 0.25 and 0.49 uA for the nfet_01v8_lvt of 80/0.5 um in 16 fingers
       (``python3 benches/sizing/tied_body.py``, M1 = M2 = 20/1 um, single strips).
     - high
     - M3 is nfet_01v8_lvt, 22 fingers of 5/0.35 um in the built block, with sources on the inner strips only;
       W2/W1 = 21/20 centres the gain between fs_m40 at 1.62 V and sf_85.
     - gain_b at all 15 corners on the extracted netlist (``signoff run``). The sizer takes the body current
       out of Iout and predicts gain_b within 0.3 % of the signed-off figure at fs_m40 and sf_85
       (tests/test_sizer.py, test_prediction_against_signed_off_block).
   * - R2
     - Body current at 250 uA or 125 C approaches IBIAS and starves VCAS.
     - high
     - VCAS is driven by a source follower (MF, native nfet_03v3_nvt since C1) from VDD, so the body current is
       not taken from IBIAS. At 125 C and 250 uA on the extracted built block it supplies 3.5 to 12.7 uA over
       the 20 corners, and VCAS drops at most 47.1 mV from its 50 uA value (body bench in ``make`` at 1f7edc9).
     - body bench at 125 C on the extracted netlist: the own row vcas_shift_b (at most 50 mV, binding, since
       issue 23), ibody_b (stretch row, missed at 2.38 uA at fs, listed in ``signoff/pending``) and
       ibody_250_b_ua; tests/test_benches.py holds the bench's body current to the tied fingers simulated alone.
       The sizer holds VCAS within 48 mV (the 50 mV less a 2 mV margin for its model, whose first native design
       came out 0.2 mV over on extraction) as a binding constraint (tests/test_sizer.py,
       test_r2_bias_branch_supplies_the_body_current_at_250_ua_and_125_c and test_r2_weak_follower_misses).
   * - R3
     - Compliance taken as Vds2 + Vdsat3 + knee pushes Vds2 too low.
     - high
     - vmin_b is measured as the row defines it. Vds2 sits at 0.35 to 0.37 V, because a higher VCAS turns on M3's
       drain junction (R6); the finger ratio takes the larger Vds error.
     - vmin_b at all corners. The sizer solves Iout down from 0.9 V to the first point 1 % off, within 5 % of
       an ngspice sweep of the hand-sized schematic at fs_85 (tests/test_sizer.py,
       test_r3_compliance_against_ngspice); ``make predict`` compares vmin_b at block B's twelve sizing points,
       within 9.4 % at tt_27 and 4.6 % at fs_85 (doc/prediction.rst, ``make test`` at 5d09ba8); block A's points
       wait for block A (``wilgm:prediction``).
   * - R4
     - Gain error predicted as a small-signal gain, while the rows measure a DC ratio.
     - high
     - Hand sizing used DC operating points only; the sizer takes Iout/IIN from the DC operating point with
       the body and NPN currents taken out.
     - tests/test_sizer.py, test_r4_gain_is_the_dc_ratio_against_ngspice (a 20/20 array, gain error within
       10 % of ngspice's at tt_27); ``make predict`` compares the signed DC gain error at block B's twelve
       sizing points, within 4.0 % at tt_27 and 11.6 % at fs_85 (doc/prediction.rst, ``make test`` at 5d09ba8);
       block A's points wait for block A (``wilgm:prediction``).
   * - R5
     - Pocket junction modelled with the wrong kit diode, and missing from most benches.
     - medium
     - Every block B bench adds the pw2dn junction capacitance at the drawn p-well's area and perimeter, from VCAS to
       VDD, at each corner's bias.
     - tests/test_junction.py (capacitance against the kit diode's .ac value), tests/test_benches.py (every bench
       adds the capacitor, and at ss_85 its value matches the kit diode's at the bench's own bias), bw_b and
       supply_b. In the small-signal model, C_B holds the same junction: tests/test_analysis.py
       (test_pocket_capacitance_is_the_kit_junction_at_the_bias, test_netlist_holds_the_junction_and_the_pocket,
       test_pocket_capacitance_moves_the_response).
   * - R6
     - Junction conductance at node X lowers Rout at 85 C; M3's drain junction turns on as Vout falls.
     - medium
     - VCAS is held at 0.74 to 0.85 V, so the drain junction stays off down to Vout = 0.5 V.
     - rout_b and vmin_b at the 85 C corners. In the small-signal model, g_j from X to the body:
       tests/test_analysis.py (test_output_resistance_by_hand, test_junction_conductance_lowers_rout,
       test_netlist_holds_the_junction_and_the_pocket).
   * - R7
     - Deep n-well tables stopped at VBS = +0.5 V.
     - medium
     - Tables of nfet_01v8 and nfet_01v8_lvt run to VBS = +0.7 V, and the reader accepts -0.6 to +0.7 V for a
       device in a pocket (Device tables, Deep n-well).
     - tests/test_tables.py (test_pocket_reaches_the_tied_device_bias and the pocket edges of
       test_just_past_each_edge_fails); the body current at VBS = 0.5 V against a body-lead ammeter in
       ``python -m wilgm.tablecheck``.
   * - R8
     - Narrow fingers raise the kit's per-instance mismatch.
     - medium
     - Unit fingers of 2 um; the netlist holds every finger as its own instance, as the layout does. The
       sizer takes each finger's threshold sigma from the kit's delvto expression at the drawn W and L.
     - gain_sigma_b on the extracted netlist; tests/test_sizer.py (test_r8_narrow_fingers_raise_the_mismatch
       against a hand calculation from the kit's factors, test_r8_sigma_against_the_monte_carlo against ``make mc``).
   * - R9
     - A longer L to cancel the Vds error costs bandwidth.
     - medium
     - L stays 1 um for M1 and M2; the error is cancelled by the finger ratio. The sizer's cost is the worst
       corner's bandwidth, so a longer L pays for itself only through the rows it helps.
     - bw_b; tests/test_sizer.py, test_r9_longer_length_costs_bandwidth.
   * - R10
     - M2 in triode at IIN = 250 uA.
     - medium
     - Not fixed in this sizing; flat_b is a stretch row and misses at 8.02 % (fs_85 at 1.62 V, set by the
       250 uA end, gain_250_b 0.920); at sf_85 the 1 uA end sets it (gain_1_b 1.072, 7.22 %) (``make`` at
       1f7edc9). Whether M2 is in triode at 250 uA has not been checked on the extracted netlist.
     - flat_b, gain_1_b and gain_250_b printed by the dc bench; listed as ``wilgm:stretch:flat_b``. The
       sizer compares M2's Vds at 250 uA with 2 ID/gm and weighs a shortfall as a stretch row: the hand-sized
       block falls 6 mV short at ss_85 by that measure (computed in tests/test_sizer.py by
       test_r10_m2_saturation_at_250_ua_is_weighed, which holds it at -6 mV within 0.5 mV).
   * - R11
     - The kit's pw2dn diode gives a quantised DC current and corrupts the operating point.
     - high
     - The benches add the junction as a linear capacitor computed from the kit's pw2dn parameters; the diode model
       is never instantiated.
     - tests/test_junction.py (the computed capacitance against the kit diode's .ac value) and
       ``test_bench_adds_one_pocket_capacitor_and_no_diode`` in tests/test_benches.py (each of the four benches
       writes exactly one pocket capacitor and no diode instance into its netlists and deck).
   * - S1
     - The vertical NPN of M3's source, p-well and deep n-well carries current from VDD into node X, which BSIM
       leaves out, so a gain that passes could fail on silicon.
     - medium
     - The dc and rout benches add the kit's npn_05v5 (W1p00L1p00, m = 12 for M3's 11.6 um2 of source) from VDD to
       X with its base on the pocket. On the extracted netlist at fs_85 it moves gain_b from 0.9981 (``signoff run``
       before the NPN was added) to 0.9973 (``signoff sim signoff/mirror.toml dc --corner fs_85``). Its base diode
       repeats part of the BSIM source junction: at Vbe = 0.43 V and fs_85 the kit model alone gives 1.2 nA of base
       and 41 nA of collector current, against 0.51 uA of M3's BSIM body current at the same bias
       (``python3 benches/sizing/ngspice_run.py benches/sizing/npn_base.sp ib_na ic_na ie_na ibody_na``). Its
       capacitances would count the pocket twice, so ac and supply leave it out.
     - gain_b, rout_b and vmin_b at every corner (``signoff run``).
   * - S2
     - A missing via between VDD and the pocket's n-well ring passes LVS, so the deep n-well can float.
     - medium
     - VDD leaves the block at its east edge on the bias track, and reaches the n-well ring only through the via
       at the track's end. ``make layout-check`` traces the VDD pin's metal through contacts and vias to every
       pocket's n-well ring (Block B layout, Ports).
     - the planted fault ``ring_via`` (``signoff run``); tests/test_layoutcheck.py, the VDD trace one via short.
   * - S3
     - Substrate bounce reaches Iout through gmb of M1 and M2, and no bench drives the substrate.
     - medium
     - Block B's substrate bench runs on a flat extraction whose substrate taps have no contacts, so the substrate
       is its own node, with the deep n-well's ps2dn junction and 10 ohm from the ring to VSS. |Iout| per volt of
       substrate is 1.42 to 1.45 uS at 1 MHz, 12.5 to 12.7 uS at 10 MHz, 108 to 115 uS at 100 MHz and 271 to
       351 uS at 1 GHz over the 15 corners (``make substrate`` at 05d88a0, on the built block). The bench needs this extraction of its own because signoff's joins the substrate
       to VSS through the guard ring. No row of the specification judges its figures. Since block A joined, signoff runs
       it on both blocks' flat extractions with own unbounded stretch rows (doc/benches_b.rst, Both blocks).
     - tests/test_benches.py (the extraction against the schematic with its bulks moved, within 30 % at 10 and
       100 MHz), and block A's to its schematic alike; no limit in the specification.
   * - T1
     - A [[bench]] split by block needs a second name (dc_a), which no locked row reads, so every block A row
       finds no value at any corner.
     - high
     - One [[bench]] per locked name holds both cells (``cell = ["mirror_a", "mirror_b"]``), and one driver prints
       both blocks' figures and bw_ratio in the same corner run.
     - The dc, ac, rout and supply benches hold both cells (benches/mirror.py, doc/block_a.rst). In the signoff
       run in ``make`` at 7103db0 (SIGNOFF PASS, faults 7 of 7) every block A row was measured on the extracted
       netlist at all 20 corners and bw_ratio printed at each (0.965 to 0.989); tests/test_benches.py holds each block's figures in
       the joint run to a run of that block alone and bw_ratio to their quotient. Step and ripple still hold
       block B only (``wilgm:bench_step``, ``wilgm:bench_ripple``).
   * - T2
     - A layout check that takes every nfet with its bulk on its gate net for a tied device finds the array's
       dummies (gate and bulk on VSS) outside any pocket, and fails on the clean block.
     - high
     - The tied devices are those the design file places in a pocket, found by finger count, size and flavour.
     - tests/test_layoutcheck.py, test_clean_block_with_its_dummy_passes; ``make layout-check`` on block B, whose
       array has dummies with gate and bulk on VSS.
   * - T3
     - The sizer would spend the slack of the hand-sized block B (vmin_b 0.427 V, supply_b 0.278 uS), so a check
       that ``make size`` equals design/mirror_b.json fails once the better design is kept; the wiring allowance
       was to be read from build/signoff, which a clean clone lacks.
     - high
     - The sizer writes design/mirror_b.sized.json, which CI regenerates and compares. It holds every binding row
       at the hand-sized block's own margin (design/mirror_b.hand.json, ``[reference]`` of design/sizer_b.toml),
       so it cannot spend that slack; its design was built, compared row by row with the hand-sized block on the
       extracted netlist (Sizer and the built block B, Comparison) and, no worse on any binding row, became
       design/mirror_b.json. Layout-derived inputs are committed figures with their run.
     - tests/test_sizer.py, test_t3_sized_file_is_apart_from_the_built_design, test_t3_check_fails_on_a_changed_file,
       test_built_block_is_the_sized_design and the reference tests; ``make size-check`` in ``make``; the wiring
       figures in design/sizer_b.toml name their run.
   * - T4
     - A view that names its commit, or reads the values of the run that checks it, can never equal its rebuilt
       copy.
     - high
     - Views are built before the run from a committed snapshot of values.csv and name the snapshot's hash; a
       test after sign-off fails when the snapshot differs from the run's values.
     - ``make views-check`` after sign-off (``python -m wilgm.views snapshot``, tested in tests/test_views.py);
       the model card and the datasheet name views/values.csv by its sha256, and [[rebuilt]] holds them and the
       LEF to the rebuilt ones; the datasheet's plots carry the hash, which ``make views-check`` compares.
   * - T5
     - A bias current counted at the IBIAS pin alone reads 4.5 uA and hides the follower's current from VDD and
       the body current it supplies.
     - medium
     - The dc bench counts IBIAS plus the block's current from VDD (ibias_b_ua).
     - block B: ibias_b at all 15 corners, and tests/test_benches.py, which holds ibias_b_ua to the current
       balance at the block's terminals in a second deck. Block A: ibias_a_ua is IBIAS plus its current from VDD, which
       has no device on it, 3.09 to 3.18 uA over the 20 corners (signoff run at 835ab3b), held within 1e-4 of the
       pin current of a deck written apart from the driver's template (tests/test_benches.py). The sizer counts
       IBIAS, MF's current and the NPN's collector current (tests/test_sizer.py,
       test_bias_current_counts_the_follower_and_the_npn, within 1 % of the signed-off ibias_b at fs_85).
   * - B1
     - The benches found the tied device as nfet_01v8_lvt only, so a design whose M3 is nfet_01v8, which the
       sizer may write, stopped with "found none" (five of the draw's ten designs).
     - medium
     - The benches take as tied every nfet whose gate and bulk share a net other than VSS, of either model, and
       refuse a netlist whose tied fingers are not the design file's pocket device in model, count, W and L.
       The dummies (gate and bulk on VSS) and the bypass capacitor (bulk on VSS) are not taken.
     - tests/test_benches.py: test_tied_fingers_of_either_model, test_tied_fingers_must_be_the_designs and
       test_nfet_01v8_tied_design_on_its_schematic, which runs the dc bench on the xschem netlist of
       tests/fixtures/sizer-draw-r05.json.
   * - B2
     - The benches took the pocket from build/gds/mirror_b.gds whatever design it was built from, and stopped on
       a schematic run without a layout.
     - medium
     - layout/mirror.py writes the SHA-256 of the design file and of the GDS into build/gds/mirror_b.layout.json.
       On Magic's extraction the benches take the drawn p-well only when both match, and refuse the layout
       otherwise. On a schematic netlist they take the sizer's pocket rule (design/sizer_b.toml), and each bench
       says on its standard error which it took.
     - tests/test_benches.py: test_stale_layout_is_refused, test_gds_rebuilt_without_its_report_is_refused,
       test_layout_report_missing_or_garbled, test_schematic_pocket_from_the_sizer_rule (a hand calculation of
       the rule for 16 fingers of 5/0.5 um) and test_netlist_kind.
   * - U3
     - ``make size-check`` compared the text of full-precision floats, and a host whose rebuilt tables differ in
       the last bits wrote a reference limit of 3.9654558577024273 against the committed 3.9654558577024, so CI
       depended on the machine.
     - high
     - Figures and limits written at four significant digits and compared within half a unit of the last; costs
       compared on a 1e-6 MHz grid; one OpenBLAS thread and one core type in every Python step; Newton's 2 by 2
       solve in closed form; another design accepted only at the same cost on the checking host.
     - tests/test_sizer.py: test_tables_perturbed_in_their_last_bits_size_the_same_design (every tabled value
       moved by 1e-12 of itself), test_figure_agrees_at_its_written_digits and the test_check cases.
   * - C1
     - IBIAS from the die's reference, a 4/1 um pfet_01v8 mirror output on VDD, at VDD 1.62 V: with the lvt
       follower the pin sits at 1.54 V at fs_m40, the pfet keeps 83 mV, and |dIout/dVDD|
       reaches 3.18 uS against the 2 uS limit (``signoff run --only drc,lvs,pex,spec`` of the block built before
       issue 23, with the benches and corners below).
     - high
     - Every block B bench feeds IBIAS from that pfet mirror. The supply crossings ss_m40, fs_m40 and fs_85 at
       1.62 V and ff_85 and fs_m40 at 1.98 V are corners of signoff/mirror.toml, where every row is held, and
       the own row ibias_headroom_b holds VDD less the pin to at least 0.3 V at 1.62 V at every corner. The
       sizer holds the same headroom as a hard row.
     - ibias_headroom_b (0.579 V at worst, fs_m40) and every block B row at the 20 corners (``make`` at
       1f7edc9); tests/test_benches.py (every bench drives IBIAS from the pfet mirror, and a hand-written deck
       with the same mirror agrees with the bench driver at ss_85); tests/test_sizer.py
       (test_just_past_the_pin_headroom, test_pin_against_the_signed_off_headroom within 20 mV,
       test_hand_sized_pin_leaves_the_reference_no_room).
   * - U1
     - No nfet_01v8_lvt follower reaches that headroom: the pin is VCAS plus the follower's VGS, 1.40 V at
       ss_m40 even a hundred times wider (review run).
     - high
     - MG and MF are native nfet_03v3_nvt, 5/0.8 um (L at least 0.8 um, because at 0.5 um barrier lowering lifts
       VCAS by 0.25 V at ff_85). The device tables add the native device at every corner, with its own
       second-simulation point, and the sizer re-centres VCAS with MB. The built block: MG one finger, MF two,
       MB and MS 2/1.5 um, IBIAS 3.17 uA; at 1.62 V the pin sits at 0.71 to 1.04 V over the 20 corners.
     - ``python -m wilgm.tablecheck`` (nfet_03v3_nvt 5/0.8 um at the follower's bias, within 0.84 %);
       tests/test_tables.py (the native deck, every model in one deck); the layout's oxide spacing
       (tests/test_layout.py, native_bias case) and DRC and LVS of the built block in ``signoff run``. Not covered:
       nothing stops a design file from drawing a native device longer than the model's 0.908 um bin, which the
       sizer cannot choose (its one follower length is 0.8 um).
   * - U2
     - A flipped-voltage follower for VCAS rings on the 1.7 pF load (11 degrees of phase margin); compensated, it
       crosses below the supply row's 10 MHz edge.
     - medium
     - Not used; the native source follower is the plan's way.
     - by reading: no flipped-voltage follower is drawn in design/ or the sizer's search (design/sizer_b.toml).
   * - D1
     - Capacitance from the reference's gate line to VSS couples VDD into IBIAS and can fail the supply row.
     - medium
     - The datasheet's Conditions and block A's note require that line bare, or decoupled to VDD.
     - by reading both documents; no bench puts capacitance on that line.
