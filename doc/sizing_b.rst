Block B hand sizing
===================

Block B is a 50 uA NMOS cascode mirror whose cascode M3 sits in its own deep n-well pocket, with its gate tied to
the pocket's p-well. The tie raises M3's effective transconductance to gm + gmb ("Wideband current mirror using
transconductance boosting technique", Section 3), but it forward-biases M3's source junction by Vgs3. The sizing
below comes from corner sweeps of the schematic, not from the sizer, which will redo it from the device tables.

Ports
-----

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
     - bias reference current, 4.5 uA, sunk by the block at about 1.3 to 1.6 V
   * - VDD
     - supply
     - 1.8 V; drain of the follower MF, deep n-well and its n-well ring
   * - VSS
     - supply
     - ground, substrate guard ring

Devices
-------

Every finger is its own instance in the schematic, as in the layout.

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
     - 16 x 5 / 0.5
     - tied cascode in the pocket; drains on both outer strips, sources on the 8 inner strips
   * - MB
     - nfet_01v8
     - 1 x 1.125 / 1.3
     - bias diode, sets VCAS
   * - MS
     - nfet_01v8
     - 2 x 1.125 / 1.3
     - sink under the follower, 2 x IBIAS
   * - MG
     - nfet_01v8_lvt
     - 1 x 4 / 0.5
     - level shift, replica of MF
   * - MF
     - nfet_01v8_lvt
     - 2 x 4 / 0.5
     - source follower from VDD that drives VCAS

Choices
-------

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
  the 21/20 finger ratio cancels. Over the
  15 corners the gain then spans 0.993 to 1.011 on the schematic, the low end cold (no body current, largest Vds
  error) and the high end hot.
- **Finger width.** Unit fingers of 2 um keep the kit's per-instance mismatch factor low (R8). A schematic Monte
  Carlo of 40 samples gives a sigma of 1.49 % (``signoff sim signoff/mirror.toml dc --schematic --corner tt_27``)
  and the extracted one 1.20 % (below). Their ratio of 1.24 lies inside the band of about 1.37 that two
  independent 40-sample estimates leave at 95 %, so the runs do not tell the two apart.
- **Supply.** The pocket junction (28 to 57 fF from VCAS to VDD over the corners, cpocket_ff of the ac bench in
  the run below) sees the follower's output impedance, so gsup_b stays under 0.3 uS, below the 0.5 uS target.

Schematic runs
--------------

``python3 benches/sizing/sweep_b.py KEY=VALUE ...`` is the what-if tool the sizes were tried with: lumped devices, a
fixed 100 fF pocket capacitance and no NPN, so its figures are not the benches'. The figures below come from the
signed-off benches on the schematic netlist at all 15 corners, one command a bench,
``signoff sim signoff/mirror.toml BENCH --schematic --samples 0`` with BENCH dc, ac, rout and supply:

.. list-table::
   :header-rows: 1

   * - figure
     - worst
     - corner
   * - gain_b, least
     - 0.9925
     - fs_m40
   * - gain_b, greatest
     - 1.0112
     - sf_85
   * - gain_1_b (1 uA), greatest
     - 1.0723
     - sf_85
   * - gain_250_b (250 uA), least
     - 0.937
     - fs_85
   * - bw_b
     - 208.5 MHz
     - fs_85
   * - rout_b
     - 3.85 MOhm
     - fs_85
   * - vmin_b
     - 0.428 V
     - fs_85
   * - supply_b
     - 0.213 uS
     - fs_85
   * - ibias_b
     - 14.04 uA
     - fs_85
   * - flat_b
     - 7.23 %, 12 of 15 corners over 3 %
     - sf_85
   * - cpocket_ff
     - 28.3 to 56.7 fF
     -

125 C lies outside the specification's corners for these rows; it is the ``at`` of the stretch row ibody_b, whose
bench is not built (``wilgm:bench_body``). On the schematic at 125 C, from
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

Extracted results
-----------------

From ``make`` (``signoff run signoff/mirror.toml``) at commit 52cd109, on the extracted netlist at all 15
corners, with the pocket junction and, in the dc and rout benches, the vertical NPN:

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst
     - corner
   * - gain_b
     - 0.98 to 1.02
     - 0.9923 to 1.0110
     - fs_m40, sf_85
   * - gain_sigma_b
     - 0.02
     - 0.0120
     - tt_27, 40 samples
   * - bw_b
     - 150 MHz
     - 187 MHz
     - fs_85
   * - rout_b
     - 1 MOhm
     - 3.85 MOhm
     - fs_85
   * - vmin_b
     - 0.5 V
     - 0.427 V
     - fs_85
   * - supply_b
     - 2 uS
     - 0.278 uS
     - fs_85
   * - ibias_b (stretch)
     - 15 uA
     - 14.04 uA
     - fs_85
   * - flat_b (stretch)
     - 3 %
     - 7.21 %, missed
     - sf_85
   * - gain_1_b (1 uA), greatest
     -
     - 1.0721
     - sf_85
   * - gain_250_b (250 uA), least
     -
     - 0.937
     - fs_85
   * - area_b (stretch)
     - 2500 um2
     - 800 um2
     -

ibias_b counts IBIAS and the follower's current from VDD together. rout_b is under its 5 MOhm design target at
fs_85, where the body junction's conductance at X adds to gds2 (R6), and above the 1 MOhm limit everywhere.

flat_b is the greatest |Iout/Iin - 1| from 1 to 250 uA, and misses at two ends. The 21/20 finger ratio that
centres the gain at 50 uA leaves 1.023 (fs_m40) to 1.072 (sf_85) at 1 uA, where the Vds error has gone; this end
sets flat_b at sf_85. At 250 uA the gain is 0.973 to 0.975 at -40 C, where the body current is under 1 nA, and
falls to 0.937 at fs_85, where the body current is 3.7 uA; this end sets fs_85's 6.33 %.
