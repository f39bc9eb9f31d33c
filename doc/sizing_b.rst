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

Schematic sweep
---------------

From ``python3 benches/sizing/sweep_b.py`` (lumped devices, a fixed 100 fF pocket capacitance, all 15 corners):

.. list-table::
   :header-rows: 1

   * - figure
     - worst
     - corner
   * - gain, least
     - 0.9926
     - fs_m40
   * - gain, greatest
     - 1.011
     - sf_85
   * - vmin
     - 0.4255 V
     - fs_85
   * - bandwidth
     - 207 MHz
     - fs_85
   * - gsup
     - 0.359 uS
     - sf_85
   * - Rout
     - 4.10 MOhm
     - fs_85
   * - Iout/Iin at 250 uA
     - 0.940
     - fs_85

At 125 C and 250 uA on the schematic netlist (a one-off ngspice run at the five processes), the follower supplies
up to 16.5 uA of body current and VCAS falls by at most 48 mV from its 50 uA value. The gain there is 0.84 at fs,
because the body current is 6.6 % of Iout.

Extracted results
-----------------

From ``signoff run signoff/mirror.toml`` inside ``bash .ci/run`` on a clean clone of commit da4af93 (2 cores), on
the extracted netlist at all 15 corners, with the pocket junction and, in the dc and rout benches, the vertical NPN:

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
     - 14.0 uA
     - fs_85
   * - flat_b (stretch)
     - 3 %
     - 7.2 %, missed
     - sf_85
   * - area_b (stretch)
     - 2500 um2
     - 800 um2
     -

ibias_b counts IBIAS and the follower's current from VDD together. rout_b is under its 5 MOhm design target at
fs_85, where the body junction's conductance at X adds to gds2 (R6), and above the 1 MOhm limit everywhere. flat_b misses because the finger ratio that
centres the gain at 50 uA leaves +5 % at 1 uA, where the Vds error has gone, and because M2 nears triode at
250 uA (R10).
