Differential pair
=================

The pair generator draws two matched transistors, A and B, with a common source S. Both views come
from one finger pattern (``cuarel::pair::rows`` and ``cuarel::pair::fingers``), so the layout
and the SPICE subcircuit list the same fingers in the same order.

Pattern
-------

A unit is two fingers of one device around a shared drain strip. Unit boundaries are source
strips, so every drain strip has a gate of its own device on both sides and the outer strips
of a row are sources next to the dummies.

* Interdigitated (``id``): one row of units ``A B B A`` repeated, for example
  ``D A A B B B B A A D`` on strips ``S S dA S dB S dB S dA S S``.
* Common centroid (``cc``): two rows, ``(A B)...`` over ``(B A)...``, joined in metal3.
* The finger count per device must be a multiple of 4 so that both patterns close.
* Each row end carries ``nd`` dummy fingers (1 to 4) whose gate, source and drain are all
  on S. A dummy is contacted on the side away from its neighbour unit's gate contact, so the
  dummy poly runs beside that unit's poly for an endcap length only.

Gates and drains of A leave the row upwards and those of B downwards. Gate contacts are
narrow pads on a minimum-width poly link, the two gate straps in local interconnect span the
same width, and the two drain straps in metal2 span the same width. The source columns in
metal1 continue into both channels and separate every drain column from the next one.

The body is tied in one of two ways, set by ``ring``:

* ``none``: a substrate tap strip runs above and below the pair (nfet pairs only).
* ``p`` or ``n``: a guard ring from the ring generator (see the guard ring note) surrounds
  the whole pair and replaces the strips. nfet pairs may take a p ring. A pfet_01v8 pair
  always sits in an n ring, whose n-well is its body. Its gate contacts sit 0.235 um from
  the diffusion (licon.9 plus psdm.5a) instead of the nfet's 0.2 um.

Ports
-----

=====  ======  ==============================================
Port   Layer   Function
=====  ======  ==============================================
DA     met2    drain of A
DB     met2    drain of B
GA     met1    gate of A
GB     met1    gate of B
S      met2    common source and dummies
B      met1    body: substrate taps, or the ring's strap
=====  ======  ==============================================

Parameters are ``style`` (id, cc), ``device`` (nfet_01v8_lvt, nfet_01v8, pfet_01v8), ``w``
and ``l`` per finger in um on the 5 nm grid, ``nf`` per device, ``nd`` and ``ring`` (none,
p, n). Cell names encode them, as in ``pair_cc_nlvt_w2p00_l0p50_nf4_d1``. A ringed pair's
name ends in ``_rp`` or ``_rn``, as in ``pair_id_p_w0p42_l0p15_nf4_d1_rn``.

Capacitance match
-----------------

The pair bench drives each of DA, DB, GA and GB of every swept instance with an AC source at
10 MHz while the other nodes sit at their bias. An nfet pair has its drains at VDD - 0.5 V,
gates at 0.85 V, source at 0.2 V and substrate at 0 V. A pfet pair has its drains at 0.5 V,
source at VDD - 0.2 V, gates 1 V below the source and n-well at VDD, so both kinds sit in
saturation. The figure is \|C(A) - C(B)\| / C(A) for the drains and for the gates. The table
gives the worst of the two for each instance, from ``signoff run signoff/prims.toml``
(signoff 1.6c, Magic extraction, 2026-12-24).

==================================  =====  =====  =====
Instance                            tt %   ss %   ff %
==================================  =====  =====  =====
pair_id_nlvt_w0p42_l0p15_nf4_d1     1.42   1.48   1.38
pair_id_nlvt_w2p00_l0p50_nf8_d2     0.11   0.11   0.11
pair_id_nlvt_w4p00_l0p30_nf16_d1    0.04   0.04   0.04
pair_id_n_w1p00_l1p00_nf12_d2       0.10   0.11   0.10
pair_id_n_w0p42_l0p15_nf4_d2        1.54   1.62   1.48
pair_cc_nlvt_w0p42_l0p15_nf4_d1     0.10   0.10   0.09
pair_cc_nlvt_w2p00_l0p50_nf4_d1     0.23   0.23   0.24
pair_cc_nlvt_w1p00_l0p30_nf8_d2     0.05   0.05   0.04
pair_cc_n_w4p00_l1p00_nf16_d2       0.02   0.02   0.02
pair_cc_nlvt_w0p50_l0p15_nf12_d1    0.03   0.03   0.03
pair_id_nlvt_w1p00_l0p15_nf4_d1_rp  0.76   0.79   0.74
pair_cc_nlvt_w2p00_l0p30_nf8_d1_rp  0.05   0.05   0.06
pair_id_p_w0p42_l0p15_nf4_d1_rn     1.47   1.49   1.45
pair_id_p_w2p00_l0p15_nf8_d2_rn     0.23   0.24   0.23
pair_cc_p_w4p00_l0p50_nf4_d1_rn     0.34   0.34   0.35
pair_cc_p_w1p00_l0p30_nf12_d2_rn    0.02   0.02   0.02
==================================  =====  =====  =====

``make crossings`` ran the same bench once beyond the corners, on all 16 pairs (signoff
1.6c, 2026-12-24). The worst values were 1.70 % at ss and -40 C, 1.44 % at ff, 125 C and
1.33 V, 1.62 % at ss with low R and C, and 1.48 % at ff with high R and C, each on a minimum
interdigitated nfet pair. The worst ringed pair was the minimum pfet pair
pair_id_p_w0p42_l0p15_nf4_d1_rn at every crossing, with 1.53 %, 1.44 %, 1.49 % and 1.45 %
in the same order.

Notes
-----

* The interdigitated pattern leaves a fixed mismatch at the row ends. In ``A B B A`` the two
  B units are neighbours and the A units are not, and extraction treats a neighbour on the
  same net differently from one on another net. We measured about 0.04 fF more on GA than
  on GB for W = 0.42 um whatever the finger count, so only the smallest interdigitated
  pairs come near the limit. A palindromic row always has one such neighbour pair at its
  centre. The common-centroid pairs have no such end effect and stay below 0.25 %.
* An earlier version had dummy contacts on both sides and no source columns in the
  channels. It read 2.0 % on the gates and 1.7 % on the drains of the smallest
  interdigitated pair. We found the causes by extracting variants of that cell.
