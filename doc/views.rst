Block B views: the Verilog-A model
==================================

veriloga/mirror_b.va is a behavioural model of block B for system simulation. OpenVAF compiles it to
build/veriloga/mirror_b.osdi, which ngspice loads with ``pre_osdi``; an instance is ``N1 IIN IOUT IBIAS VDD VSS
mirror_b_va`` with the model card of views/mirror_b.model.spice.

Ports and behaviour
-------------------

.. list-table::
   :header-rows: 1

   * - port
     - model
   * - IIN
     - conductance gin (M1's gm + gds, tests/cases/analysis/block_b.toml) and the capacitance that, with the
       bench's 50 fF, puts the input pole at the measured bandwidth; the node voltage is not the block's
   * - IOUT
     - gain times the current in gin, times a knee that is 1 % down at vmin, plus (V - 0.9 V)/rout and the supply
       term
   * - IBIAS
     - takes ibias at vbias, the block's pin voltage at tt_27
   * - VDD
     - supplies isupply, the follower's current; dIout/dVDD is gsupdc and a capacitance that raises it to gsup at
       10 MHz
   * - VSS
     - reference

The model has one pole. The small-signal model (Small-signal model of the cascode mirror) gives block B a complex
pair of poles and a zero near the input pole, so the model's phase and roll-off are not the block's; only its -3 dB
frequency is held to the block.

Parameters
----------

``make views`` writes build/views/mirror_b.model.spice from views/values.csv, a snapshot of signoff's
spec/values.csv, at tt_27: gain_b, bw_b, rout_b, vmin_b, supply_b, supply_dc_b (an own row of signoff/mirror.toml,
|dIout/dVDD| at 1 Hz) and ibias_b, and vbias from the own row ibias_headroom_b at tt_27 (1.62 V less the
headroom; the pin sits 1 mV higher at 1.8 V). The card names the snapshot by its sha256. [[rebuilt]] holds the committed card
to the rebuilt one, and ``make views-check`` fails after the sign-off run when the run's values.csv differs from the
snapshot, which is renewed in the same commit as the change that moves it.

Model against the extracted block
---------------------------------

``make views-check`` simulates the compiled model and the extracted block (the cells signoff's rout and ac benches
ran at tt_27) in the same deck, at one point per figure, with IBIAS from the die's reference, a 4/1 um pfet_01v8
mirror on VDD, as in the benches. For the built block, after ``signoff run signoff/mirror.toml --only
drc,lvs,pex,spec -j 6`` on the native-follower design of issue 23, whose values are views/values.csv:

.. list-table::
   :header-rows: 1

   * - figure
     - block
     - model
     - difference
     - tolerance
   * - Iout/Iin at 50 uA
     - 1.0004
     - 1.0004
     - 0.00 %
     - 0.2 %
   * - -3 dB frequency
     - 230.01 MHz
     - 230.01 MHz
     - 0.00 %
     - 5 %
   * - Rout at 0.9 V
     - 7.050 Mohm
     - 6.978 Mohm
     - 1.03 %
     - 5 %
   * - Iout at 0.45 V
     - 49.932 uA
     - 49.886 uA
     - 0.09 %
     - 0.5 %
   * - abs(dIout/dVDD) at 1 MHz
     - 0.3547 uS
     - 0.3544 uS
     - 0.10 %
     - 10 %
   * - IBIAS pin
     - 0.8588 V
     - 0.8538 V
     - 0.57 %
     - 2 %

The model's Rout is 1 % low because the knee's own slope at 0.9 V adds to 1/rout. tests/test_views.py compiles the
model and holds each of its figures to a hand calculation from its parameters, and tests the snapshot reader and
comparison.

Datasheet
---------

doc/datasheet_mirror_b.rst is written by ``python -m wilgm.datasheet text`` (in ``make views``) from the same
snapshot, the specification's rows of block B (signoff/mirror.limits.toml and the own rows of signoff/mirror.toml)
and the design's ports; [[rebuilt]] holds it to the rebuilt one. Its worst value of a row is the one nearest to
its limit, or past it; for a row without a limit, the greatest. The plots are made after a sign-off run by
``make datasheet-plots`` from that run's extracted netlists and mismatch samples, carry the snapshot's sha256 in
their title and PNG metadata, and ``make views-check`` fails when a committed plot is of another snapshot.

Block A's model and datasheet wait for block A.
