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
