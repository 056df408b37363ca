Guard ring
==========

The ring generator (``gen/ring.tcl``) draws a closed tap ring around an opening. A p ring is
ptap on the substrate. An n ring is ntap inside an n-well that covers the ring and its
opening, so a pfet placed inside sits in that well. The tap is one contact wide with the
contact enclosure on both sides (0.29 um). Local interconnect and a metal1 strap cover the
whole tap footprint, so the strap is closed too.

Every side is contacted along its length. The long sides carry contacts from end to end,
and the short sides stop one mcon spacing short of them, so the stacked licon and mcon cuts
of neighbouring sides keep their spacing at the corners.

Two uses share one drawing procedure (``cuarel::ring::paint``):

* ``cuarel::ring::draw`` saves a bare ring cell around a w x h um opening, named as in
  ``ring_n_w4p00_h8p00``. A block can place it around cells of its own.
* ``cuarel::ring::around`` paints a ring into the cell being drawn, around everything drawn
  so far, with diff/tap.3 (0.27 um) of clearance. The pair generator uses it for its ring
  option, and the mirror generator for the ring that every mirror array carries.

The opening must be at least 0.5 um in each direction, which leaves room for a contact on
the short sides between the contacts of the long ones.

Ports
-----

=====  ======  ==============================================
Port   Layer   Function
=====  ======  ==============================================
B      met1    body: substrate (p ring) or n-well (n ring)
=====  ======  ==============================================

Sweep and checks
----------------

``tests/cases/rings.tcl`` holds six bare rings, three of each kind, from the smallest
opening to long thin ones. ``tests/cases/pairs.tcl`` adds six ringed pairs: two nfet_01v8_lvt
pairs in p rings and four pfet_01v8 pairs in n rings, in both styles.

In ``signoff run signoff/prims.toml --only drc,lvs`` (signoff 1.6c, 2026-12-24) all 22
cells of the sweep were clean in DRC, and the 16 pairs, ringed ones included, matched their
schematics in LVS. signoff's lvs refuses the six bare rings because their schematics hold
no device. That item stays on the pending list as a tool row, and
``tests/test_ring_lvs.py`` stands in for it. The test runs ``signoff extract`` on every
ring, which matches the port label, and then requires the extracted netlist to have port B
alone and no device.

Extraction cannot see whether a ring is closed, so the layout rule script
(``rules/check.py``) looks at the merged tap of every ringed cell in the GDS that Magic
writes. The tap must form one polygon with a hole that holds every device of the cell, and
a cut through the tap fails even where the metal1 strap still joins the two ends. A cut
ring is a planted fault of ``signoff/prims.toml``. The same script requires each row of gates
to end in dummies: as many at each end as the pair's name declares (``_d2`` means two), one
for any other cell.

A block places its primitives so that neighbouring rings share a wall: OTA1's eight tail rows
merge into one ptap polygon with eight holes. The one-hole rule cannot judge that, so every
cell drawn through ``gen/geom.tcl`` gets a ring list beside its layout (``NAME.rings``): each
ring with a point inside each diffusion it holds, a placed instance's rings under its label
(``TAIL4``, ``OTA1/TAIL4``). ``blocks/build.tcl`` copies a block's list beside its GDS, and
the script then requires every listed ring to be one hole of the merged tap that holds exactly
its listed diffusions, in a tap of its kind, and every diffusion to lie in a listed ring. A
cut in the wall between two tail rows merges their holes and fails both rings, as a cut outer
wall does; a list naming a diffusion that is not drawn fails, and a block without its list
cannot be checked and fails. The cut inner wall (between OTA1's TAIL4 and TAIL5) is a planted
fault of ``signoff/taco.toml``.
