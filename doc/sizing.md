# Sizing of the oscillator's OTAs, release 2

We sized the three transconductors of `cuarel_taco` on hand-written schematics before any OTA
layout. The sizing rests on CMOS OTA-C High-Frequency Sinusoidal Oscillators, Section IV,
equation (4), extended with the damping term of cuarel: architecture, section 4.1, and on a
headroom study at 1.4 V. The schematics are `analysis/cells/sizing_ota1.spice`,
`sizing_ota2.spice` and `sizing_ota4.spice`. They define their subcircuits under the names of
the laid-out cells (`cuarel_ota1`, `cuarel_ota2`, `cuarel_ota4`), so the study's benches also
run on those cells. The cells take their sizes from here, except the tail unit and the mirror,
which the extracted layout moved (doc/ota.md).

The figures come from these runs, all made on 2026-12-24 with signoff 1.6c and ngspice 45 on the
schematics:

| Run | Command | Conditions |
|---|---|---|
| S | `make study` | tt, ss (high R and C) and ff (low R and C) at 1.4 V and 27 C; decks `benches/ota.sp`, `ota_headroom.sp`, `osc_tran.sp` and `ota_large.sp`, then `python3 -m analysis.sizing build/study` |
| H | `make study`, second step | as run S, with OTA1's pair width halved (`-D ota1=sizing_ota1_halfw`), deck `benches/ota.sp` |
| X | `make crossings-study` | ss at -40 C (high R and C), ff at 125 C and 1.33 V (low R and C), ss with low R and C, ff with high R and C; ss at -40 C again at 200 mVpp |
| E | `python3 -m analysis.eq4 --paper-example` | the paper's worked example |

## Equation (4) with the damping term

`analysis/eq4.py` solves the characteristic equation D s^2 - Nb s + N0 = 0 of the quadrature
oscillator with gm3 removed, with gm_j(s) = gm_j (1 - s/w_j):

    D  = C2 (C1 - gm4/w4) + gm1 gm2 / (w1 w2)
    N0 = gm1 gm2 + G2 (gm4 + G1 + G4)          W0^2 = N0 / D
    Nb = gm1 gm2 (1/w1 + 1/w2) - (C1 - gm4/w4) G2 - (G1 + G4 + gm4) C2          b = Nb / D

It prints f0 = W0/2pi, b/W0, and phi, the lag of v2 behind v1 beyond 90 degrees at s = jW0,
which is the steady state once a limiter holds the amplitude. It also prints the lag and the
growth per cycle at the complex roots, which a run from a small kick shows. With gm1 = gm2,
C1 = C2 and w1 = w2, b/W0 is about 2 W0/w - 2/A - (G4 + gm4)/gm, and phi about W0/w - 1/A, so
b/W0 is close to 2 phi - k with k = gm4/gm1. Start-up needs phi above k/2 at every corner and
setting, and the aims of b/W0 >= 0.05 at the worst point and phi <= 3 degrees at tt leave a
window of phi between 0.025 + k/2 rad and 3 degrees.

The paper's example (gm1 = gm2 = 0.64 mS, gm4 = 0.93 mS, 101, 101 and 48.5 kohm, 5 pF, poles at
75 MHz) gives f0 = 25.01 MHz, 3.8 % below the paper's 26 MHz (run E). With those figures the
damping is strongly negative (b/W0 = -1.16), since gm4 exceeds gm1; the paper quotes the
example for the frequency only.

## Circuit

Each OTA is a five-transistor OTA with an nfet_01v8_lvt pair, a pfet_01v8 1:1 mirror and an
nfet_01v8_lvt tail biased from NB. In the oscillator OTA1 (INP at VCM, INN from v2, OUT v1)
and OTA4 (INP at VCM, INN and OUT both v1) drive node 1, and OTA2 (INP from v1, INN at VCM,
OUT v2) drives node 2. The capacitors C1 and C2 are the two groups of the library array
`mim_m3_w8p00_l8p00_2x8_d1`, 1072 fF each at tt, and each node carries the 20 fF bench load of
the datasheet.

| Device | OTA1, OTA2 | OTA4 |
|---|---|---|
| pair, nfet_01v8_lvt | 8 fingers of 3.75 / 0.35 um per side | 4 fingers of 0.42 / 0.35 um per side |
| mirror, pfet_01v8 | 16 fingers of 4.75 / 0.2 um per side | 4 fingers of 0.5 / 0.2 um per side |
| tail, nfet_01v8_lvt | 64 units of 1.5 / 0.5 um | 1 unit of 1.5 / 0.5 um |

The study biases NB from an nfet_01v8_lvt diode of 64 tail units, so ICTRL equals the diode's
current. The range is ICTRL = 24 to 190 uA at every corner, and VCM is 0.81 V at every corner.
The tail passes 0.79 of ICTRL at the top, because the diode sits at its own VGS while the tail's
drain sits near 0.2 V (run S: 151 uA at tt). The bias block of release 2 may mirror ICTRL in
another ratio, and the range then scales with it.

The junction areas of the schematics assume a shared 0.29 um diffusion strip on each side of
every finger. Wiring is not included, so the layout will add capacitance on both nodes and on
the mirror nodes.

Each device of the schematics is one instance with nf fingers. The kit shifts the threshold at
ss and ff by an amount that grows as the instance's own W falls, and an extracted layout has
one instance per finger. The study's corners therefore understate the spread of the narrow
fingers of a layout. The tail and the bias diode share the error here, since both are
instances of 96 um, and the laid-out cells are judged on their own fingers in doc/ota.md.

## Choices the headroom forces

The three margins of cuarel: architecture, section 4.2 add up to a budget that VCM cannot
change. The pair margin of OTA2 (gate at v1 + amplitude/2) and the tail margin (the INN input
at VCM holds the source at VCM - VGS_n at the full tail current) together need

    VDD - VSG_p(full tail current) >= amplitude/2 + Vdsat_tail + Vov_pair

and VCM only shares that sum between them. At 400 mVpp the mirror therefore has to run at a
low VSG, which sets these choices:

- Mirror: pfet_01v8 at L = 0.2 um, 76 um per side, so the full tail current runs at about
  2 uA/um and VSG_p is 0.96 V at ss (run S). A longer or a narrower mirror raises VSG_p and
  breaks the budget. The short length costs gain: A is 19 to 23.
- Inversion level: the pair runs in moderate inversion at the top (gm/Id about 18 at ICTRL_max)
  and in weak inversion at the bottom, and the tail is wide (96 um) for a small Vdsat.
- VCM: one value, 0.81 V, closes all three corners at 27 C. At the top of the range VCM may
  rise by the pair margin and fall by the tail margin, 29 and 30 mV at ss, 44 and 54 mV at tt,
  61 and 78 mV at ff (run S), so the VCM source must hold 0.81 V to about 30 mV over the corners.
  It must also track temperature: see the crossings below.
- nfet_03v3_nvt: no level shift is needed. The pair's VGS drops out of the sum above, so
  shifting the inputs moves the pair and tail margins against each other and gains nothing.

The headroom bench (`benches/ota_headroom.sp`) centres each swinging input on its node's own
operating voltage in the free network (v1 = 0.824 V, v2 = 0.794 V at ss, run S), sweeps it over
+-200 mV with the output held there, then sweeps the output with the inputs held, and prints
vds - vdsat of every device of all three OTAs. Figures at 400 mVpp (run S), in mV:

| Corner | End | Least vds - vdsat | Pair margin | Tail margin | Output margin | VSG_p full | VGS_n full |
|---|---|---|---|---|---|---|---|
| tt | ICTRL_min | 129 | 199 | 189 | 515 | 792 | 567 |
| tt | ICTRL_max | 29 | 44 | 54 | 393 | 925 | 660 |
| ss | ICTRL_min | 116 | 186 | 166 | 513 | 826 | 589 |
| ss | ICTRL_max | 16 | 29 | 30 | 390 | 961 | 683 |
| ff | ICTRL_min | 143 | 215 | 211 | 516 | 756 | 545 |
| ff | ICTRL_max | 45 | 61 | 78 | 394 | 888 | 638 |

Every margin closes at both range ends and at every corner. The least margin is OTA2's pair
device at the peak of v1, 16 mV at ss at the top of the range.

### Case H1

The old form of the pair inequality took VCM = VGS_n + Vdsat_tail, while the old tail margin,
written for the trough of the swinging input, raised VCM by half the amplitude. The bench
prints both for every corner. At ss and ICTRL_max the old form approves the pair with 274 mV
to spare, yet the sweep at the VCM that the old tail margin forces (0.980 V) puts OTA2's pair
device 124 mV into triode (run S). At tt and ff the same comparison gives +312 against -96 mV
and +352 against -63 mV.

## Small-signal figures and equation (4)

`benches/ota.sp` measures each OTA alone, driven at the input that swings in the oscillator
with its output held at VCM, at five points log-spaced in ICTRL from ICTRL_min to ICTRL_max
(p2 to p4 between the ends): gm at 1 kHz, the output conductance, the effective pole w from the
phase of gm at a probe frequency log-spaced from 40 MHz at ICTRL_min to 120 MHz at ICTRL_max,
the input and output capacitance, the systematic input offset and the supply current. It also
holds both nodes of the assembled network at their operating voltages and measures its
admittance matrix, which folds the gate-drain coupling between the nodes and the capacitors
into the terms of equation (4). `analysis/sizing.py` maps those terms and solves
equation (4). OTA figures at the top of the range (run S):

| Corner | OTA | gm (uS) | G (uS) | A | w/2pi (MHz) | Cin (fF) | Cout (fF) | Vos (mV) | Idd (uA) |
|---|---|---|---|---|---|---|---|---|---|
| tt | OTA1 | 1345 | 63.6 | 21.1 | 1884 | 42.8 | 41.9 | -14.7 | 150.9 |
| tt | OTA2 | 1330 | 63.6 | 20.9 | 1574 | 49.9 | 41.9 | 14.8 | 150.9 |
| tt | OTA4 | 26.0 | 1.22 | 21.3 | 966 | 2.1 | 1.4 | -9.1 | 2.5 |
| ss | OTA2 | 1297 | 57.2 | 22.7 | 1500 | 49.7 | 43.9 | 15.3 | 147.7 |
| ff | OTA2 | 1362 | 70.7 | 19.2 | 1638 | 50.2 | 39.6 | 14.0 | 154.2 |

At ICTRL_min OTA2 reads 236 uS, A = 21.6 and w/2pi = 279 MHz at tt. The offsets are
systematic, from the unequal drain voltages of the mirror, and they move v1 and v2 by about
+-15 mV from VCM. OTA1 driven at INN shows less excess phase than OTA2 driven at INP, because
the drive at INN reaches the output without passing the mirror.

Equation (4) on the network's terms (run S):

| Corner | Point | gm1 (uS) | k | w1/2pi (MHz) | w2/2pi (MHz) | A2 | C1 (fF) | f0 (MHz) | b/W0 | phi (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | ICTRL_min | 236 | 0.018 | 323 | 325 | 20.5 | 1173 | 32.1 | 0.083 | 2.84 |
| tt | p2 | 373 | 0.018 | 514 | 519 | 20.4 | 1174 | 50.8 | 0.080 | 2.76 |
| tt | p3 | 582 | 0.018 | 813 | 822 | 20.2 | 1174 | 79.3 | 0.077 | 2.66 |
| tt | p4 | 892 | 0.019 | 1263 | 1271 | 20.0 | 1175 | 121.4 | 0.073 | 2.57 |
| tt | ICTRL_max | 1327 | 0.020 | 1917 | 1891 | 19.4 | 1176 | 180.5 | 0.067 | 2.49 |
| ss | ICTRL_min | 231 | 0.016 | 321 | 320 | 22.0 | 1325 | 27.8 | 0.066 | 2.35 |
| ss | p2 | 365 | 0.017 | 508 | 510 | 22.0 | 1325 | 44.1 | 0.065 | 2.32 |
| ss | p3 | 571 | 0.017 | 800 | 804 | 21.9 | 1326 | 68.9 | 0.064 | 2.27 |
| ss | p4 | 875 | 0.017 | 1241 | 1234 | 21.7 | 1327 | 105.5 | 0.061 | 2.23 |
| ss | ICTRL_max | 1297 | 0.018 | 1886 | 1815 | 21.1 | 1328 | 156.3 | 0.056 | 2.19 |
| ff | ICTRL_min | 242 | 0.019 | 325 | 328 | 19.1 | 1033 | 37.4 | 0.105 | 3.48 |
| ff | p2 | 381 | 0.019 | 519 | 526 | 19.0 | 1033 | 58.9 | 0.100 | 3.34 |
| ff | p3 | 594 | 0.019 | 823 | 837 | 18.7 | 1034 | 92.0 | 0.095 | 3.19 |
| ff | p4 | 911 | 0.020 | 1282 | 1301 | 18.4 | 1034 | 140.8 | 0.089 | 3.04 |
| ff | ICTRL_max | 1358 | 0.021 | 1948 | 1953 | 17.9 | 1035 | 209.8 | 0.083 | 2.91 |

- The predicted range covers 40 to 120 MHz at every corner: the lowest setting reaches 37.4 MHz
  at ff and the top reaches 156.3 MHz at ss.
- b/W0 is 0.056 at the worst point (ss, top) and at most 0.105 (ff, bottom).
- phi is 2.49 to 2.84 degrees at tt at every point, and 2.19 to 3.48 degrees over the corners.
  As case Q2 expects, phi is largest at the bottom of the range, where the gain is higher and
  1/A smaller, and it falls steadily towards the top. Near 80 MHz (p3 at tt, 79.3 MHz) it is
  2.66 degrees with b/W0 = 0.077.
- The predistortion is placed by the mirror size alone: the mirror node's capacitance sets w,
  and the pair and the mirror keep a similar inversion level over the range, so W0/w holds
  between 0.083 and 0.115 at every point (both OTAs).
- OTA4 is its own cell with one tail unit against OTA1's 64, k = 0.016 to 0.021. Each unit of
  OTA4's tail lowers b/W0 by about 0.02, which is the trim left for the extracted design.

The spread of phi over the corners comes mostly from the MiM capacitance, which moves by +-12 %
between ss and ff while the transistors' capacitance on the mirror node moves less. A MiM
capacitor on the mirror node would make W0/w track the corners, at the cost of a smaller mirror
and less headroom; the present sizes meet the aims without it.

The supply current at the top of the range is 304 uA for the three OTAs at tt and 311 uA at ff
(run S). The ICTRL current itself (190 uA), the VCM source and the limiter come on top when the
bias block exists; the budget of 1.5 mA leaves room for them.

## Second simulation

`benches/osc_tran.sp` runs the schematic oscillator (the three OTAs, the MiM array and the loads,
no limiter) at both range ends. It kicks node 1 by 0.1 mV and measures the frequency, the growth
per cycle and the phase from the rising crossings of each node's operating voltage, which a
growing linear oscillation crosses exactly. It then adds a linear conductance on node 1 and sizes
it, from a trial run, so the oscillation neither grows nor decays; that conductance is the loss
that cancels b, and the phase at zero growth is phi. Against equation (4) (run S):

| Corner | End | f0 eq. (4) | f0 transient | phi eq. (4) | phi transient | Loss eq. (4) (uS) | Loss transient (uS) | Growth eq. (4) | Growth transient |
|---|---|---|---|---|---|---|---|---|---|
| tt | ICTRL_min | 32.12 | 31.68 | 2.84 | 2.93 | 19.7 | 20.1 | 1.297 | 1.299 |
| tt | ICTRL_max | 180.55 | 178.43 | 2.49 | 2.50 | 90.2 | 87.4 | 1.235 | 1.224 |
| ss | ICTRL_min | 27.85 | 27.55 | 2.35 | 2.50 | 15.4 | 16.3 | 1.231 | 1.242 |
| ss | ICTRL_max | 156.25 | 154.78 | 2.19 | 2.25 | 73.4 | 73.0 | 1.193 | 1.189 |
| ff | ICTRL_min | 37.37 | 36.68 | 3.48 | 3.52 | 25.6 | 25.4 | 1.390 | 1.377 |
| ff | ICTRL_max | 209.75 | 206.66 | 2.91 | 2.90 | 113.5 | 107.3 | 1.297 | 1.273 |

The frequency agrees within 1.9 %, phi within 0.15 degrees and the cancelling loss within 6 %.
`analysis/sizing.py` fails the study beyond 15 %, 0.5 degree or 15 %. A swapped sign of phi
would be off by 4 to 7 degrees, and a factor of 2 in w by 2.5 degrees or more.

## Large signal

Without a limiter the oscillator grows until the OTAs clip, near 280 to 370 mVpp, and its
frequency falls by 28 to 36 %: 111 MHz at ss at the top of the range (run S, bench `osc_tran`,
clipped window). The limiter of release 2 must therefore hold the amplitude low enough that the
OTAs stay nearly linear. `benches/ota_large.sp` drives OTA2 with a sine at the range end's probe
frequency and gives the describing-function gm and the harmonics of the output current (run S, tt;
ss and ff differ by less than 0.01 in the ratio and 0.5 % in the harmonics):

| End | Amplitude (mVpp) | gm / small-signal gm | HD2 of current (%) | HD3 of current (%) |
|---|---|---|---|---|
| ICTRL_min | 150 | 0.859 | 6.15 | 5.20 |
| ICTRL_min | 200 | 0.778 | 7.56 | 8.07 |
| ICTRL_max | 150 | 0.928 | 3.00 | 2.73 |
| ICTRL_max | 200 | 0.878 | 4.03 | 4.78 |

At 150 to 200 mVpp the top of the range keeps 88 to 93 % of its small-signal gm, so the
predicted 156 MHz at ss becomes about 137 to 145 MHz before extraction. The distortion is the
larger risk. C2 integrates OTA2's current, which divides its n-th harmonic by n, so v2 carries
about 1.8 % THD at 150 mVpp and 2.6 % at 200 mVpp at the top of the range, and 3.5 % and 4.6 %
at the bottom. The 80 MHz point lies between, so the THD row (3 % at 80 MHz) can hold only with
the amplitude near the bottom of the amplitude row. This is listed as
`miss:distortion:ota2_200mvpp` until the THD bench shows the figure.

## OTA1 with its pair width halved

The planted fault of cuarel: architecture, section 6.4 halves OTA1's pair width. Equation (4)
on the faulted network gives f_high = 139.3 MHz at ss, against 156.3 MHz nominal (run H). At
small signal the fault does not reach the 120 MHz limit. With the limiter's compression (0.88
to 0.93) it comes to about 123 to 130 MHz before the layout's wiring, still above 120 MHz, so
the tuning_high row may not catch it. The fault also lowers b/W0 at ss to 0.020. Whether
spec:tuning_high fails is decided on the extracted oscillator. If it does not, the fault becomes
a listed miss, and the margin is kept.

## Crossings

The headroom, OTA and oscillator benches ran once beyond the corners (run X). Figures at the
top of the range:

| Crossing | Least vds - vdsat (mV) | f0 at zero growth (MHz) | phi (deg), bottom / top |
|---|---|---|---|
| ss, -40 C | -51 | 164.5 | 1.75 / 1.78 |
| ff, 125 C, 1.33 V | 76 | 181.9 | 3.83 / 3.27 |
| ss, low R and C | 16 | 196.5 | 3.81 / 3.56 |
| ff, high R and C | 45 | 162.6 | 2.19 / 1.63 |

The lowest setting stays below 40 MHz at every crossing (at most 35.0 MHz, ss with low R and C).
Cold ss breaks the headroom at 400 mVpp: VSG_p at full current rises to 1.08 V, and OTA2's pair
device sits 51 mV in triode at the peak of v1. Its pair and tail margins add to -20 mV, so no VCM
mends it. At 200 mVpp the same crossing keeps 22 mV (run X, crossing `ss_cold_200mvpp`). The
case is listed as `miss:headroom:ss_cold_top`. The phase error stays below 4 degrees at every
crossing. At cold ss phi falls to 1.75 degrees, so b/W0 falls to about 0.04 by the relation
above, below the aim of 0.05 but still positive.
