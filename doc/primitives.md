# cuarel primitives, release 1

Release 1 holds four layout primitives for OTA-C work on sky130A at 1.4 V: the differential
pair, the binary-weighted mirror array, the unit MiM capacitor array and the guard ring. Each
is drawn by a Magic Tcl generator that writes the layout and the SPICE view from one list of
fingers or units. Every swept instance is clean in DRC (the kit's KLayout deck and Magic's
full rules) and in LVS, except the bare rings, which signoff's LVS cannot judge (see sign-off
status below). The design notes are `doc/pair.rst`, `doc/mirror.rst`, `doc/mim.rst` and
`doc/ring.rst`.

The figures come from these runs, all made on 2026-12-24 with signoff 1.6c:

| Run | Command | Conditions |
|---|---|---|
| S | `signoff run signoff/prims.toml` | corners tt, ss (high R and C) and ff (low R and C) at 1.4 V and 27 C, on Magic's extraction of every swept instance |
| M | `make mim-value` on run S | the stand-in for the MiM value row |
| X | `make crossings` | ss at -40 C (high R and C), ff at 125 C and 1.33 V (low R and C), ss with low R and C, ff with high R and C, at 1.4 V and 27 C unless given; the MiM stand-in on these runs |
| C | `.ci/run` on a clean clone of commit 3d660cd | as run S and run M, with the 7.6 um array that C1 and C2 of cuarel_taco use (doc/taco.md) added to the sweep |
| P | `signoff sim signoff/prims.toml mim --samples 0 --out build/mim_before`, then `analysis/mim_value.py` on its runs as `make mim-value` calls it | the MiM arrays of this sweep at tt, ss and ff, drawn by `gen/mim.tcl` of commit cea6693, before the MiM buses were trimmed |

The pictures are drawn by `doc/render.py` (`make pictures`) from the GDS that `make views`
writes. A parameter's typical value is the generator's default. A dash means that the
generator sets no bound, and the swept range is then given.

## Differential pair

![pair_cc_nlvt_w2p00_l0p50_nf4_d1](img/pair_cc_nlvt_w2p00_l0p50_nf4_d1.png)

`pair_cc_nlvt_w2p00_l0p50_nf4_d1`, a common-centroid pair of nfet_01v8_lvt, 89.2 um2 (run S).

| Parameter | Min | Typical | Max | Note |
|---|---|---|---|---|
| `style` | | id | | id (interdigitated) or cc (common centroid) |
| `device` | | nfet_01v8_lvt | | nfet_01v8_lvt, nfet_01v8, pfet_01v8 |
| `w` (um, per finger) | 0.42 | 1 | - | swept to 4 |
| `l` (um) | 0.15 | 0.15 | - | swept to 1 |
| `nf` (fingers per device) | 4 | 4 | - | a multiple of 4, swept to 16 |
| `nd` (dummies per row end) | 1 | 1 | 4 | |
| `ring` | | none | | none or p for nfets, n for pfet_01v8 |

| Port | Layer | Function |
|---|---|---|
| DA, DB | met2 | drains of A and B |
| GA, GB | met1 | gates of A and B |
| S | met2 | common source and dummies |
| B | met1 | body: substrate taps, or the ring's strap |

`pair.cap_mismatch_pct` is |C(A) - C(B)| / C(A) of the drain nodes and of the gate nodes
(limit 2 %). The worst of the 16 swept pairs:

| Corner | Worst | Instance | Run |
|---|---|---|---|
| tt | 1.54 % | pair_id_n_w0p42_l0p15_nf4_d2 | S |
| ss | 1.62 % | pair_id_n_w0p42_l0p15_nf4_d2 | S |
| ff | 1.48 % | pair_id_n_w0p42_l0p15_nf4_d2 | S |
| ss, -40 C | 1.70 % | pair_id_n_w0p42_l0p15_nf4_d2 | X |
| ff, 125 C, 1.33 V | 1.44 % | pair_id_p_w0p42_l0p15_nf4_d1_rn | X |
| ss, low R and C | 1.62 % | pair_id_n_w0p42_l0p15_nf4_d2 | X |
| ff, high R and C | 1.48 % | pair_id_n_w0p42_l0p15_nf4_d2 | X |

In run S only the interdigitated pairs of 0.42 um fingers exceed 0.8 %, and every
common-centroid pair stays at or below 0.36 %.

## Binary-weighted mirror array

![mirror_nlvt_w1p00_l0p50_nf4_b4_d1](img/mirror_nlvt_w1p00_l0p50_nf4_b4_d1.png)

`mirror_nlvt_w1p00_l0p50_nf4_b4_d1`, a 4-bit array of nfet_01v8_lvt in its p ring,
256.3 um2 (run S).

| Parameter | Min | Typical | Max | Note |
|---|---|---|---|---|
| `device` | | nfet_01v8_lvt | | nfet_01v8_lvt, nfet_01v8, pfet_01v8 |
| `w` (um, per finger) | 0.42 | 1 | - | swept to 5 |
| `l` (um) | 0.15 | 0.5 | - | swept to 1 |
| `nf` (fingers per unit) | 4 | 4 | - | a multiple of 4 |
| `bits` | 1 | 4 | 16 | the row holds at most 80 active fingers; 0 allowed without a diode |
| `base` (units always on) | 0 | 0 | - | within the 80 fingers |
| `nd` (dummies per row end) | 1 | 1 | 4 | |
| `diode` | 0 | 1 | 1 | 0 draws the segments alone, with the common gate on port G |

| Port | Layer | Function |
|---|---|---|
| IN | met2 | diode drain and common gate |
| G | met1 | common gate of a row without a diode, under the row |
| D0 ... | met2 | drain of segment k, weight 2^k units |
| DBASE | met2 | drain of the base segment (when `base` > 0) |
| S | met2 | common source and dummies |
| B | met1 | body, the ring's strap |

A row without a diode (`diode 0`, name suffix `_nodiode`) is the tail of the OTA cells, which
a diode elsewhere biases. It is signed off inside those cells (doc/ota.md), not in the sweep.

`mirror.ratio_error_pct` is |I(segment) / (weight x I(unit)) - 1| at equal drain voltage
(limit 1 %). The worst segment of the 8 swept arrays:

| Corner | Worst | Instance | Run |
|---|---|---|---|
| tt | 0.86 % | mirror_nlvt_w5p00_l0p15_nf4_b1_d1 | S |
| ss | 0.85 % | mirror_nlvt_w5p00_l0p15_nf4_b1_d1 | S |
| ff | 0.87 % | mirror_nlvt_w5p00_l0p15_nf4_b1_d1 | S |
| ss, -40 C | 0.98 % | mirror_nlvt_w5p00_l0p15_nf4_b1_d1 | X |
| ff, 125 C, 1.33 V | 0.72 % | mirror_nlvt_w5p00_l0p15_nf4_b1_d1 | X |
| ss, low R and C | 0.85 % | mirror_nlvt_w5p00_l0p15_nf4_b1_d1 | X |
| ff, high R and C | 0.87 % | mirror_nlvt_w5p00_l0p15_nf4_b1_d1 | X |

The 5 um wide array is set by the drop along its source wiring. No other array exceeds
0.30 % at tt, ss or ff.

## Unit MiM capacitor array

![mim_m3_w8p00_l8p00_2x8_d1](img/mim_m3_w8p00_l8p00_2x8_d1.png)

`mim_m3_w8p00_l8p00_2x8_d1`, eight 8 um units a group with a dummy ring, 1122 fF a group at
tt, 4132 um2 (run S).

| Parameter | Min | Typical | Max | Note |
|---|---|---|---|---|
| `device` | | cap_mim_m3_1 | | the only one |
| `w`, `l` (um, unit) | 2 | 8 | 30 | the kit's own limits for the device |
| `nx` (units per row) | 1 | 2 | 16 | |
| `ny` (rows) | 8 | 8 | 16 | a multiple of 8, rows B A A B A B B A |
| `nd` (rings of dummy units) | 0 | 1 | 1 | |

| Port | Layer | Function |
|---|---|---|
| TA | met4 | top plates of group A |
| TB | met4 | top plates of group B |
| BOT | met3 | bottom plates of every unit and the dummies |

`mim.match_error_pct` is |C(A) / C(B) - 1| (limit 0.5 %). It reads 0 on every one of the 11
swept arrays of run S at tt, ss and ff and at the four crossings (run X), and on the 7.6 um
array added since (run C), because a half turn
of each array maps the wiring of A onto that of B.

`mim.value_error_pct` is |C(group) / (units x C(kit unit)) - 1| (limit 5 %). signoff's
extraction couples the metal4 over each top plate to the bottom plate through the top plate
itself, which adds 4.2 % at tt and 4.7 % at ff (`doc/mim.rst`). The row is therefore open
as a `tool:` row, and the stand-in (run M) takes that term out. The worst array:

| Corner | signoff | Stand-in | Instance | Run |
|---|---|---|---|---|
| tt | 13.24 % | 9.61 % | mim_m3_w2p00_l2p00_1x8_d0 | S, M |
| ss | 10.89 % | 7.90 % | mim_m3_w2p00_l2p00_1x8_d0 | S, M |
| ff | 16.29 % | 11.81 % | mim_m3_w2p00_l2p00_1x8_d0 | S, M |
| ss, -40 C | 10.89 % | 7.90 % | mim_m3_w2p00_l2p00_1x8_d0 | X |
| ff, 125 C, 1.33 V | 16.29 % | 11.81 % | mim_m3_w2p00_l2p00_1x8_d0 | X |
| ss, low R and C | 16.29 % | 11.81 % | mim_m3_w2p00_l2p00_1x8_d0 | X |
| ff, high R and C | 10.89 % | 7.90 % | mim_m3_w2p00_l2p00_1x8_d0 | X |

The kit's MiM model depends on the capacitance corner alone, so each crossing repeats the
corner with the same capacitance, and ff is the worst corner of every array. The stand-in
by unit and shape:

| Instance | Unit (um) | Columns | Ring | tt | ss | ff | Run |
|---|---|---|---|---|---|---|---|
| mim_m3_w2p00_l2p00_1x8_d0 | 2 | 1 | no | 9.61 % | 7.90 % | 11.81 %, miss | M |
| mim_m3_w2p00_l2p00_8x8_d1 | 2 | 8 | yes | 5.51 % | 4.53 % | 6.78 %, miss | M |
| mim_m3_w3p00_l6p00_3x8_d1 | 3 by 6 | 3 | yes | 2.74 % | 2.35 % | 3.22 % | M |
| mim_m3_w3p30_l3p30_2x8_d1 | 3.3 | 2 | yes | 4.08 % | 3.47 % | 4.85 % | M |
| mim_m3_w4p00_l4p00_1x8_d1 | 4 | 1 | yes | 4.40 % | 3.77 % | 5.18 %, miss | M |
| mim_m3_w4p00_l4p00_2x16_d1 | 4 | 2 | yes | 3.39 % | 2.91 % | 3.99 % | M |
| mim_m3_w5p00_l5p00_1x8_d1 | 5 | 1 | yes | 3.43 % | 2.97 % | 4.00 % | M |
| mim_m3_w5p00_l5p00_2x8_d1 | 5 | 2 | yes | 2.52 % | 2.18 % | 2.94 % | M |
| mim_m3_w7p60_l7p60_2x8_d1 | 7.6 | 2 | yes | 1.59 % | 1.40 % | 1.84 % | C |
| mim_m3_w8p00_l8p00_2x8_d1 | 8 | 2 | yes | 1.51 % | 1.32 % | 1.73 % | M |
| mim_m3_w8p00_l8p00_4x8_d0 | 8 | 4 | no | 1.20 % | 1.05 % | 1.38 % | M |
| mim_m3_w30p00_l30p00_1x8_d0 | 30 | 1 | no | 0.49 % | 0.44 % | 0.55 % | M |

In run M, units of 3.3 um and more meet 5 % at every corner on two or more columns, and so
does the 3 by 6 um unit on three columns. In a single column every unit stands at both ends
of its row, with a bridge of its own and the other group's bus beside it. The column of 5 um
units meets the limit, but the column of 4 um units does not. The two arrays of 2 um units
stay over 5 % on both swept shapes, because a bare 2 um unit with no wiring already reads
4.95 % at ff (`tests/test_mim_extraction.py`). These three arrays are listed misses. Arrays
for a given value should use units of 3.3 um or more on two or more columns, or of 5 um or
more in a single column.

Before the buses were trimmed and moved away from the plates (run P), the 3.3 um units read
6.23 % at ff, the columns of 4 and 5 um units 7.42 % and 5.78 %, and the 16-row array
5.001 %. `doc/mim.rst` describes the cause and the repair.

## Guard ring

![ring_p_w6p00_h2p50](img/ring_p_w6p00_h2p50.png)

`ring_p_w6p00_h2p50`, a ptap ring around a 6 by 2.5 um opening, 22.7 um2 (run S).

| Parameter | Min | Typical | Max | Note |
|---|---|---|---|---|
| `kind` | | p | | p (ptap) or n (ntap in an n-well) |
| `w`, `h` (um, opening) | 0.5 | 2 | - | swept to 12 and 14 |

| Port | Layer | Function |
|---|---|---|
| B | met1 | body: substrate (p ring) or n-well (n ring) |

The ring has no row of its own in the specification. The layout rule script
(`rules/check.py`) confirms on the GDS of every swept ring, and of every ringed pair and
mirror, that the tap is one closed polygon whose hole holds every device. The planted
fault `cut_ring` is caught by it.

## Sign-off status

`make prims` ends in SIGNOFF OPEN (run S). Everything that fails is on two `tool:` rows of
`signoff/pending`:

- `prims:lvs:ring_*`: signoff's LVS refuses a schematic that holds no device, and a bare
  ring holds none. `tests/test_ring_lvs.py` stands in.
- `prims:spec:mim_value`: the metal4-over-capm coupling described above.
  `analysis/mim_value.py` stands in.

The stand-in lists three misses, `mim_m3_w2p00_l2p00_1x8_d0`, `mim_m3_w2p00_l2p00_8x8_d1`
and `mim_m3_w4p00_l4p00_1x8_d1`, with their analysis and best figures. All three planted
faults (`cut_ring`, `mirror_single_via`, `mim_b_rows_filled`) are caught.
