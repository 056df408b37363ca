Binary-weighted mirror array
============================

The mirror generator (``gen/mirror.tcl``) draws a diode-connected unit IN and segments D0,
D1, ... of 1, 2, 4, ... units that mirror its current, in one row inside a guard ring. The
OTA tails and, in release 3, the coarse frequency word take their currents from it. An
optional base segment DBASE has its own drain port and is meant to stay on whatever the
word, so that B = 0000 still leaves a tail current (finding L4 of the design review). Both
views come from one element list (``cuarel::mirror::elements``), so the layout and the SPICE
subcircuit list the same fingers in the same order.

Pattern
-------

An element is two fingers around one drain strip, and element boundaries are source strips,
so every drain strip has a gate of its own segment on both sides. A unit of ``nf`` fingers is
``nf/2`` elements. Half of each segment's elements lie left of the row's centre and the right
half mirrors the left, so every segment's centroid is the centre and a gradient that is
linear along the row cancels.

A row of one segment, such as an OTA's tail row (no diode, no bits, a base), has no centroid
to match against another segment, and may take units of one or two fingers: its fingers
then pair up into elements two to a drain strip, so the row needs an even finger count. A
unit of one or two fingers in a row of several segments is refused, since its fingers could
not split evenly about the centre. Where the row of one element carries its gate up to
metal1 (a row without a diode), that metal1 grows along the gate line to the least area.

Within a half, the elements start spread evenly from the centre to the end. Single swaps
then bring each segment's mean squared distance from the centre as close to the diode's as
the slots allow, which lessens the effect of a gradient that is curved about the centre. For
the default 4-bit row of ``nf`` 4 the half reads, from the centre outward::

    D2 D3 D3 D3 D1 D2 D3 D3 D0 IN D2 D3 D1 D3 D2 D3

Each row end carries ``nd`` dummy fingers (1 to 4) whose gate, source and drain are all on S.
All active gates share one poly line below the row, contacted under every drain strip. The
diode's drain strips run down onto that line in local interconnect, so the diode connection
is made at the diode itself. Drains leave the row upwards in metal1 to one metal2 track per
segment. Each source strip meets a metal2 strap as wide as the diffusion through a column of
via1 cuts along its whole length, and the S port sits at the centre of that strap. Where the
strap is 3 um wide or more, the first track keeps the 0.28 um of met2.3b from it.

The body is a guard ring from the ring generator: a p ring for nfet_01v8_lvt and nfet_01v8,
an n ring (whose n-well is the body) for pfet_01v8.

Ports
-----

=====  ======  ==============================================
Port   Layer   Function
=====  ======  ==============================================
IN     met2    diode drain and common gate
D0...  met2    drain of segment k, weight 2^k units
DBASE  met2    drain of the base segment (only when base > 0)
S      met2    common source and dummies
B      met1    body, the ring's strap
=====  ======  ==============================================

Parameters are ``device`` (nfet_01v8_lvt, nfet_01v8, pfet_01v8), ``w`` and ``l`` per finger
in um on the 5 nm grid, ``nf`` per unit (a multiple of 4, or 1 or 2 in a row of one
segment), ``bits``, ``base`` (units of the base segment, 0 for none) and ``nd``. The row
holds at most 80 active fingers, so 4 bits at ``nf`` 4 leave room for a base of up to 4
units. A wider word would need a second row, which the generator does not draw. Cell names
encode the parameters, as in ``mirror_p_w2p00_l1p00_nf4_b4_base1_d2``.

Ratio
-----

The mirror bench drives each diode with a current per square of its unit (2 uA for nfets,
0.5 uA for pfets) and holds every segment's drain at the diode's voltage with a unity-gain
source. The figure is \|I(segment) / (weight x I(unit)) - 1\|. Sign-off extracts the mirror
cells with wire resistance (``parasitics = "rc"``), because the drop along the source wiring
is what moves the ratios. The table gives the worst segment of each instance from
``signoff run signoff/prims.toml`` (signoff 1.6c, Magic extraction, 2026-12-24). The limit
is 1 %.

=======================================  =====  =====  =====  =======
Instance                                 tt %   ss %   ff %   segment
=======================================  =====  =====  =====  =======
mirror_nlvt_w0p42_l0p15_nf4_b3_d1        0.29   0.27   0.30   D2
mirror_nlvt_w1p00_l0p50_nf4_b4_d1        0.08   0.08   0.09   D3
mirror_nlvt_w2p00_l1p00_nf4_b3_base2_d2  0.05   0.05   0.05   D2
mirror_n_w0p50_l0p50_nf8_b3_d1           0.09   0.09   0.10   D2
mirror_p_w1p00_l0p50_nf4_b3_d1           0.05   0.05   0.05   D2
mirror_p_w2p00_l1p00_nf4_b4_base1_d2     0.02   0.02   0.02   D3
mirror_p_w0p42_l0p15_nf4_b4_base4_d1     0.10   0.10   0.10   D3
mirror_nlvt_w5p00_l0p15_nf4_b1_d1        0.86   0.85   0.87   D0
=======================================  =====  =====  =====  =======

``make crossings`` ran the same bench beyond the corners (signoff 1.6c, 2026-12-24). The
widest array, mirror_nlvt_w5p00_l0p15_nf4_b1_d1, was the worst at every crossing, with
0.98 % at ss and -40 C, 0.72 % at ff, 125 C and 1.33 V, 0.85 % at ss with low R and C, and
0.87 % at ff with high R and C. No other instance passed 0.31 %.

Notes
-----

* With the wire resistors of the S net shorted in the extracted netlists at tt, the worst
  ratio error of all eight instances falls from 0.86 % to 0.013 %, so the source wiring sets
  the figure. The short-channel arrays carry the most current per finger and come nearest
  the limit. The widest of them has 267 uA per unit at the bench's current density and
  leaves the least margin, which is why it is in the sweep.
* An earlier version joined each source strip to the strap through a single via1 cut. The
  widest array then read 1.14 % at ff, and the via column brought it to 0.87 %. The planted
  fault ``mirror_single_via`` puts the single cut back in a copy of the project, and signoff
  reports it caught by mirror_ratio (1.14 % at ff, three values over the limit).
* The models carry no gradient and the row has no mismatch samples, so the bench does not
  exercise the centroid or the swaps. ``tests/mirror.test`` checks both on the element list
  of every swept instance and ten more parameter sets.
