Small-signal model of the cascode mirror
========================================

The model is the cascode mirror of "Wideband current mirror using transconductance boosting technique", Section
3.3, with the elements our layout adds. M1 is the diode, M2 the mirror device with its drain at node X, and M3 the
cascode, whose gate and body are tied at VCAS in block B. VCAS is driven by the follower MF, so its resistance to AC
ground R_B is MF's 1/(gm + gmb + gds), and its capacitance C_B is the pocket's p-well to deep n-well junction plus
the follower's and the current source's capacitances. In block A the cascode's body sits on VSS and there is no
pocket. IOUT is held at a fixed voltage, as in the benches.

``wilgm.analysis`` writes the nodal equations in sympy and solves them in s, symbolically or with a parameter set's
values. The same element list is written as an ngspice netlist (controlled sources, R and C only) and run in .ac.

Elements
--------

Values are block B's at tt_27, from the operating point of its schematic (``python3 benches/analysis/parameters.py``,
which writes tests/cases/analysis/block_b.toml).

.. list-table::
   :header-rows: 1

   * - element
     - between
     - block B, tt_27
   * - gm1 + gds1
     - IIN and ground
     - 785 uS
   * - c_in + c_load
     - IIN and ground
     - 380 fF + 50 fF
   * - c_gd2
     - IIN and X
     - 11.6 fF
   * - gm2, gds2
     - X and ground
     - 786 uS, 9.41 uS
   * - c_x
     - X and ground
     - 41.2 fF
   * - gm3, gmb3, gds3
     - IOUT and X
     - 1006 uS, 242 uS, 13.7 uS
   * - c_gs3
     - X and VCAS
     - 170 fF
   * - c_sb3, g_j
     - X and the body (VCAS)
     - 65.4 fF, 0.267 uS
   * - c_gd3, c_db3
     - VCAS and IOUT
     - 20.5 fF, 46.7 fF
   * - R_B = r_b
     - VCAS and ground
     - 4.93 kohm
   * - C_B = c_pocket + c_vcas
     - VCAS and ground
     - 42.4 fF + 24.8 fF

c_pocket is the kit's pw2dn junction capacitance at the drawn pocket's area and perimeter and at VDD - VCAS, from
``wilgm.junction`` (design review R5 and R11). g_j is the source junction conductance of M3, forward biased by the
tie (R6). c_in takes M1's diode capacitance from its charge derivatives (Cgg + Cgd + Cdg + Cdd), because in
saturation the drain charge follows the gate, which a reciprocal Cgs + Cgb + Cdb would overstate.

Transfer function
-----------------

Under the assumptions of the paper's Section 3.3 (no output conductance, no Cgd, no junction at X and no coupling
from VCAS to the output), the tied cascode gives

.. math::

   \frac{I_{out}}{I_{in}} = \frac{g_{m2}\,(g_{m3}+g_{mb3})}
   {\left(g_{m1}+g_{ds1}+s\,(C_{in}+C_{load})\right)\left(g_{m3}+g_{mb3}+s\,(C_{gs3}+C_{sb3})\right)}

R_B and C_B have dropped out. Their zero at 1/(R_B C_B) sits exactly on the pole of the VCAS node, whatever their
values, because with gate and body tied every element of M3 that touches VCAS also touches X. This is the
cancellation the paper claims, in an exact form. The paper's own circuit puts R_B and C_B in series from the
cascode's source to ground, where the zero only approaches the pole G/(C_B (1 + R_B G)) for R_B G much larger than
one. In block A the body network stays: its zero is at (gm3 + gmb3)/(R_B (C_gs3 gmb3 + C_B (gm3 + gmb3))).

The full model keeps every element above. Its figures, from ``make analysis``:

.. list-table::
   :header-rows: 1

   * - set
     - DC gain
     - -3 dB (MHz)
     - Rout (Mohm)
     - zeros (MHz)
     - poles (MHz)
   * - block A (block B's devices, body on VSS)
     - 0.9572
     - 247.8
     - 6.02
     - 364.0, 5029, right half-plane 7254
     - 337.8 +- 77.6j, 420.8
   * - block B
     - 0.9939
     - 224.1
     - 9.56
     - 280.8, 1457, right half-plane 10814
     - 251.2 +- 65.8j, 536.1
   * - near_pole (block B with 175 fF more on VCAS)
     - 0.9939
     - 233.2
     - 9.56
     - 106.2, 3850, right half-plane 10814
     - 106.1, 265.2, 646.4

With block B's values the cancellation does not hold. The zero at 280.8 MHz is 28 % from the nearest pole in the
complex plane (from the printed zero and poles), so the elements that Section 3.3 leaves out move the pair apart;
in the reduced model above they coincide. The near_pole set adds 175 fF from VCAS to ground, as a bypass capacitor would. That puts
the zero within 0.1 % of a pole and raises the bandwidth from 224.1 to 233.2 MHz. Rout is ro2 + ro3 + (gm3 + gmb3)
ro2 ro3 for block A. In block B the junction conductance at X lowers it, through g_j and R_B to ground.

Checks
------

- The transfer function matches ngspice's .ac of the written netlist at 134 frequencies from 1 kHz to 5 GHz for all
  three sets. The worst difference was 6e-7 % in magnitude and 1.4e-7 degrees in phase (``make analysis``; the
  tolerance is 1 % and 1 degree, and every point beyond it is printed).
- tests/test_analysis.py holds Rout to a hand derivation for every set and to the cascode formula for block A, the
  bandwidth of the reduced model to the closed form of two real poles, and the reduced transfer functions above to
  sympy's result.

Not covered
-----------

- The capacitances are reciprocal except M1's diode. M2's drain-to-gate transcapacitance (Cdg) and
  M3's drain-to-source one are left out. The schematic's ac bench gives 235.5 MHz for block B at tt_27
  (``signoff sim signoff/mirror.toml ac --schematic --samples 0 --corner tt_27``), 5 % above the model's 224.1 MHz.
  At block B's twelve sizing points of the prediction test the model's bandwidth is 4.8 to 17.4 % below the
  schematic's (doc/prediction.rst).
- Wiring capacitance of the layout is not in the parameter sets.
- lcapy was tried for the nodal solve. lcapy 1.26 took 64 s for block A's Iout/Iin and 141 s for its Rout, and
  did not finish block B's two in 300 s each (``python3 benches/analysis/lcapy_probe.py``, one core). The model
  solves the same equations in sympy in under a second, so lcapy is not used.
