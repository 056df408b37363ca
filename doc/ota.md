# OTA cells cuarel_ota1, cuarel_ota2 and cuarel_ota4, release 2

The three transconductors of `cuarel_taco` are five-transistor OTAs with an nfet_01v8_lvt
input pair, a pfet_01v8 1:1 mirror load and an nfet_01v8_lvt tail biased from NB. One
generator, `blocks/ota.tcl`, draws all three from the primitives of release 1 and writes a
flat SPICE view of each beside its layout. `cuarel_ota1` and `cuarel_ota2` are two cells
drawn from the same parameters, so that a change to OTA1 (the planted W-halved fault of the
oscillator) leaves OTA2 as it is. `cuarel_ota4` has a tail of one unit against OTA1's 64.
The sizes come from the sizing study (doc/sizing.md), except the tail unit and the mirror
load, which this note explains. The oscillator uses them as CMOS OTA-C High-Frequency
Sinusoidal Oscillators, Section IV, equation (4) describes, with gm3 removed: OTA1 from v2 to
v1, OTA2 from v1 to v2, OTA4 as a conductance on v1.

The figures come from these runs, made on 2026-12-24 with signoff 1.6c and ngspice 45:

| Run | Command | Conditions |
|---|---|---|
| T | `make taco` (`signoff run signoff/taco.toml`) | DRC, LVS and RC extraction of the three cells; benches `ota` and `headroom` on the extraction at tt, ss (high R and C) and ff (low R and C), 1.4 V, 27 C; the pair spacing fault |
| G | `make ota-report` | the same benches on the generated schematics, and the tables of schematic against extraction from run T |
| X | `make crossings-taco` | the two benches on the extraction at ss and -40 C (high R and C), ff at 125 C and 1.33 V (low R and C), ss with low R and C, ff with high R and C |
| X2 | `signoff sim analysis/crossings_taco.toml headroom --samples 0 --corner ss_cold --at amplitude=0.2` | the headroom sweep at ss and -40 C with a 200 mVpp swing |
| I | `signoff sim signoff/taco.toml ota --corner tt --samples 0`, with `load_l` and `load_w` of `blocks/ota.tcl` as given in the table of the load | the sizing of the load on the extraction at tt, with the schematic of the MiM array as C1 and C2 |
| T1 | run T with `load_l 0.175` | the first whole run, L = 0.175 um and 64 um a side |
| U | `signoff sim signoff/taco.toml ota headroom --samples 0 --at ictrl_max=240u` | runs T's benches on the same extraction with ICTRL_max at 240 uA |

## Circuit and layout

![cuarel_ota1](img/cuarel_ota1.png)

| Device | cuarel_ota1, cuarel_ota2 | cuarel_ota4 |
|---|---|---|
| pair, nfet_01v8_lvt, interdigitated, in a ptap ring | 8 fingers of 3.75 / 0.35 um a side | 4 fingers of 0.42 / 0.35 um a side |
| load, pfet_01v8 mirror, in an ntap ring | 16 fingers of 4 / 0.18 um a side | 4 fingers of 0.5 / 0.18 um a side |
| tail, nfet_01v8_lvt mirror rows without a diode, in ptap rings | 8 rows of 8 units, 107.52 um | 1 unit, 1.68 um |
| area (run T) | 1065.8 um2 | 133.9 um2 |
| wiring (run T) | 262.5 fF, 15527 resistors | 23.5 fF, 907 resistors |

A tail unit is four fingers of 0.42 / 0.5 um, the smallest unit that the mirror generator
draws with its centroid on the row's centre. OTA4 takes one unit and OTA1 64, so k = 1/64 as
in the study. The bias block will draw its NB diode from the same unit.

| Port | Layer | Function |
|---|---|---|
| INP | met3 | non-inverting input, the gate of pair device A |
| INN | met3 | inverting input, the gate of pair device B |
| OUT | met3 | output, the drain of pair device B and of the mirror's output side |
| NB | met3 | tail bias, the common gate of the tail rows |
| VDD | met3 | mirror sources and the n-well ring |
| VSS | met3 | tail sources and every ptap ring |

The tail rows are stacked with shared rings, the pair sits above them and the load above the
pair, each in its own ring. Every net leaves its primitive on a metal2 stub to a metal3
column at the left (VSS and VDD, NB and the diode node D, INP) or the right (the tail node,
OUT, INN) of the stack. The ports are labelled on those columns, and D and the tail node
carry plain labels for probing. `cuarel_ota1` is about 33 x 32 um (run T).

## Tail and bias against the kit's corners

The kit's models shift the threshold at ss and ff by an amount that grows as the instance's
own W falls, and Magic extracts each finger as an instance of its own. A tail of 0.42 um
fingers therefore moves more at a corner than one diode instance of W = 107.52 um and
nf = 256. With such a diode the tail passed 60 % of ICTRL at ss and 97 % at ff, against 77 %
at tt, and the range moved to 20.0 to 122.6 MHz at ss and 46.0 to 223.2 MHz at ff (run I at
ss and ff, load of 60 um a side at 0.175 um, with that diode). The benches of `signoff/taco.toml` bias NB from 256
instances of one finger each (`benches/taco_range.sp`), which track the tail at every
corner, and the bias block must build its diode from the tail unit for the same reason. The
sizing study's schematics use one instance for the tail and for the diode, so they share the
error and its corners hold.

A tail unit of two fingers of 0.84 um, with the stand-in and the bias diode built from the
same unit, tracks the corners more tightly: the three OTAs at ICTRL_max draw 376.8, 367.5 and
385.3 uA at tt, ss and ff, against 372.2, 347.8 and 384.1 uA with today's unit of four 0.42
um fingers (runs N and C5 of doc/taco.md, section "Tail unit of two fingers"). The 5.7 % more
current at ss takes ota_headroom_high from 9.5 to -1.1 mV, so the cells keep today's unit;
with ICTRL_max trimmed to 227 uA every OTA row holds on it, the headroom at 3.9 mV (run N2).

## Load against the extraction

The study's mirror (76 um a side at L = 0.2 um) gave, once laid out and extracted, a
quadrature error well over its aim. The extraction adds 39 fF of wiring on the mirror node D
(26 fF of it to VDD, mostly between the drain and source columns of the mirror itself, run I
at L = 0.2 um), and
the junctions that the generated schematics leave out. That lowers the pole w of the mirror
by about 30 % and raises phi by 1.7 to 2.1 degrees. Equation (4) places phi near W0/w2 - 1/A2
and b/W0 near 2 phi - k, so a shorter load (lower A) and a narrower one (higher w) both bring
them down. Run I, extracted OTAs at tt:

| load L (um) | load W a side (um) | phi at ICTRL_min (deg) | phi at ICTRL_max (deg) | least b/W0 | least gain gm/G |
|---|---|---|---|---|---|
| 0.2 | 76 | 4.00 | 4.71 | 0.119 | 20.9 |
| 0.15 | 76 | 0.59 | -0.68 | -0.048 | 9.4 |
| 0.18 | 76 | 3.47 | 3.81 | 0.100 | 18.3 |
| 0.18 | 60 | 2.43 | 3.12 | 0.066 | 18.0 |
| 0.175 | 60 | 2.08 | 2.60 | 0.051 | 16.5 |
| 0.175 | 64 | 2.36 | 2.79 | 0.060 | 16.6 |

At L = 0.15 um the mirror's output conductance halves the gain and the damping turns
negative. The whole run then put the MiM array's own extraction in the network, which adds
187 fF of wiring to the array and lowers W0 by about 5 %. At L = 0.175 um and 64 um a side
phi fell to 1.73 to 2.23 degrees at tt and b/W0 to 0.044 at ff (run T1), below the aim, so
the load went back to L = 0.18 um. Run T holds phi under 3 degrees at tt at every point and
b/W0 between 0.053 and 0.100 over the corners. The shorter and narrower load also runs at a
lower VSG than the study's, so the headroom grows.

The generated schematic views carry no junction areas and no wiring. On them the same cells
read phi 0.8 to 2.0 degrees lower and b/W0 of 0.010 to 0.047 (run G), so only the
extraction is signed off.

## Sign-off

Run T signs the three cells off clean in DRC (the kit's KLayout deck and Magic's full rules),
in LVS (324 devices and 6 ports for OTA1 and OTA2, 26 devices for OTA4) and in RC extraction.
Its last line is SIGNOFF OPEN: the rows of the whole oscillator in `taco.limits.toml` fail
until `cuarel_taco` and its benches exist, and each is listed in `signoff/pending`. The OTA
rows of `signoff/taco.toml` hold the sizing study's aims as the cells' own specification,
judged on the extraction with the MiM array of the study as C1 and C2 and 20 fF on each node:

| Row | Figure | Limit | Worst (run T) | Corner |
|---|---|---|---|---|
| ota_range_low | f0 by equation (4) at ICTRL_min | <= 40 MHz | 34.3 MHz | ff |
| ota_range_high | f0 by equation (4) at ICTRL_max | >= 120 MHz | 136.4 MHz | ss |
| ota_damping | least b/W0 over five points | 0.05 to 0.1 | 0.053 | ss |
| ota_phase | greatest phi over five points | <= 3 deg, tt | 2.74 deg | tt |
| ota_gm_top | gm of OTA1 and OTA2 at ICTRL_max | >= 1140 uS | 1219 uS | ss |
| ota_gm_bottom | gm of OTA1 and OTA2 at ICTRL_min | <= 259 uS | 243.9 uS | ff |
| ota_offset | greatest systematic input offset | <= 29 mV | 15.8 mV | ss |
| ota_supply_top | three OTAs at ICTRL_max | <= 400 uA | 307.8 uA | ff |
| ota_headroom_low | least vds - vdsat, 400 mVpp, ICTRL_min | >= 0 mV | 140.0 mV | ss |
| ota_headroom_high | least vds - vdsat, 400 mVpp, ICTRL_max | >= 0 mV | 30.4 mV | ss |

The gm limits follow from the range: 120 MHz on the 1328 fF of C1 at ss, after the 0.88
compression of the describing function at 200 mVpp (doc/sizing.md), needs 1140 uS, and 40 MHz
on the 1033 fF at ff allows 259 uS. The offset limit is the 29 mV by which the study found the
node voltages free to move at ss, and the supply limit leaves 1.1 mA of the 1.5 mA row to the
bias, the VCM replica and the limiter.

## Benches

`benches/ota.sp` is the study's OTA bench, shared with `make study`. It biases NB from a
diode as large as OTA1's tail, so the tail follows ICTRL (148 uA for 190 uA at tt, run T,
where the tail's drain sits lower than the diode's), and measures at five points
log-spaced from ICTRL_min = 24 uA to ICTRL_max = 190 uA: each OTA alone, driven at the input
that swings in the oscillator with its output held at VCM = 0.81 V (gm at 1 kHz, output
conductance G, the pole w from the phase of gm, input and output capacitance, systematic
offset, supply current), and the admittance matrix of the assembled network, from which
`analysis/ota.py` solves equation (4). `benches/headroom_cells.sp` repeats the study's
headroom sweep on the cells. It swings each OTA's moving input and then its output over
VCM +- 200 mV at five points about the network's own node voltages, and lists every finger
with ngspice's `show`, because extraction renumbers the devices. `analysis/headroom.py`
takes the least vds - vdsat of the working fingers of each OTA and leaves out the dummies,
whose drain and source are one net. On the study's schematics it reads the margins of the
study's own sweep to the printed digit (128.53 and 29.17 mV at tt), and
`tests/test_headroom_post.py` holds the two within 2 mV.

`tests/test_ota_gm.py` checks the bench's gm at ICTRL_max against gm/Id of one pair finger
from the operating point times half the tail current: 17.57 / V x 149.6 uA / 2 = 1314 uS by
hand against 1311 uS read by the bench for OTA2 at tt on the generated schematics. The test
holds them within 8 %.

## Schematic against extraction

Both views run the same benches at the same corners, the generated schematics in run G and
the extraction in run T. Each cell shows schematic / extraction.

| Corner | End | OTA | gm (uS) | G (uS) | w/2pi (MHz) | Cin (fF) | Cout (fF) | Vos (mV) | Idd (uA) |
|---|---|---|---|---|---|---|---|---|---|
| tt | ICTRL_min | OTA1 | 236.2 / 235.5 | 12.4 / 12.4 | 390 / 309 | 39.8 / 45.9 | 28.0 / 68.9 | -7.0 / -7.0 | 20.6 / 20.6 |
| tt | ICTRL_min | OTA2 | 235 / 234.3 | 12.4 / 12.4 | 346 / 249 | 46.7 / 54.7 | 28.0 / 68.9 | 7.0 / 7.1 | 20.6 / 20.6 |
| tt | ICTRL_min | OTA4 | 4.24 / 4.237 | 0.224 / 0.224 | 184 / 126 | 1.9 / 4.4 | 1.1 / 6.5 | -0.7 / -0.7 | 0.353 / 0.353 |
| tt | ICTRL_max | OTA1 | 1326 / 1305 | 72.3 / 71.2 | 2333 / 1483 | 42.9 / 48.9 | 27.8 / 72.1 | -15.0 / -15.1 | 150 / 148 |
| tt | ICTRL_max | OTA2 | 1311 / 1290 | 72.3 / 71.2 | 1938 / 1184 | 49.7 / 57.5 | 27.8 / 72.1 | 15.2 / 15.3 | 150 / 148 |
| tt | ICTRL_max | OTA4 | 25.81 / 25.72 | 1.38 / 1.37 | 1079 / 523 | 2.1 / 4.5 | 1.1 / 6.9 | -8.1 / -8.0 | 2.52 / 2.51 |
| ss | ICTRL_min | OTA1 | 222.1 / 221.5 | 10.5 / 10.4 | 373 / 298 | 39.4 / 45.4 | 28.9 / 70.5 | -8.3 / -8.3 | 19.2 / 19.1 |
| ss | ICTRL_min | OTA2 | 220.6 / 219.9 | 10.5 / 10.4 | 326 / 234 | 46.4 / 54.4 | 28.9 / 70.5 | 8.3 / 8.4 | 19.2 / 19.1 |
| ss | ICTRL_min | OTA4 | 3.909 / 3.906 | 0.205 / 0.205 | 181 / 131 | 1.9 / 4.4 | 1.1 / 6.5 | -3.5 / -3.5 | 0.322 / 0.322 |
| ss | ICTRL_max | OTA1 | 1257 / 1238 | 60.8 / 59.9 | 2242 / 1438 | 42.7 / 48.6 | 28.9 / 73.8 | -15.4 / -15.5 | 140 / 139 |
| ss | ICTRL_max | OTA2 | 1238 / 1219 | 60.8 / 59.9 | 1795 / 1110 | 49.5 / 57.4 | 28.9 / 73.8 | 15.7 / 15.8 | 140 / 139 |
| ss | ICTRL_max | OTA4 | 23.7 / 23.62 | 1.25 / 1.25 | 1032 / 510 | 2.1 / 4.5 | 1.1 / 6.9 | -11.0 / -10.9 | 2.31 / 2.31 |
| ff | ICTRL_min | OTA1 | 244.6 / 243.9 | 14.3 / 14.3 | 393 / 310 | 40.4 / 46.4 | 27.0 / 67.0 | -5.1 / -5.1 | 21.6 / 21.5 |
| ff | ICTRL_min | OTA2 | 243.7 / 242.9 | 14.3 / 14.3 | 355 / 258 | 47.1 / 55.1 | 27.0 / 67.0 | 5.1 / 5.1 | 21.6 / 21.5 |
| ff | ICTRL_min | OTA4 | 4.486 / 4.483 | 0.269 / 0.268 | 184 / 122 | 1.9 / 4.4 | 1.0 / 6.5 | 2.6 / 2.7 | 0.378 / 0.377 |
| ff | ICTRL_max | OTA1 | 1363 / 1341 | 83.2 / 81.9 | 2353 / 1492 | 43.3 / 49.2 | 26.7 / 70.2 | -13.8 / -13.9 | 154 / 153 |
| ff | ICTRL_max | OTA2 | 1351 / 1328 | 83.2 / 81.9 | 2017 / 1226 | 50.0 / 57.7 | 26.7 / 70.2 | 13.9 / 14.0 | 154 / 153 |
| ff | ICTRL_max | OTA4 | 27.2 / 27.09 | 1.64 / 1.63 | 1099 / 528 | 2.1 / 4.5 | 1.0 / 6.9 | -5.3 / -5.2 | 2.64 / 2.63 |

The extraction leaves gm, G, offset and current within 2 %. It adds 6 to 8 fF at each input
and 41 to 46 fF at each output of OTA1 and OTA2, in junctions and wiring that add to the
1.15 pF of each node. It lowers the mirror pole w by 21 to 28 % at ICTRL_min and by 36 to
39 % at ICTRL_max, with the junctions that the schematics leave out and 36 fF of wiring on D
(run T, OTA1).

## Equation (4) on the extraction

Each cell shows schematic / extraction, with w1/W0 the ratio that places the predistortion.

| Corner | Point | f0 (MHz) | b/W0 | phi (deg) | w1/W0 |
|---|---|---|---|---|---|
| tt | lo | 32.4 / 29.4 | 0.031 / 0.066 | 1.35 / 2.18 | 12.25 / 9.91 |
| tt | p2 | 50.9 / 46.2 | 0.027 / 0.065 | 1.21 / 2.12 | 12.47 / 9.78 |
| tt | p3 | 79.3 / 71.7 | 0.023 / 0.067 | 1.09 / 2.17 | 12.67 / 9.56 |
| tt | p4 | 121.3 / 109.1 | 0.018 / 0.074 | 0.99 / 2.36 | 12.84 / 9.18 |
| tt | hi | 180.3 / 161.1 | 0.014 / 0.084 | 0.92 / 2.74 | 13.03 / 8.67 |
| ss | lo | 26.9 / 24.7 | 0.021 / 0.053 | 1.08 / 1.86 | 14.16 / 11.33 |
| ss | p2 | 42.4 / 38.8 | 0.019 / 0.054 | 1.00 / 1.85 | 14.30 / 11.11 |
| ss | p3 | 66.2 / 60.4 | 0.017 / 0.057 | 0.93 / 1.93 | 14.45 / 10.81 |
| ss | p4 | 101.4 / 92.2 | 0.014 / 0.064 | 0.89 / 2.13 | 14.61 / 10.38 |
| ss | hi | 150.9 / 136.4 | 0.010 / 0.073 | 0.86 / 2.48 | 14.86 / 9.87 |
| ff | lo | 38.2 / 34.3 | 0.047 / 0.084 | 1.80 / 2.68 | 10.43 / 8.57 |
| ff | p2 | 59.9 / 53.6 | 0.040 / 0.082 | 1.58 / 2.56 | 10.69 / 8.52 |
| ff | p3 | 93.0 / 83.0 | 0.034 / 0.083 | 1.40 / 2.56 | 10.93 / 8.37 |
| ff | p4 | 141.9 / 126.1 | 0.028 / 0.089 | 1.24 / 2.74 | 11.13 / 8.06 |
| ff | hi | 211.0 / 186.1 | 0.022 / 0.100 | 1.12 / 3.12 | 11.30 / 7.61 |

On the extraction the predicted range is 24.7 to 136.4 MHz at ss, 29.4 to 161.1 MHz at tt
and 34.3 to 186.1 MHz at ff. The top lies 14 % above 120 MHz at ss and the bottom 14 % below
40 MHz at ff. b/W0 lies between 0.053 and 0.100 and phi between 1.85 and 3.12 degrees over
all points and corners. Unlike the study's schematics, phi is now largest at the top of the
range (2.74 against 2.18 degrees at tt), since w1/W0 falls from 9.9 at ICTRL_min to 8.7 at
ICTRL_max on the extraction where it rises from 12.3 to 13.0 on the schematic. Both ends of
the range therefore matter for the quadrature rows (case Q2).

## Headroom

The study's sweep on every finger of the three cells, 400 mVpp. Each cell shows schematic /
extraction, in mV.

| Corner | End | OTA1 (mV) | OTA2 (mV) | OTA4 (mV) | Least (mV) |
|---|---|---|---|---|---|
| tt | ICTRL_min | 188.6 / 188.2 | 158.9 / 157.8 | 245.3 / 245.2 | 158.9 / 157.8 |
| tt | ICTRL_max | 54.6 / 52.1 | 58.1 / 49.9 | 124.0 / 123.6 | 54.6 / 49.9 |
| ss | ICTRL_min | 166.7 / 166.3 | 141.1 / 140.0 | 212.9 / 212.8 | 141.1 / 140.0 |
| ss | ICTRL_max | 32.7 / 30.4 | 37.7 / 32.3 | 88.8 / 88.5 | 32.7 / 30.4 |
| ff | ICTRL_min | 212.3 / 211.9 | 180.6 / 179.4 | 281.3 / 281.2 | 180.6 / 179.4 |
| ff | ICTRL_max | 80.4 / 77.8 | 81.0 / 72.7 | 163.3 / 162.9 | 80.4 / 72.7 |

Every finger stays saturated over the whole swing at both ends and every corner. The least
margin is 30.4 mV, in OTA1 at ICTRL_max at ss, against 16 mV in the study, with the load at a
lower VSG and a wider tail. The extraction costs at most 8.3 mV (OTA2 at the top of the
range).

## Planted fault

`tests/faults/pair_spacing.patch` draws every pair with its source and drain contacts 20 nm
closer to the gates than licon.11 allows, which cuts the finger pitch of the pair in
`cuarel_ota1` below the rule. The patch changes `gen/pair.tcl` in a copy of the project, so
the pairs of the other cells and the loads and tails, which share the pair's finger
geometry, carry the cut too. The `[[fault]]` entry of `signoff/taco.toml` rebuilds the
views and must fail `drc:cuarel_ota1`. In run T DRC caught it with 2532 licon.11 errors in
`cuarel_ota1`.

## Crossings

The two benches ran once on the extraction beyond the corners (run X, headroom at 400 mVpp):

| Crossing | f0 range (MHz) | least b/W0 | phi at ICTRL_min / ICTRL_max (deg) | least vds - vdsat (mV), ICTRL_min / ICTRL_max |
|---|---|---|---|---|
| ss, -40 C | 24.8 to 141.1 | 0.022 | 0.86 / 1.89 | 44.8 / -35.0 |
| ff, 125 C, 1.33 V | 30.4 to 166.5 | 0.105 | 3.38 / 3.55 | 186.1 / 83.7 |
| ss, low R and C | 30.9 to 170.7 | 0.096 | 3.05 / 3.86 | 140.0 / 30.4 |
| ff, high R and C | 27.3 to 148.6 | 0.036 | 1.44 / 1.74 | 179.4 / 72.7 |

The range covers 40 to 120 MHz and phi stays under 4 degrees at every crossing. b/W0 stays
positive, so the oscillator still starts, but it leaves the aim of 0.05 to 0.1 at three
crossings: 0.022 at cold ss, 0.036 at ff with high C, and 0.105 at hot ff with a low supply.
That is listed as `miss:damping:crossings`. On the full extraction of cuarel_taco the start-up
and tuning benches hold their rows at both ff crossings and at ss with low R and C, and at cold
ss the oscillation sustains below 150 mVpp at the bottom of the range and does not settle
within the tuning bench's 36 cycles (runs XS, XS2 and XT of doc/taco.md), so the row stays.

Cold ss breaks the headroom at the top of the range, as the study found: OTA2 sits 35.0 mV in
triode at 400 mVpp (51 mV on the study's schematics). With a 200 mVpp swing every finger
keeps 27.9 mV (run X2). The case stays listed as `miss:headroom:ss_cold_top`.

A first pass of run X read -5.0 mV at hot ff in OTA4's mirror diode at ICTRL_min. With the
input at its peak, OTA4's pair steers its whole 0.37 uA to the output side, and the diode's
vds falls below the vdsat that the model gives in weak inversion. A finger whose gate sits
on its drain cannot leave saturation, so `analysis/headroom.py` leaves such fingers out, and
the margins of the table come from the same runs read that way. The least margins at tt, ss
and ff did not move.

## Open

- The rows of the whole oscillator wait for `cuarel_taco`, its bias, its limiter and its
  benches. The bias must draw its NB diode from the tail unit (above).
- `miss:damping:crossings` and `miss:headroom:ss_cold_top` (Crossings).
- The RC extraction of OTA1 and OTA2 holds 15527 resistors each, and the spec check of run T
  took 317 s for the OTA and headroom benches at three corners in parallel.

## ICTRL_max of 240 uA

The limiter probe (doc/limiter.md) showed that the oscillator loses about 12 % of its small-signal
frequency at the 200 mVpp that the limiter holds, which leaves 119.9 MHz at ss on ICTRL_max =
190 uA. We therefore raised ICTRL_max to 240 uA in `benches/taco_range.sp`. The tables above
keep their figures at 190 uA (run T). Every OTA row still holds at 240 uA (run U), and the
sign-off runs of `make taco` now judge the rows there:

| Row | Worst figure at 240 uA (run U) | Limit |
|---|---|---|
| ota_range_low | 34.26 MHz (ff) | at most 40 |
| ota_range_high | 160.30 MHz (ss) | at least 120 |
| ota_damping | 0.0529 (ss) | 0.05 to 0.1 |
| ota_phase | 2.974 deg (tt) | at most 3 |
| ota_gm_top | 1431 uS (ss) | at least 1140 |
| ota_gm_bottom | 243.9 uS (ff) | at most 259 |
| ota_offset | 16.9 mV (ss) | at most 29 |
| ota_supply_top | 384.1 uA (ff) | at most 400 |
| ota_headroom_low | 140.0 mV (ss) | at least 0 |
| ota_headroom_high | 9.5 mV (ss) | at least 0 |

The headroom at the top falls from 30.4 to 9.5 mV at ss with the 400 mVpp swing of the row,
and phi at tt comes within 0.03 degree of the study's aim. Both rows judge a swing twice the
amplitude that the limiter holds.
