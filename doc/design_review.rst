Design review
=============

Findings R1 to R11 come from the design review of the plan, and S1 to S3 from a second reading of it. Each finding
has the case that fails, its severity, the fix we made and what covers it now. Where nothing covers it yet, the row of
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
     - Forward source-body current of the tied cascode takes current from Iout at 85 C (nfet_01v8 40/0.5 um: 2.6 uA at
       tt_85, gain 0.927).
     - high
     - M3 is nfet_01v8_lvt, 16 fingers of 5/0.5 um, with sources on the inner strips only; W2/W1 = 21/20 centres
       the gain between fs_m40 and sf_85.
     - gain_b at all 15 corners on the extracted netlist (``signoff run``); sizer test not yet
       (``wilgm:sizer``).
   * - R2
     - Body current at 250 uA or 125 C approaches IBIAS and starves VCAS.
     - high
     - VCAS is driven by an nfet_01v8_lvt source follower (MF) from VDD, so the body current is not taken from
       IBIAS. At 125 C and 250 uA it supplies up to 16.5 uA with VCAS down by 48 mV (doc/sizing_b.rst).
     - dc bench (ibody_250_b_ua, flat_b); sizer test not yet (``wilgm:sizer``).
   * - R3
     - Compliance taken as Vds2 + Vdsat3 + knee pushes Vds2 too low.
     - high
     - vmin_b is measured as the row defines it. Vds2 sits at 0.35 to 0.37 V, because a higher VCAS turns on M3's
       drain junction (R6); the finger ratio takes the larger Vds error.
     - vmin_b at all corners; prediction test not yet (``wilgm:prediction``).
   * - R4
     - Gain error predicted as a small-signal gain, while the rows measure a DC ratio.
     - high
     - Hand sizing used DC operating points only.
     - not yet (``wilgm:prediction``).
   * - R5
     - Pocket junction modelled with the wrong kit diode, and missing from most benches.
     - medium
     - Every block B bench adds the pw2dn junction capacitance at the drawn p-well's area and perimeter, from VCAS to
       VDD, at each corner's bias.
     - tests/test_junction.py (capacitance against the kit diode's .ac value), bw_b and supply_b.
   * - R6
     - Junction conductance at node X lowers Rout at 85 C; M3's drain junction turns on as Vout falls.
     - medium
     - VCAS is held at 0.74 to 0.85 V, so the drain junction stays off down to Vout = 0.5 V.
     - rout_b and vmin_b at the 85 C corners.
   * - R7
     - Deep n-well tables stopped at VBS = +0.5 V.
     - medium
     - Tables not built yet.
     - not yet (``wilgm:tables``).
   * - R8
     - Narrow fingers raise the kit's per-instance mismatch.
     - medium
     - Unit fingers of 2 um; the schematic draws every finger as its own instance, as the layout does.
     - gain_sigma_b on the extracted netlist.
   * - R9
     - A longer L to cancel the Vds error costs bandwidth.
     - medium
     - L stays 1 um for M1 and M2; the error is cancelled by the finger ratio.
     - bw_b.
   * - R10
     - M2 in triode at IIN = 250 uA.
     - medium
     - Not fixed in this sizing; flat_b is a stretch row and misses at 7.2 %.
     - flat_b printed by the dc bench; listed as ``wilgm:stretch:flat_b``.
   * - R11
     - The kit's pw2dn diode gives a quantised DC current and corrupts the operating point.
     - high
     - The benches add the junction as a linear capacitor computed from the kit's pw2dn parameters; the diode model
       is never instantiated.
     - tests/test_junction.py.
   * - S1
     - The vertical NPN of M3's source, p-well and deep n-well carries current from VDD into node X, which BSIM
       leaves out, so a gain that passes could fail on silicon.
     - medium
     - The dc and rout benches add the kit's npn_05v5 (W1p00L1p00, m = 12 for M3's 11.6 um2 of source) from VDD to
       X with its base on the pocket. On the extracted netlist at fs_85 it moves gain_b from 0.9981 (``signoff run``
       before the NPN was added) to 0.9973 (``signoff sim signoff/mirror.toml dc --corner fs_85``). Its base diode
       repeats part of the BSIM source junction: at Vbe = 0.43 V and fs_85 the kit model alone gives 1.2 nA of base
       and 41 nA of collector current (a one-off ngspice run), against about 0.5 uA of body current. Its
       capacitances would count the pocket twice, so ac and supply leave it out.
     - gain_b, rout_b and vmin_b at every corner (``signoff run``).
   * - S2
     - A missing via between VDD and the pocket's n-well ring passes LVS, so the deep n-well can float.
     - medium
     - Own layout check not built yet. The follower's drain puts a device on VDD in both netlists, but LVS still
       cannot see the ring, which carries no device.
     - not yet (``wilgm:layout_check``).
   * - S3
     - Substrate bounce reaches Iout through gmb of M1 and M2, and no bench drives the substrate.
     - medium
     - Bench not built yet. On block B's schematic at tt_27, with the nfet bulks moved to a driven substrate node,
       |Iout| per volt of substrate is 0.69 uS at 1 kHz, 10.6 uS at 10 MHz and 100 uS at 100 MHz (a one-off
       ngspice run), so the case holds.
     - not yet (``wilgm:bench_substrate``).
