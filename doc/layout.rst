Block B layout: ports, the own layout check and the LEF
========================================================

RC extraction and LVS do not see a missing guard ring, a tied device outside its pocket, or a deep n-well that floats
because one via to VDD is missing (design review S2). ``make layout-check`` runs ``python -m wilgm.layoutcheck`` on
each block's GDS with its design file, and fails when any of these does not hold.

.. list-table::
   :header-rows: 1

   * - check
     - what must hold
   * - guard ring
     - One p-tap in the substrate forms a closed ring round every transistor. li and metal 1 cover the ring, and
       its licon and mcon contacts leave no gap: one contact left out fails.
   * - pockets
     - Every device that the design file places in a pocket (not any nfet whose gate is its bulk, which would also
       match the array's dummies, design review T2) has its finger count, size and flavour in the layout, inside one
       deep n-well whose n-well ring is closed along its edge. Its diffusion keeps the kit's 0.34 um from that
       ring, and the pocket holds no other gate and no diffusion but the device's and its p-tap.
   * - supply
     - The VDD pin's metal, traced through mcon, licon and via1 with KLayout's netlist extraction, reaches the n-well
       ring of every pocket.
   * - ports
     - Every port of the design has a labelled pin shape on metal, on the block's edge and outside the guard ring.

Ports
-----

Each port leaves the guard ring on metal 2, crossing the ring's metal 1, and ends in a pin at the block's edge. VSS
comes off the ring itself on metal 1. VDD reaches the pocket's n-well ring only through the via at the end of the
bias track, which is the via that the supply check traces.

.. list-table::
   :header-rows: 1

   * - port
     - side
     - metal
     - from
   * - IIN
     - west
     - met2
     - the top array row's gate track
   * - IOUT
     - west
     - met2
     - the cascode's drain strap in the pocket
   * - IBIAS
     - east
     - met2
     - the bias track
   * - VDD
     - east
     - met2
     - the bias track that feeds MF and the pocket's n-well ring
   * - VSS
     - south
     - met1
     - the guard ring

With the ports at the edge the hand-sized block measured 36.17 by 22.96 um (830.3 um2, signoff run at fdf9ac8).
The built block, the same devices with a bypass capacitor of ten 5/4 um fingers in the bias row, measured 80.47 by
20.05 um (1613 um2, area_b of the signoff run at dde881d, as at d02bc89); with the native followers of issue 23 it
measures 83.53 by 20.045 um (1674.4 um2, area_b of the signoff run in make at 7103db0). drc, lvs and pex pass, and every binding
row of block B holds at all 15 corners on the extracted netlist.

Bias row
--------

The bias devices stand in one row right of the pocket, each gate brought down a riser to its track on metal 2.
A capacitor (a device whose drain and source share a net) stands first, beside the pocket, so that the VDD and
IBIAS ports leave the row past the branch alone; laid out last, it put 6.65 fF between their port tracks (attempt
1 of the sizer note). The tracks run in the branch's order, except VSS, which runs next to the array as a shield:
with the capacitor's longer row, that order took supply_b from 0.278 to 0.266 uS (Sizer and the built block B,
Attempts). The cascode's gate pads are joined on metal 1 at both ends of its fingers, since at 0.35 um a pad on its
own is 0.071 um2, under met1.6's 0.083 um2. tests/test_layout.py draws the built block and the first sized design
(M3 at 0.35 um) and holds these three choices; each of its three cases fails on the layout script of fdf9ac8.

A native device (sky130_fd_pr__nfet_03v3_nvt, issue 23's followers) comes from the kit's generator with its HVI and
native implant round the diffusion. The riser between two devices leaves two native devices' HVI 0.8 um apart, but
only by its own widths, so the row also places each device by the rules:

.. list-table::
   :header-rows: 1

   * - neighbours
     - clearance
     - rule
   * - thick and thick
     - HVI 0.7 um apart
     - hvi.2a, hvntm.2
   * - thin and thick
     - diffusion 0.36 um apart
     - diff/tap.23 with diff/tap.22

tests/test_layout.py draws tests/cases/layout/native_bias.json (MB, MG and MF native, so thin to thick, thick to
thin and thick to thick) and holds both clearances, also with the metal gap set to zero, where the riser alone
leaves the HVI 0.6 um apart. With that case as the design, ``signoff run signoff/mirror.toml --only drc,lvs`` passes
for block B (1651.5 um2; a scratch clone of 11d95ff with the case copied to design/mirror_b.json).

Cases and faults
----------------

tests/test_layoutcheck.py draws a small block of its own (tests/cases/layoutcheck/blocks.py): a substrate device
and a dummy inside a guard ring, and two tied fingers in a pocket fed from VDD on metal 2. The clean block passes,
dummy included. Each of these fails with its own message: a ring with one contact left out, a ring with one side
open, a pocket 0.34 um too small, no deep n-well, the VDD trace one via short, a foreign gate in the pocket, a pin
inside the ring, a third tied finger outside the pocket, and a garbled, truncated or missing GDS.

Three planted faults of signoff/mirror.toml run the check on the real block: the guard ring left out
(``guard_ring``, layout/mirror.py, which leaves block A without its ring too), the pocket's deep n-well left out
(``pocket_removed``, layout/pocket.py), and the via between the VDD track and the n-well ring left out (``ring_via``,
layout/pocket.py). ``make layout-check`` checks every block before it fails, so each fault's message is printed for
block B even where block A fails as well.

LEF
---

``make lef`` writes build/lef/mirror_a.lef and build/lef/mirror_b.lef with Magic's ``lef write -hide`` from the GDS,
whose pin labels become the ports. lef/mirror_a.lef and lef/mirror_b.lef are the committed copies; the [[rebuilt]] entry holds it equal to the one just built, and
signoff's lef check holds it to the layout.

Block A
-------

Block A (design/mirror_a.json, cell mirror_a) is the conventional mirror, drawn by the same script as block B:
``python layout/mirror.py design/mirror_a.json build/gds/mirror_a.gds``, which ``make build/gds/mirror_a.gds`` runs
after layout/devices.tcl. It has block B's common-centroid array of M1 and M2 (the same rows, order and pitch), its
dummies and its p-tap guard ring to VSS. What differs:

.. list-table::
   :header-rows: 1

   * - part
     - block A
   * - M3
     - 22 fingers of nfet_01v8_lvt 5/0.35 um with shared strips, drains on the outer strips as in B, but in the
       p-substrate (place ``cascode``): no deep n-well, no n-well ring and no p-tap of its own, the guard ring being
       its bulk. Its gate pads are joined on metal 1 at both ends of the fingers, and a riser east of them takes the
       top bar down to the IBIAS track.
   * - bias row
     - MC (10 x nfet_01v8 5/4 um, gate on IBIAS) first, as B's capacitor, then MG (3 x nfet_01v8_lvt 5/0.35 um,
       drain and gate on IBIAS, source VB) and MB (16 x nfet_01v8_lvt 5/0.35 um, diode on VB); tracks IBIAS, VB and
       VSS, VSS next to the array.
   * - ports
     - IIN and IOUT west on met2 and VSS south on met1, as in B; IBIAS east on met2 from its track. No device uses
       VDD: its port is a met2 stub from the east edge over the ring's east side, one track above IBIAS, that
       reaches nothing. The schematic's VDD is a port with nothing on it too, and signoff's lvs matches the two as a
       port on a net of its own; with the stub joined to the ring by one via, in a scratch copy of the GDS, lvs
       failed with "the ports VDD and VSS are shorted".
   * - own layout check
     - Guard ring closed round every transistor and every port at the edge. With no device in a pocket and no deep
       n-well, the pocket and supply checks have nothing to judge and print a note saying so; a deep n-well in a
       block whose design places nothing in a pocket still fails (tests/test_layoutcheck.py).

Block A measures 80.03 by 16.925 um, 1354.51 um2 (block B: 83.53 by 20.045 um, 1674.36 um2), the bounding box of
the top cell in build/gds/mirror_a.gds as built at 55ea1a1, measured with::

    build/venv/bin/python -c "import klayout.db as db; l = db.Layout(); l.read('build/gds/mirror_a.gds'); \
      b = l.cell('mirror_a').dbbox(); print(b.width(), b.height(), b.width() * b.height())"

``signoff run signoff/mirror.toml --only drc,lvs,pex -j 2`` at 55ea1a1 gives the same mirror_a.area_um2 (1354.5), and
drc, lvs and pex pass for both cells (wiring 146.8 fF for block A, 185.7 fF for block B).

tests/test_layout.py draws block A and holds that it has no deep n-well and no n-well, one p-tap (the guard ring),
block B's array rows with a dummy at each end, a report without p-well, and passes the layout check with its two
notes; a missing, truncated or garbled design file, or one the script cannot draw, fails and writes nothing.

The script
----------

layout/mirror.py reads the design through wilgm.design and keeps only the checks of what it can draw (two array
devices alike, one output device in a pocket or in the substrate with an even finger count, a pocket device's body on
its gate, a substrate cascode's and the bias devices' bodies on VSS). It places, routes and writes the report; the
parts it draws are in layout/centroid.py (the common-centroid array; not array.py, which would hide Python's own
module of that name, since the script runs with layout/ first on its path), layout/cascode.py (the output device's
gate bars and straps, and block A's cascode in the substrate), layout/pocket.py (block B's pocket), layout/bias.py
(the bias row) and layout/canvas.py (layers, rules and drawing helpers). Each block's device cells are generated into
build/layout/CELL. Block B's GDS is the same shape for shape and label for label as before the split.
