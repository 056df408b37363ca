# Limiter of cuarel_taco, release 2: probe on the extracted OTAs

The limiter is a nonlinear resistor from node 1 (v1) to VCM. It must conduct nothing around
VCM, because any conductance there is loss in b and can stop the oscillator, and it must
conduct strongly beyond a dead zone, so that it and not the OTAs' own compression sets the
amplitude. This note records the candidate circuit and what it does in the oscillator built
from the extracted OTA cells, and then the drawn cell `cuarel_limiter`. The figures come from
these runs, made on 2026-12-24 with ngspice 45 on the extraction of the last `make taco`:

| Run | Command | Conditions |
|---|---|---|
| L | `analysis/limiter/probe.sh osc CORNER ICTRL STOP [none]` | the extracted cuarel_ota1, cuarel_ota2, cuarel_ota4 and MiM array of run T (doc/ota.md), 20 fF on each node, the schematic `analysis/limiter/cuarel_limiter.spice` on v1 (or no limiter), a kick of 100 mV on v1, measured by `python3 -m analysis.tuning` on the last two windows of 10 cycles |
| LV | `analysis/limiter/probe.sh iv CORNER ICTRL` | the limiter alone, current into IN against IN - VCM, NB from the 64-unit bias diode |
| LB | `signoff sim signoff/taco.toml limiter bias --samples 0` | the drawn `cuarel_limiter` on its RC extraction, NB and VCM from the extracted `cuarel_bias`, deck `benches/limiter_iv.sp` (4 mV steps), at ICTRL = 6 and 60 uA into the bias block (the tails of 24 and 240 uA) |

## Circuit

An nfet_01v8_lvt pair compares IN with VCM. Its tail is 32 OTA tail units from NB, so the
limiter's current, like the OTAs' gm, follows ICTRL. A pfet_01v8 source injects 0.75 of the tail
current (24 units of the same nfet unit, mirrored once by pfets) into each drain. While a
drain's pair device carries less than that, the source falls into triode, the drain rises to
VDD and the pfet diode on that drain is off. Beyond the edge the diode takes the excess, and a
1:16 pfet mirror returns it to IN: directly as a current into IN for the VCM side, through an
nfet 1:1 mirror as a current out of IN for the IN side. The dead zone is therefore set by a
current ratio, which the corners do not move, and the off state is a starved diode, not a
transistor held below its threshold.

| Device | Size |
|---|---|
| pair, nfet_01v8_lvt | 4 fingers of 3.75 / 0.35 um a side |
| tail, nfet_01v8_lvt | 32 units of 4 x 0.42 / 0.5 um |
| reference, nfet_01v8_lvt | 24 units of 4 x 0.42 / 0.5 um |
| reference diode and two sources, pfet_01v8 | 8 fingers of 4 / 0.5 um each |
| rectifier diodes, pfet_01v8 | 4 fingers of 0.42 / 0.18 um each |
| rectifier outputs, pfet_01v8 | 64 fingers of 0.42 / 0.18 um each |
| output mirror, nfet_01v8_lvt | 4 fingers of 1 / 0.18 um a side |

## Results

Oscillator at both ends of the range (run L), amplitude of v1 and v2, phase error from 90
degrees, and the supply current with ICTRL counted in:

| Corner | ICTRL | f (MHz) | v1 (mVpp) | v2 (mVpp) | Phase error (deg) | Supply (mA) |
|---|---|---|---|---|---|---|
| tt | 24 uA | 24.4 | 172 | 174 | 0.82 | 0.090 |
| tt | 240 uA | 169.9 | 206 | 205 | 1.93 | 0.866 |
| ss | 24 uA | 20.2 | 177 | 181 | 0.60 | 0.086 |
| ss | 240 uA | 142.3 | 208 | 208 | 1.76 | 0.826 |
| ff | 24 uA | 28.6 | 171 | 172 | 1.19 | 0.092 |
| ff | 240 uA | 197.5 | 205 | 203 | 2.22 | 0.883 |
| ss | 190 uA | 119.9 | 202 | 203 | 1.46 | 0.660 |

Without a limiter the extracted OTAs clip at 345 mVpp on v1 and 356 mVpp on v2, and at ss on
240 uA the frequency falls to 116.4 MHz (run L, `none`). The limiter brings the amplitude back
near 200 mVpp and the frequency to 142.3 MHz. At ICTRL_max = 190 uA it still holds 202 mVpp,
but the frequency at ss is only 119.9 MHz, below the 120 MHz of tuning_high. We therefore raised
ICTRL_max to 240 uA (`benches/taco_range.sp`), after checking every OTA row there (run U of
doc/ota.md).

Dead zone and leakage of the limiter alone (run LV): edges where the current passes 1 uA, and
the current at VCM:

| Corner | ICTRL | Lower edge (mV) | Upper edge (mV) | Current at VCM (nA) |
|---|---|---|---|---|
| tt | 24 uA | -59 | 54 | 0.40 |
| tt | 240 uA | -71 | 63 | 1.02 |
| ss | 24 uA | -67 | 60 | 0.12 |
| ss | 240 uA | -81 | 68 | 0.20 |
| ff | 24 uA | -54 | 49 | 2.44 |
| ff | 240 uA | -64 | 57 | 6.26 |

## Notes

- The oscillation peaks at about 100 mV from VCM, well past the DC edges of 50 to 80 mV. The
  rectifying drain swings by about a pfet threshold each time the limiter turns on, driven only
  by the excess over the reference, so the limiter acts a little late in every cycle. A
  reference closer to the tail current would widen the DC dead zone but leave less excess and
  act later still. Earlier candidates of the probe, whose decks are not kept, went that way and
  let the OTAs clip.
- The current at VCM is at most 6.3 nA (ff, 240 uA), and it flows into a node whose loss
  budget is tens of uS at 0.1 V, so the dead zone is off around VCM at every corner.
- The schematic OTA cells carry no junction capacitance, so their mirror pole lies far out,
  their b is smaller and they settle at a lower amplitude with or without a limiter. Only the
  extracted OTAs show the clipping at 350 mVpp, so the limiter is sized on the extraction.
- The lowest setting runs at 20.2 to 28.6 MHz, well below 40 MHz, and the phase error stays
  below 2.3 degrees at both ends of every corner.
- The edges are not symmetric, because each side's reference source runs at another drain
  voltage.

## Drawn limiter

`blocks/limiter.tcl` draws the candidate as it stands: the pair, seven tail and reference rows
of the OTA's tail unit stacked on shared ring walls, the pfet source mirror and the two
rectifiers, 424 devices in 1382 um2 (run LB). Its rows in `signoff/taco.toml` hold at every
corner and both ends of the range on the extraction, with the bias block in place of the
probe's diode and source (run LB):

| Row | Limit | Least | Greatest |
|---|---|---|---|
| limiter_leak, current at VCM | at most 100 nA | 0.12 nA (ss) | 6.96 nA (ff) |
| limiter_conductance, at VCM | at most 2 uS | 0.0015 uS (ss) | 0.31 uS (ff) |
| limiter_dead_low, VCM - IN at -1 uA | 30 to 100 mV | 53.9 mV (ff) | 87.4 mV (ss) |
| limiter_dead_high, IN - VCM at 1 uA | 30 to 100 mV | 48.5 mV (ff) | 69.0 mV (ss) |
| limiter_slope, 50 mV past each edge | at least 150 uS | 254 uS (ss, 6 uA) | 3344 uS (ff, 60 uA) |

The DC edges agree with the candidate's (run LV) within 7 mV. In the oscillator the drawn
limiter holds a larger amplitude than the candidate, about 300 mVpp at the top of the range
against 210 (doc/taco.md): its rectifying drains carry the wiring of the layout, so it acts
later in each cycle.

## Describing function

The rows above judge the limiter's DC curve, not how soon it follows node 1. The bench
`limiter_df` (`benches/limiter_df.sp`, a command bench that `benches/corner_run.tcl` runs)
drives IN of the extracted limiter, on the extracted bias block's NB and VCM as in run LB, from
a source at node 1's DC level plus a sine of peak A, at 1 MHz and at the oscillator's own
frequency at each end of the range, and at ff also at 1.25 times the top frequency. The level
and the frequencies are those of the tuning bench of run C12 (doc/taco.md), in
`benches/limiter_df.lib`; the level is the time average of OUTI over the tuning bench's last
window of 10 cycles. Each tone starts from its own operating point and runs 2 cycles at 1 MHz
and 3 at the oscillator's frequencies, at a step of T/200. `analysis/limiter_df.py` takes the
fundamental of the current into IN over the last cycle against that of the drive: G is its
in-phase part over A, B its quadrature part over A, positive where the current leads.

The row `limiter_df_speed` asks that G at 100 mV at each end's own frequency be at least 0.8 of
G at 1 MHz. The ratio reads 0 where G at 1 MHz is below 1 uS, half of what limiter_conductance
allows at VCM, since a limiter that takes less at 100 mV does not limit and the tones' settling
(below) would set the ratio; it also reads 0 where G of either tone moves by more than 1 % of G
at 1 MHz between the last two cycles. A tone whose admittance moves by more than 1 % plus
0.1 uS counts in `df_unsteady`. As committed, the bench drives 100 mV alone, since each tone
costs about a CPU-minute on the extraction. The figures come from these runs, made on
2026-12-26 with signoff 1.6c and ngspice 45, on a machine shared with other simulations:

| Run | Command | Conditions |
|---|---|---|
| DS | single tones of the bench's circuit, each its own ngspice deck on signoff's extracted tt or ff netlist of the limiter and bias, measured cycle by cycle | tt at 60 uA and 100 mV, 1 MHz for 8 cycles and 153.185 MHz for 20; tt at 6 uA, 21.732 MHz, 150 mV for 12 cycles and 100 mV for 30; ff at 6 uA, 24.8863 MHz, 100 mV for 10 cycles; ff at 60 uA, 177.323 MHz, 100 mV for 30 cycles |
| DF1 | `signoff sim signoff/taco.toml limiter_df --corner CORNER --samples 0 --out build/df_CORNER`, with df_peak_first=1 and df_peak_last=6 in `benches/limiter_df.sp` | peaks of 25 to 150 mV in 25 mV steps, one corner a process |
| DF2 | `signoff sim -j 3 signoff/taco.toml limiter_df --samples 0 --out build/df_run` | the bench as committed, 100 mV, with each ngspice process's CPU sampled from /proc every 2 s |
| DX | the circuit of `benches/limiter_iv.sp` at ICTRL = 60 uA on run DF1's tt netlist, IN swept from 0.7059 to 0.9259 V in 1 mV steps; the describing function of that curve by numpy, on 100000 points a cycle | tt, 100 mV about 0.8159 V |

Node 1 sits a few mV above VCM (run DF2, VCM from the operating point before the tones):

| Corner | ICTRL | Node 1 (V) | VCM (V) | Offset (mV) |
|---|---|---|---|---|
| tt | 6 uA | 0.8118 | 0.80765 | 4.15 |
| tt | 60 uA | 0.8159 | 0.80767 | 8.23 |
| ss | 6 uA | 0.8030 | 0.79768 | 5.32 |
| ss | 60 uA | 0.8038 | 0.79770 | 6.10 |
| ff | 6 uA | 0.8206 | 0.81844 | 2.16 |
| ff | 60 uA | 0.8270 | 0.81846 | 8.54 |

G and B at 100 mV, and the speed ratio (run DF2):

| Corner | ICTRL | G at 1 MHz (uS) | B at 1 MHz (uS) | f (MHz) | G at f (uS) | B at f (uS) | Speed ratio |
|---|---|---|---|---|---|---|---|
| tt | 6 uA | 167.3 | -15.9 | 21.732 | -0.40 | 7.89 | -0.0024 |
| tt | 60 uA | 565.3 | -9.8 | 153.185 | 0.57 | 59.87 | 0.0010 |
| ss | 6 uA | 110.6 | -12.7 | 19.0165 | -0.08 | 7.06 | -0.0007 |
| ss | 60 uA | 340.2 | -6.6 | 128.297 | 1.19 | 51.61 | 0.0035 |
| ff | 6 uA | 221.4 | -18.4 | 24.8863 | -1.41 | 8.15 | -0.0064 |
| ff | 60 uA | 794.9 | -12.4 | 177.323 | -0.72 | 68.08 | -0.0009 |
| ff | 60 uA | 794.9 | -12.4 | 221.654 | -0.53 | 85.16 | -0.0007 |

DC and second-harmonic current into IN at 100 mV (run DF2):

| Corner | ICTRL | DC at 1 MHz (uA) | 2nd at 1 MHz (uA) | f (MHz) | DC at f (uA) | 2nd at f (uA) |
|---|---|---|---|---|---|---|
| tt | 6 uA | 3.34 | 3.74 | 21.732 | 0.00 | 0.26 |
| tt | 60 uA | 22.72 | 30.58 | 153.185 | -0.02 | 1.49 |
| ss | 6 uA | 2.95 | 3.71 | 19.0165 | 0.00 | 0.21 |
| ss | 60 uA | 17.48 | 26.43 | 128.297 | -0.01 | 1.16 |
| ff | 6 uA | 3.86 | 4.22 | 24.8863 | 0.13 | 0.26 |
| ff | 60 uA | 25.80 | 31.27 | 177.323 | 0.03 | 1.72 |
| ff | 60 uA | 25.80 | 31.27 | 221.654 | -0.01 | 1.72 |

G at 1 MHz against peak (run DF1), and G / B at each end's own frequency (run DF1; * a tone
counted in df_unsteady):

| Corner | ICTRL | f | 25 mV | 50 mV | 75 mV | 100 mV | 125 mV | 150 mV |
|---|---|---|---|---|---|---|---|---|
| tt | 6 uA | 1 MHz | 0.00 | 2.60* | 79.1 | 167.3 | 211.7 | 227.4 |
| tt | 60 uA | 1 MHz | 0.00 | 0.61 | 169.9 | 565.3 | 953.9 | 1192.7 |
| ss | 6 uA | 1 MHz | 0.00 | 0.10* | 38.7 | 110.6 | 156.1 | 176.0 |
| ss | 60 uA | 1 MHz | 0.00 | -0.01 | 53.7 | 340.2 | 643.4 | 858.9 |
| ff | 6 uA | 1 MHz | 0.01 | 7.91 | 124.0 | 221.4 | 264.3 | 276.2 |
| ff | 60 uA | 1 MHz | 0.16 | 5.69 | 296.7 | 794.9 | 1208.9 | 1446.4 |
| tt | 6 uA | 21.732 MHz | -0.11 / 8.06 | 0.01 / 8.10 | -0.10 / 7.98 | -0.40 / 7.89 | -1.57 / 5.97* | -0.35 / 1.69 |
| tt | 60 uA | 153.185 MHz | -1.19 / 59.09 | -0.46 / 59.70 | 0.78 / 60.17 | 0.57 / 59.87 | -6.35 / 59.22* | -9.32 / 30.19 |
| ss | 6 uA | 19.0165 MHz | -0.08 / 7.12 | 0.06 / 7.21 | 0.05 / 7.14 | -0.08 / 7.06 | -0.68 / 6.98* | -1.16 / 4.71* |
| ss | 60 uA | 128.297 MHz | -0.97 / 50.11 | -0.59 / 50.60 | 0.61 / 51.44 | 1.19 / 51.61 | 0.50 / 51.93 | -6.91 / 32.16* |
| ff | 6 uA | 24.8863 MHz | -0.18 / 9.08 | -0.16 / 9.07 | -0.34 / 8.93 | -1.41 / 8.15* | -1.42 / 3.80 | 1.54 / -2.53 |
| ff | 60 uA | 177.323 MHz | -1.26 / 67.59 | -0.34 / 68.18 | 0.66 / 68.33 | -0.72 / 68.08 | -12.78 / 60.84* | -9.41 / 22.92 |
| ff | 60 uA | 221.654 MHz | -1.89 / 84.77 | -1.02 / 85.24 | -0.03 / 85.41 | -0.53 / 85.16 | -3.18 / 85.76* | -13.73 / 81.29* |

- At 1 MHz the limiter follows its DC curve. The describing function of the DC sweep at tt,
  60 uA and 100 mV (run DX) gives G = 567.2 uS, a DC current of 22.72 uA and a second harmonic
  of 30.52 uA, against the bench's 565.3 uS, 22.72 uA and 30.58 uA (run DF2): G within 0.34 %.
  B at 1 MHz is -6.6 to -18.4 uS at 100 mV, a lag of 1.0 to 6.6 degrees.
- At each end's own frequency G at 100 mV lies within 1.5 uS of zero at every corner, and B is
  that of 52 to 64 fF on IN (run DF2). The limiter does not turn on within a cycle at the
  oscillator's own amplitude of about 100 mV: the speed ratio is 0.0035 at best against 0.8, so
  limiter_df_speed misses at every corner and both ends. The DC rows hold all the same.
- From 125 mV its current appears at the oscillator's frequencies, but a quarter cycle late: B
  falls by up to 45 uS (ff, 60 uA, 150 mV) while G stays between -9.4 and 1.5 uS in the tones
  that settled (run DF1). Where it acts, the limiter lowers node 1's capacitance and takes next
  to no energy from the node; at the top frequencies of tt and ff it returns a little.
- Inside the dead zone, at 25 mV, G at the top frequency is -0.97 to -1.89 uS (run DF1), a
  small negative conductance beside the 0.0015 to 0.31 uS that limiter_conductance sees at DC
  (run LB).
- Settling (run DS): at 1 MHz the first cycle's G lies within 0.05 uS of the settled one. At
  the oscillator's frequencies the first cycle carries the start from the operating point (B
  off by 4.5 uS at tt, 6 uA, 150 mV), and G then creeps for 8 to 20 cycles: at 100 mV the third
  cycle's G is -0.40 uS against -0.70 uS settled at tt and 6 uA, 0.56 against -0.20 uS after
  20 cycles at tt and 60 uA, -0.72 against -2.28 uS at ff and 60 uA, and -1.41 against -1.39 uS
  at ff and 6 uA. Three cycles thus leave G up to 1.6 uS off, at most 0.002 of any speed ratio.
  Near the limiter's turn-on (50 mV at 1 MHz, 125 and 150 mV at the oscillator's frequencies)
  some tones of run DF1 do not settle to df_unsteady's 1 % in 2 or 3 cycles.
- CPU of each corner's ngspice process (run DF2): 3.7 min at tt, 3.7 min at ss and 4.5 min at
  ff with its margin tone, 4.7 min of wall time for the three. Every peak from 25 to 150 mV
  (run DF1) took 22.6, 20.8 and 30.2 CPU-min.
