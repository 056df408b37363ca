# Quadrature oscillator cuarel_taco, release 2

`cuarel_taco` is the Linares-Barranco quadrature oscillator of CMOS OTA-C High-Frequency
Sinusoidal Oscillators, Section IV, with gm3 removed: OTA1 drives node 1 (OUTI) from v2, OTA2
drives node 2 (OUTQ) from v1, OTA4 loads node 1 as a conductance of 1/64 of OTA1's gm, the
limiter clamps node 1 against VCM, and C1 and C2 are the two groups of one MiM array. The
bias block turns ICTRL into the tails' bias NB and makes VCM. The cell is laid out whole from
the primitives of release 1 and the OTA cells of doc/ota.md, and is signed off on its RC
extraction.

The figures come from these runs, made on 2026-12-24 to 2026-12-26 with signoff 1.6c and ngspice 45:

| Run | Command | Conditions |
|---|---|---|
| C | `.ci/run` on a clean clone of commit 3d660cd (`make test`, with `signoff run signoff/taco.toml`) | DRC, LVS and RC extraction of the limiter, the bias and cuarel_taco; benches `limiter` and `bias` at tt, ss (high R and C) and ff (low R and C), 1.4 V, 27 C; the open limiter LVS fault |
| C2 | `.ci/run` on a clean clone of commit 010740b | as run C, in 1804 s while run T3 shared the cores |
| LB | `signoff sim signoff/taco.toml limiter bias --samples 0` | the same two benches, alone |
| O | `make taco-osc` (`signoff sim analysis/oscillator.toml tuning startup --samples 0`) | the tuning and start-up benches on the full RC extraction of cuarel_taco at tt, ss and ff; every tuning point from an .ic 120 mV above VCM |
| T2 | `make taco-osc` (`signoff sim analysis/oscillator.toml tuning startup --samples 0`) on commit ef5e4e9 | the tuning and start-up benches, each tuning point from an .ic at half the amplitude that run O found there, 26 cycles a point |
| S | the deck of run T2 at ss restricted to point 4 (33.7 uA) and run for 44 cycles in a copy of the run folder without a `.spiceinit`, measured on its last 20 cycles by `analysis/tuning.py`'s `measure` | void, see "The ss point at 33.7 uA run alone"; kept for the record |
| A | the deck of run T3 at ss restricted to point 4 and run for 60 cycles, with signoff's `.spiceinit`; beside it, without a `.spiceinit`, the same deck for 100 cycles, and points 1 to 3 | the check of run S |
| T3 | `make taco-osc` on commit a3f292b | the tuning and start-up benches as committed, 36 cycles a tuning point; a first try was cut off by a restart of the machine after the tuning bench at ss, the second ran whole in 101 min, sharing the cores with the first 20 minutes of run F, with run C2 and with probes |
| G | `make taco-osc-faults` on commit 8c490e3, patience 9 | every planted fault of `analysis/oscillator.toml` with signoff's clean run, sharing the cores with runs XS2 and XT |
| F | `make taco-osc-faults` (`signoff run analysis/oscillator.toml --only faults`) on commit a3f292b | every planted fault of `analysis/oscillator.toml` on a patched copy, the tuning bench at 36 cycles; two earlier tries were cut off, one by a restart of the machine and one to leave the cores to run T3; the third ran tt and ss and then stopped at signoff's time-out |
| X | `signoff sim analysis/crossings_taco.toml limiter bias --samples 0 --corner CORNER`, the limiter and bias part of `make crossings-taco` | ss at -40 C (high R and C), ff at 125 C and 1.33 V (low R and C), ss with low R and C, ff with high R and C |
| XS | `signoff sim analysis/crossings_oscillator.toml startup --samples 0 --corner CORNER` on commit e55a26a | the start-up bench on the full RC extraction at ss, -40 C (high R and C) and at ff, 125 C, 1.33 V (low R and C) |
| XS2 | the command of run XS on commit 8c490e3 | the start-up bench on the full RC extraction at ss with low R and C and at ff with high R and C, both at 27 C and 1.4 V, sharing the cores with run G |
| XT | `signoff sim analysis/crossings_oscillator.toml tuning --samples 0 --corner CORNER` on commit 8c490e3 | the tuning bench on the full RC extraction at the four crossings, 36 cycles a point, all four at once beside run G |
| W | `signoff run signoff/taco.toml --only faults` on commit fcd4243 | the faults of `signoff/taco.toml`: the pair spacing cut, the open limiter's LVS entry and the cut wall between OTA1's tail rows |
| E | `make taco-view` three times on commit 0f02cc4 | signoff's pex check of the same build, for the extraction's repeatability |
| V | `signoff sim signoff/taco.toml tuning --corner ss --samples 0 --at tuning_first=N --at tuning_last=N -D taco_view=VIEW` on commits 0f02cc4 and bdd8c47, and `signoff sim analysis/oscillator.toml tuning --corner CORNER --samples 0` on commit 0f02cc4 | views of one extraction at fractions from 1e-9 to 1 % against signoff's full extraction at the bottom and top points at ss; the whole tuning bench (36 cycles a point) on the 1 % view at tt, ss and ff and on the full extraction at ss; views of a second extraction at 0.003 % to 0.03 % and its unreduced netlist at the top point; four to six runs at a time on 8 cores |
| C3 | `.ci/run` on a clean clone of commit bdd8c47 | the first CI with the oscillator benches on the view (36 cycles a tuning point, 8 job slots); the view check failed on a parameter that one deck does not use and the half-width fault on its copy's schematic, both mended since |
| C4 | `.ci/run` on a clean clone of commit dcc4c07 | the oscillator benches on the view at 26 cycles a tuning point, signoff on 12 job slots and the view check beside it; the OTA bench at ff was killed for memory when the view check's four runs started beside it, and the rest passed; 2506 s |
| C5 | `.ci/run` on a clean clone of commit e28712d | as run C4, with the view check held back until taco's OTA and headroom runs have ended; 2398 s |
| N | `signoff run -j 12 signoff/taco.toml` in a copy of commit 417d105 whose `blocks/ota.tcl`, `blocks/bias.tcl` and `blocks/limiter.tcl` draw the NB-fed rows from units of two fingers of 0.84 / 0.5 um, with its schematics rebuilt (`make views cells taco-view`) and the bias stand-in of `benches/taco_range.sp` at 128 fingers of 0.84 um | the tail unit of two fingers; alone on 8 cores, 1400 s |
| N2 | `signoff sim signoff/taco.toml ota headroom --samples 0 --at ictrl_max=227u`, and the tuning bench's top point at tt, ss and ff with the same `--at`, in the tree of run N | the two-finger tail with ICTRL_max trimmed by 5.4 %; two runs at a time |
| B | `signoff sim signoff/taco.toml tuning --corner ss --samples 0 --at tuning_first=5 --at tuning_last=5`, timed by `/usr/bin/time`, in the tree of run N and in commit 417d105 | the top tuning point at ss on each view, one after the other: the first beside the last two minutes of run C5's half-width fault, the second alone |
| C6 | `.ci/run` on a clean clone of commit d7d940b | as run C5, with each ngspice process's CPU sampled from /proc every 5 s beside it; 2434 s |
| C7 | `.ci/run` on a clean clone of commit ceb2384 | as run C6, with nothing beside it; 2213 s |
| C8 | `.ci/run` on a clean clone of commit e9af297 | as run C7; 2556 s |
| H0 | `signoff sim signoff/taco.toml startup --samples 0` on commit 99e6c85 | the start-up bench as it ran before the hold, on the view at tt, ss and ff, beside runs H, XH and FH (three to eleven ngspice runs on 8 cores) |
| H | the command of run H0 with the hold of `benches/startup.sp` | the same three runs, started 13 minutes after run H0's |
| XH | `signoff sim analysis/crossings_oscillator.toml startup --samples 0 --corner CORNER` with the hold | the start-up bench on the view at the four crossings, beside runs H0, H and FH |
| XW | `signoff sim analysis/crossings_oscillator.toml startup --samples 0 --corner ss_cold --at startup_hold=0 --at startup_first=2` | the start-up bench's top setting at ss and -40 C on the view for its whole length, beside run C9 |
| FH | `signoff sim signoff/taco.toml tuning --samples 0` in a copy of the tree with `tests/faults/ota1_half_w.patch` applied and built by its entry's `make views cells taco-view` | the half-width fault's tuning runs, its top point alone, at tt, ss and ff, beside runs H0 and XH |
| C9 | `.ci/run` on a clean clone of commit 09dd1fd, the hold and the half-width fault's top point, with each ngspice process's CPU sampled from /proc every 2 s | beside runs XW and H0's rerun at ff; the OTA bench at ss was killed for memory, and the run was stopped after signoff's faults |
| C10 | `.ci/run` on a clean clone of commit 09dd1fd, sampled as run C9, with each process's peak memory and the least available memory | nothing beside it; the OTA bench at ff was killed for memory with the start-up runs at 1.5 GB each, and the run was stopped |
| C11 | `.ci/run` on a clean clone of commit 602a258, sampled as run C10 | run M's base-tree start-up run beside its first 5 minutes; 2195 s |
| C12 | `.ci/run` on a clean clone of commit 6d83b3a, sampled as run C10 | nothing beside it; 2235 s |
| M, M2 | `signoff sim signoff/taco.toml startup --samples 0 --corner tt --at startup_first=2 --at startup_limit=0.3u`, timed by `/usr/bin/time -v`, on commit 09dd1fd and with the save list restored | the top setting alone, 0.243 us held; two at a time |
| TH | `signoff sim signoff/taco.toml thd --samples 0 --corner CORNER`, with the start currents of 26.7, 32.3 and 22.7 uA at tt, ss and ff | the THD bench on the view, before the start currents at ss and ff were moved; beside runs THF, TO and ER and the limiter's bench runs |
| TH2 | the command of run TH at ss and ff with the committed start currents (32.25 and 22.58 uA) | beside runs TO, ER and ES |
| THF | the command of run TH at ss with `-D taco_view=build/view/pex/netlists/cuarel_taco.spice` | the THD bench on the full RC extraction that the view was reduced from |
| TO | the command of run TH at tt in a copy of the tree with `tests/faults/limiter_open.patch` applied and built by `make views cells taco-view` | the oscillator with the limiter's input open in the top cell, on its own view |
| ER | `analysis/distortion/currents.sh build/thd_tt/spec/thd/tt record`, run before the script took its drive argument, with the same deck | each element of the oscillator's nodes on the node waveforms of run TH at tt, with the cells of signoff's extraction each reduced as the view is |
| ES | `analysis/distortion/currents.sh build/thd_tt/spec/thd/tt sines` | the same elements on pure sines of that record's fundamentals and DC levels |
| EC | the deck of run ES with both nodes' DC levels moved to VCM (0.8077 V) | the same sines, centred |
| C13 | `.ci/run` on a clean clone of commit 5a47454, sampled as run C10 | the THD and limiter_df benches in signoff's run and the THD point in the view check, nothing beside it; 3075 s |
| C14 | `.ci/run` on a clean clone of commit 64a8d69, sampled as run C10 | as run C13, with the corner benches' ngspice at nice 10 and the view check's THD point left out; 2669 s |
| C15 | `.ci/run` on a clean clone of commit 3393160, sampled as run C10 | the code of run C14 with its documents, nothing beside it; 2990 s |
| Q | `signoff sim analysis/quad.toml quad --samples 2 -j 3` on commit bdd8c47 with quad_cycles at 20, as committed in 8583cdb (its records end at 20 periods of 140 MHz) | the quad bench for two mismatch samples at tt, ss and ff, three runs at a time beside run C3 |
| G2 | `signoff run analysis/oscillator.toml --only faults -j 12` on commit 3425282 | every planted fault of `signoff/taco.toml` and `analysis/oscillator.toml`, each on the view built from its own patched copy, two corners at a time; stopped when signoff began its clean run, so signoff's verdict line is not recorded and each fault's own report is read |
| L | `signoff sim signoff/taco.toml ota --schematic --samples 0`, and the tuning bench's top point on the schematics at tt and ss, in two copies of commit 3425282: one as committed, one whose cell schematics have every four 0.42 um nfet_01v8_lvt fingers on the same terminals merged into one finger of 1.68 um (the OTA tails, OTA4's tail, the bias diode, the limiter's rows, the dummies) and whose bias stand-in is 64 fingers of 1.68 um | the one-finger tail unit of cuarel: architecture, section 9, on the schematics only; beside run C4 |
| P | the tuning deck restricted to the points named, on the full RC extraction written by `signoff extract signoff/taco.toml cuarel_taco` | the layout steps of the section "Series resistance of C1 and C2" and the faults, at the corners named |
| D | the tuning deck at ss on the extracted OTA cells and MiM array of run C with the schematic limiter of doc/limiter.md, the bias as kit devices and extra elements as named | the experiments behind the layout steps |

## Circuit

| Block | Cell | Made of | Ports |
|---|---|---|---|
| OTA1, OTA2 | `cuarel_ota1`, `cuarel_ota2` | doc/ota.md | INP INN OUT NB VDD VSS |
| OTA4 | `cuarel_ota4` | doc/ota.md, a tail of one unit | INP INN OUT NB VDD VSS |
| limiter | `cuarel_limiter` | doc/limiter.md | IN VCM NB VDD VSS |
| bias | `cuarel_bias` | below | ICTRL EN NB VCM VDD VSS |
| C1, C2 | `mim_m3_w7p60_l7p60_2x8_d1` | two groups of eight 7.6 um units with a dummy ring | TA TB BOT |
| park | two rows of pfet_01v8, 4 fingers of 1 / 0.15 um each | OUTI to VDD and OUTQ to VCM while EN is low | |

| Port | Function |
|---|---|
| VDD | 1.4 V supply |
| VSS | ground |
| ICTRL | control current into the block, 6 to 60 uA (ICTRL_min to ICTRL_max) |
| EN | high runs the oscillator, low turns every tail off and parks the outputs |
| OUTI | node 1, the in-phase output |
| OUTQ | node 2, the output that lags OUTI by 90 degrees |

The outputs drive a fixed bench load of 20 fF each and nothing else.

### Bias

ICTRL flows into a diode of 16 units of the OTA tail unit (4 fingers of 0.42 / 0.5 um
nfet_01v8_lvt), a quarter of OTA1's tail, so the tail currents of doc/ota.md at 24 and
240 uA correspond to ICTRL = 6 and 60 uA. An nfet_01v8 switch passes the diode's gate voltage
to NB while EN is high. With EN low, ENB turns on a second switch that holds NB at VSS and a
third that takes ICTRL to VSS, so every tail and the limiter are off. The switch carries no DC
current, so it adds no error to the tails' ratio.

VCM comes from two nfet_01v8_lvt diodes in series between VDD and VSS (4 fingers of 5.5 /
0.5 um above 4 fingers of 0.42 / 4 um), which sits at 0.80 to 0.82 V over the corners at
about 5 uA. The sizing study found one VCM of 0.81 V best at every corner at 27 C (doc/sizing.md,
"Choices the headroom forces"), so the divider holds a level rather than tracking a
threshold. 36 fingers of 5 / 4 um nfet_01v8_lvt gate (about 6 pF) decouple VCM: each OTA's
input at VCM couples to its tail node, which swings with the other input. In a probe at ss
and the top of the range, VCM behind 5 kohm with no decoupling swung by 50 mVpp and moved the
frequency by 10%, 1 pF left 9.8 mVpp and 3 pF left 3.5 mVpp (run D). The bias draws 3.9 to
7.4 uA from VDD.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| bias_vcm, VCM at 6 and 60 uA | 0.78 to 0.84 V | 0.808 | 0.798 | 0.818 |
| bias_off, NB with EN low | at most 10 mV | 0.69 | 0.68 | 0.69 |

These are the figures of run LB. A schematic of the two diodes alone gives 0.8076, 0.7976 and
0.8184 V at tt, ss and ff (kit devices, ngspice `op`), against 0.8077, 0.7977 and 0.8185 V on
the extraction.

### Limiter

doc/limiter.md gives the circuit, its rows and their figures.

## Layout

![cuarel_taco](img/cuarel_taco.png)

The MiM array stands at the left. The three OTAs stand in a row beside it, and the park rows,
the limiter and the bias in a second row above them. Each row's port columns run down in
metal3 to metal2 tracks of a channel below the row, and a riser per net between the array
and the rows joins the two channels. The OTAs' VDD runs up into the upper channel. C1 and C2
leave the array's buses in metal4 below it and reach the lower channel through 2 x 2 via3
arrays. The top ports are labelled on the lower channel's tracks at the left edge.

| Cell | Area (um2, run C) |
|---|---|
| cuarel_taco | 18683 |
| mim_m3_w7p60_l7p60_2x8_d1 | 3812 |
| cuarel_bias | 2202 |
| cuarel_limiter | 1382 |
| cuarel_ota1, cuarel_ota2 | 1066 each |
| cuarel_ota4 | 134 |

The stretch row area (at most 20,000 um2) holds. The plan's 10,000 um2 is not met: the array
is 95 um tall and the two rows beside it leave about 40 % of the box empty.

### Series resistance of C1 and C2

A resistance R in series with a capacitor C at the oscillation frequency w is a parallel loss
of about w^2 R C^2 on its node. At the top of the range at ss (130 MHz, 1.1 pF) that is
27 uS on each node for 30 ohm, together about the 60 uS of negative conductance that a b/W0
of 0.05 leaves on a gm of 1.2 mS. The first layout took C1 and C2 to the OTAs over 0.5 um metal2 tracks through single
vias, and the top two or three points of every corner stopped oscillating on the extraction:
at ss and 60 uA OUTI fell from 124 to 85 mVpp over the run. Run D reproduced it: 30 ohm in
series with each group turns a steady 197 mVpp into a decay from 119 to 94 mVpp, while the
same wiring as pure capacitance (180 and 140 fF) keeps 197 mVpp. The tracks of OUTI and OUTQ
between the array and the OTAs are now 2 um wide, every tap carries a column of vias, and
the array's buses come down through 2 x 2 via3 arrays (run P, second step: ss top 121.2 MHz,
238 to 264 mVpp).

The wider tracks and the channels add about 110 fF to OUTI and 80 fF to OUTQ beyond the OTA
bench's network, which took f_high at ss down to 121.2 MHz. The oscillator therefore uses the
7.6 um array (970 fF a group against 1072 fF for the 8 um array of the sizing study), so the
total on each node stays near the sized one, and the risers were moved between the array and
the rows so that no output track runs past its last block (run P, last step):

| Corner | f at 6 uA (MHz) | f at 60 uA (MHz) | OUTI, OUTQ at 60 uA (mVpp) |
|---|---|---|---|
| tt | 22.4 | 154.9 | 301, 312 |
| ss | 19.4 | 130.3 | 299, 313 |
| ff | 25.6 | 178.9 | 303, 313 |

## Simulation view

cuarel_taco is simulated on a view reduced from signoff's RC extraction of the same build
(cuarel: architecture, section 6.1). `make taco-view` runs signoff's pex check of
`signoff/taco.toml` on the tree it stands in, with the view emptied (`-D taco_view=`), and
`analysis/view.py` drops every resistor whose conductance is below a fixed fraction of the
total at both its nodes, then takes back, strongest first, each dropped resistor that the
kept ones need to join its two nodes, so that no net splits. Devices and capacitors stay.
The first line names the source netlist and the GDS's sha256. It reads the pex check's
netlist because `signoff extract` writes nothing for a layout that does not match its
schematic, as a planted fault's copy may not.

The extraction keeps 85,431 resistors. Run V held views at five fractions against the full
extraction at ss, at the bottom and the top tuning points, each run alone through the tuning
bench (`--at tuning_first=N --at tuning_last=N`), four to six runs at a time on 8 cores:

| Netlist | Resistors | 6 uA: MHz, mVpp, degrees | CPU s | 60 uA: MHz, mVpp, degrees, mA | CPU s |
|---|---|---|---|---|---|
| full extraction | 85,431 | 19.008, 220.85/231.66, 0.457 (1e-9 view) | 343 | 128.27, 299.23/312.82, 0.0958, 0.6517 | 333 |
| view at 0.03 % | 33,086 | - | - | 128.30, 299.27/312.86, 0.0958, 0.6519 | 205 |
| view at 0.1 % | 26,907 | 19.012, 220.84/231.65, 0.457 | 190 | 128.36, 299.26/312.86, 0.0946, 0.6521 | 187 |
| view at 0.3 % | 21,772 | 19.018, 220.88/231.69, 0.457 | 160 | 128.46, 299.44/313.09, 0.0961, 0.6528 | 169 |
| view at 1 % | 16,046 | 19.060, 220.74/231.55, 0.457 | about 157 | 129.35, 299.01/312.78, 0.0794, 0.6569 | about 157 |

The 1e-9 view drops only the 4,093 resistors that carry less than 1e-9 of both their nodes'
conductance and stands for the full extraction at 6 uA; a full run of all five points from its own extraction read
19.008 MHz there too. The 1 % row comes from whole tuning runs at 1 % (784 CPU-s for five
points at ss, 780 at tt and ff), so its CPU is a fifth of that. At 1 %, the fraction that
cuarel: architecture, section 6.1 names, the top point's frequency rose by 0.84 % and its
supply current by 0.80 %: the tails carry more current when the supply and ground meshes lose
their weak paths, since the bias diode's mesh and the tails' do not lose the same share, and
the frequency follows the tails' gm. The view check's tolerance is 0.1 %, so the view drops
below 0.03 % (`FRACTION` in `analysis/view.py`), which kept every figure of the top point
within 0.03 % and 0.001 degree at 62 % of the full run's CPU. The oscillator's CPU is set by
its 674 devices more than by its resistors: a view with a fifth of the resistors costs half.

The view is held against the full extraction at one point of each bench kind by `make
view-check`, a step of the test script: the top tuning point and the start-up at ICTRL_min, at
ss, each on the view and on the full netlist that the view was reduced from (`-D
taco_view=build/view/pex/netlists/cuarel_taco.spice`), compared by `analysis/viewcheck.py`:
frequency to 0.1 %, amplitude to 0.5 %, phase to 0.05 degree, current to 1 %, the same count
of dead points and settling to 0.05 us, one cycle at 20 MHz. signoff's extraction is not one
netlist from run to run: three extractions of one build (run E) gave 85,404, 85,416 and 85,431
resistors with other node numbers and 1988.07 to 1988.69 S in all, and at the top point at ss
the unreduced netlist of a second extraction read 128.39 MHz (252 CPU-s) and its views at 0.01
% and 0.003 % 128.41 and 128.40 MHz, against 128.27 MHz for the extraction of the table (run
V). Two extractions thus differ by 0.1 %, the check's whole tolerance, so the check holds the
view against its own source, which isolates the reduction; the spread between extractions is
left to the rows, which signoff judges on its own extraction where it simulates one. In run
C4 the check read 128.30 against 128.272 MHz, 299.32/312.93 against 299.22/312.81 mVpp,
0.0942 against 0.0952 degree and 0.6518 against 0.6517 mA at the top point, and 220.875/231.69
against 220.869/231.682 mVpp with a settling of 0.210471 us on both sides at ICTRL_min.

## Benches

`benches/tuning.sp` runs five points log-spaced in ICTRL from 6 to 60 uA in one ngspice run,
and changes only the ICTRL source and a kick between points, by `alter`, without a reset,
which would read the deck and the models again (about 11 s). Every point's transient starts
from an .ic with OUTI and OUTQ at VCM; a current pulse of 60 ps then lifts OUTI by half the
amplitude that run O found at that point, the mean of the three corners, on 1.2 pF, between
C1 at ff and at ss with the bench load (`benches/taco_range.sp`). Each point runs 26 cycles
of its expected period at ss (20 MHz at the bottom, 140 MHz at the top) with a maximum step
of a hundredth of it. Runs T3 and C3 ran 36; on the view the last two windows after 26 cycles
came within 0.10 % in frequency, 0.09 % in amplitude and 0.012 degree of the 36-cycle figures
at each end of the range (run V). The ss point at 33.7 uA, which run T2 read as dead at 26
cycles (see "Rows"), is the slowest to settle; run C5 gives its figures at 26 cycles. `analysis/tuning.py` measures
the last two windows of 10 cycles: the frequency, the amplitude of each output, the phase
error from 90 degrees by a DFT over whole cycles, and the supply current at the top point
with ICTRL counted in. A point whose windows differ by more than 2 %, that does not oscillate,
or that does not rise above the point below counts as dead, prints 0 MHz, 0 mVpp and 180
degrees, and is counted in dead_points. The parameters tuning_first and tuning_last choose a
run of the points, all five unless set, as the view check runs the top point alone.

`benches/startup.sp` starts each of ICTRL_min and ICTRL_max from the operating point with EN
low, so OUTI sits at VDD and OUTQ at VCM, raises EN at 5 ns and runs for at most the settling
limit of 1 us plus 22 expected periods. `analysis/startup.py` takes the final amplitude from
the last two windows of 10 cycles, needs them within 2 % and inside 150 to 400 mVpp, and
prints the time after the enable edge from which every cycle stays within 10 % of it.

A setting ends before that length once both outputs have held. Every two expected periods the
deck stops the transient and takes each output's peak-to-peak swing over the last three
windows of 10 expected periods. If the three lie within 0.5 % of the largest for both outputs,
the setting ends there; otherwise the transient resumes. A window's swing is its largest, so
three windows span 20 periods of the envelope, and a lone overshoot cannot hold: the window
that holds its peak swings wider than the window 10 periods away from it. The post script's
last two windows of 10 cycles then lie where the swing has held. A drift of 0.3 % a window or more
never holds, so a slow settling, such as the 1.3 % a window of the cold ss crossing (run XS),
runs the whole length and is judged as before.

`benches/quad.sp` runs one mismatch sample, which signoff draws and holds for the whole run,
at ICTRL_min and then ICTRL_max, each from the .ic at VCM with the tuning bench's kick for
that end, for 20 cycles of the expected period at a step of a hundredth of it, changing ICTRL
and the kick by `alter`. `analysis/quad.py` measures the last two windows of 5 cycles with the
tuning bench's measure and prints the phase error of each setting, 180 degrees for a setting
that does not sustain (case Q1 of the review). It runs outside CI (`analysis/quad.toml`).

Both decks were run on a stand-in of two sines whose frequency follows ICTRL
(`tests/test_oscillator_decks.py`): the five frequencies agree with the stand-in's to 0.2 %,
the amplitude is 200 mVpp at every point, swapped outputs read 180 degrees, a dead stand-in
reads five dead points, and an amplitude that rises with a time constant of 100 ns settles
at 0.23 us, the hand figure tau ln 10, to within one cycle. On a capacitor of the kick's size
each point's OUTI starts at VCM and rises by that point's kick, not by the sum of the kicks
before it; one point or one setting run alone is written as the run's only record. The quad
deck on the stand-in reads the stand-in's 2.86 degrees of lag in both settings to 0.05 degree,
runs each setting for 20 cycles of its expected period, and kicks each end by its own figure
(`tests/test_quad_post.py` holds the post script to synthetic records: both senses and orders,
a dead setting at 180 degrees, a drift just each side of 2 % between the 5-cycle windows).
On the stand-in the start-up deck's hold behaves as intended. A steady swing ends at the first
check, three windows after the enable edge, and so does a drift of 0.225 % a window (0.45 % over
the three windows). A drift of 0.275 % a window (0.55 %) runs the whole length, falling or rising,
and so do the 1.3 % of the cold ss crossing and a drift on either output alone. A swing that
steps up ends at the first check after the step has entered the first window, and one that
steps down at the first check after the step has left it.

## Rows

Run T3 ran the tuning bench as committed, 36 cycles a point, on the full RC extraction at tt,
ss and ff, with the rows as `make taco-osc` printed them. Its start-up bench gave run T2's figures to
within 1 ns and 0.1 mVpp.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| tuning_low, f at 6 uA (MHz) | at most 40 | 21.72 | 19.01 | 24.88 |
| tuning_high, f at 60 uA (MHz) | at least 120 | 153.14 | 128.26 | 177.26 |
| tuning_covered, dead points | 0 | 0 | 0 | 0 |
| amplitude, each output at each point (mVpp) | 150 to 400 | 230.8 to 312.2 | 220.7 to 312.9 | 240.8 to 312.4 |
| quadrature_error_range (degrees) | at most 4 | 0.158 to 0.733 | 0.099 to 0.463 | 0.238 to 0.795 |
| supply_current_top (mA) | at most 1.5 | 0.698 | 0.652 | 0.723 |
| settling at 6 uA (us) | at most 1 | 0.183 | 0.210 | 0.161 |
| settling at 60 uA (us) | at most 1 | 0.028 | 0.036 | 0.024 |

Every locked row is met at every corner.

In CI the rows are judged on the simulation view, 26 cycles a tuning point. Run C5 read, from
signoff's own runs (the post logs of `build/signoff/taco/spec`):

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| tuning_low, f at 6 uA (MHz) | at most 40 | 21.73 | 19.02 | 24.89 |
| tuning_high, f at 60 uA (MHz) | at least 120 | 153.20 | 128.30 | 177.32 |
| tuning_covered, dead points | 0 | 0 | 0 | 0 |
| amplitude, each output at each point (mVpp) | 150 to 400 | 230.6 to 312.2 | 220.6 to 312.9 | 240.8 to 312.5 |
| quadrature_error_range (degrees) | at most 4 | 0.163 to 0.735 | 0.094 to 0.465 | 0.238 to 0.795 |
| supply_current_top (mA) | at most 1.5 | 0.698 | 0.652 | 0.723 |
| settling at 6 uA (us) | at most 1 | 0.183 | 0.210 | 0.161 |
| settling at 60 uA (us) | at most 1 | 0.028 | 0.036 | 0.024 |

The five points (MHz) are 21.73, 36.97, 60.52, 96.93 and 153.20 at tt; 19.02, 32.24, 53.15,
82.84 and 128.30 at ss; 24.89, 41.83, 69.01, 111.72 and 177.32 at ff, each within 0.2 % of
run T3's on the full extraction. The ss point at 33.7 uA, which run T2 read as dead after 26
cycles from its older start, settles at 276.2/289.0 mVpp within the 26 cycles (run T3 after
36 cycles on the full extraction: 276.3/289.1). amplitude_limit reads 291.0, 289.0 and 289.3
mVpp at the fourth point and 312.2, 312.9 and 312.5 at the fifth (tt, ss, ff, the greater
output), as in run T3.

The block's own row amplitude_limit (signoff/taco.toml) holds every point at or below 288 mVpp,
the amplitude where OTA2's pair leaves saturation at ss, -40 C and ICTRL_max. Between the two
headroom sweeps of doc/ota.md on the extracted cells, +27.9 mV at 200 mVpp (run X2) and -35.0
mV at 400 mVpp (run X), the least vds - vdsat falls about linearly with the amplitude, since
the gate's peak rises by half of it: zero at 200 + 200 x 27.9 / 62.9 = 288.7 mVpp. The locked
amplitude row's 400 mVpp lies beyond that, so it cannot tell a limiter that holds the amplitude
from OTAs that clip. Against run T3's values the row is not met: the fourth and fifth points
read 291.0 and 312.2 mVpp at tt, 289.1 and 312.9 at ss, 289.3 and 312.4 at ff (the greater
output), the first three points 220.7 to 267.5 mVpp. It is listed as
`taco:spec:amplitude_limit`, with the late limiter (`miss:limiter:late`) as its cause.

![Frequency and amplitude against ICTRL](img/taco_tuning.png)

![Start-up at ss and 6 uA](img/taco_startup.png)

The plots are drawn by `doc/taco_plots.py` (`make taco-plots`) from run T3's values.csv and its
start-up waveform at ss and ICTRL_min; the grey lines are the limits of tuning_low,
tuning_high and amplitude. The five points of run T3 (MHz):

| Corner | 6 uA | 10.7 uA | 19.0 uA | 33.7 uA | 60 uA |
|---|---|---|---|---|---|
| tt | 21.72 | 36.95 | 60.48 | 96.91 | 153.14 |
| ss | 19.01 | 32.23 | 53.10 | 82.77 | 128.26 |
| ff | 24.88 | 41.83 | 68.99 | 111.69 | 177.26 |

The start-up bench's final amplitudes (OUTI/OUTQ, mVpp, run T3) are 233.5/245.5 at 6 uA and
301.0/312.2 at 60 uA at tt, 220.9/231.7 and 299.2/312.8 at ss, 240.8/252.6 and 302.5/312.4 at
ff.

Run T2, at 26 cycles a point, gave the same frequencies to within 0.2 % and the same rows at
tt and ff, but read the fourth point at ss as dead: its OUTI grew from 268.4 to 275.8 mVpp
between the two windows (2.7 %, against the 2 %). Run O, which started every point 120 mV
above VCM, read the same point as dead (266 to 276 mVpp, 3.6 % apart). At 36 cycles the point
settles at 276.3/289.1 mVpp and 82.77 MHz (run T3).

### The ss point at 33.7 uA run alone

Run T2 read the fourth point at ss as dead, and run S, the same deck restricted to that point,
settled at 295.1/308.0 mVpp and 81.0 MHz, against 276.2/289.1 mVpp and 82.8 MHz for the point
inside the five-point deck (run T3). That looked like two stable amplitudes chosen by the
start. It is not: run S was made in a copy of the run folder without a `.spiceinit` (the
project's, and the one signoff writes for its runs, both `set ngbehavior=hsa`), so ngspice
read the kit's models otherwise. The same copy reproduced run S to 0.1 mVpp and also moved
points 1 to 3 (point 1: 240.1 against 220.8 mVpp, 18.33 against 19.01 MHz). With the
`.spiceinit` in place the point run alone for 60 cycles (run A) gives the waveform of run T3's
fourth point window for window, and settles at 276.3/289.2 mVpp and 82.75 MHz from cycle 30 to
50. A deck run outside signoff must therefore carry a `.spiceinit`, as `analysis/limiter/probe.sh`
and the tests' decks do; run S's figures are void. Runs P and D were also made on copied
decks, and whether each carried a `.spiceinit` is not recorded, so their figures may be off
by as much; run F checks the faults of run P through signoff.

## THD at 80 MHz

`benches/thd.sp` trims ICTRL so that the oscillator runs at 80 MHz within 0.5 % and then takes
the spectrum of each output. Each run of the deck starts from the .ic at VCM, kicks OUTI by
135 mV (half of 270 mVpp) as the tuning bench does, and lasts 30 periods of 80 MHz at a step
of T/200. The deck measures OUTI's frequency from its rising crossings over the last 12
periods; outside the tolerance it sets the next run's ICTRL by a secant step of log f against
log ICTRL, the first step on a slope of 0.8 (the tuning bench gives 0.77 at ss to 0.84 at ff
between its points at 19 and 34 uA), and it stops after three steps. `analysis/thd.py` reads
the last run, takes each output's last 10 whole cycles between its own rising crossings,
samples them at 200 points a cycle and prints the amplitude, HD2, HD3 and THD (harmonics 2 to
9) of each output, then the trimmed frequency, ICTRL and the count of search steps. A run whose
frequency lies outside 80 MHz +-0.5 %, whose last two windows differ by more than 2 %, or that
does not oscillate prints 100 % for both outputs, so the row fails it. A window that is not a
whole number of cycles is refused.

Each corner starts from a current committed in `benches/thd_start.lib`, so a run needs no
search step while the design stands. A deck sees its corner only through the models, so the
bench is a signoff command bench: `benches/corner_run.tcl` writes each corner's deck from
signoff's header and netlist, that corner's section of the table and the deck, runs ngspice,
fails on a log line beginning with "Error" as signoff does for its own decks, and runs the post
script. A corner the table lacks fails.

| Corner | Run | ICTRL (uA) | f (MHz) | OUTI mVpp | OUTI THD, HD2, HD3 (%) | OUTQ mVpp | OUTQ THD, HD2, HD3 (%) |
|---|---|---|---|---|---|---|---|
| tt | TH | 26.7 | 80.030 | 266.9 | 4.75, 4.11, 2.35 | 280.0 | 3.50, 2.42, 2.53 |
| ss | TH | 32.3 | 80.094 | 273.4 | 5.54, 5.03, 2.29 | 286.1 | 3.36, 2.37, 2.37 |
| ff | TH | 22.7 | 80.347 | 260.4 | 4.66, 4.02, 2.32 | 273.8 | 3.87, 2.81, 2.65 |
| ss | TH2 | 32.25 | 79.999 | 273.2 | 5.53, 5.02, 2.29 | 286.0 | 3.36, 2.37, 2.37 |
| ff | TH2 | 22.58 | 79.989 | 260.2 | 4.65, 4.00, 2.33 | 273.6 | 3.88, 2.82, 2.65 |
| ss, full extraction | THF | 32.3 | 80.075 | 273.3 | 5.54, 5.03, 2.29 | 286.2 | 3.36, 2.37, 2.37 |

Row thd_80mhz (at most 3 % on each output) fails at every corner on both outputs, as the
review measured. At tt run TH reproduces the review's table of the fifth round (50 cycles, FFT
of the last 10 and 20) to 0.2 mVpp and 0.01 point of THD, HD2 and HD3 on both outputs, at 30
cycles. The full extraction at ss agrees with the view to 0.025 % in frequency, 0.011 % in
amplitude and 0.03 % in each harmonic figure. `make view-check` holds the two to 0.1 % in
frequency and 2 % in each harmonic figure; CI leaves that point out, since the full
extraction's run costs about 19 to 21 CPU-min (section "Bench minutes"). Run TH took 6.7 CPU-min at tt beside one other ngspice run and 11.3
and 12.2 at ss and ff beside four other runs; runs TH2 took 11.9 and 7.8. The start currents
of ss and ff are one step along each corner's slope from run TH's, and run TH2 lands within
0.02 % of 80 MHz with them.

### Where the distortion comes from

OUTQ is OTA2's current integrated on C2, so its harmonics are those of OTA2's current divided
by their order. OUTI is OTA1's current on C1, with OTA4, the limiter and the park switches on
the same node. Runs ER and ES measure each element's current into its node at tt with OUTI and
OUTQ driven, in ER by run TH's own record at 80.03 MHz and in ES by pure sines of its
fundamentals (259.5 and 272.5 mVpp) and DC levels (OUTI 0.8160 V, OUTQ 0.7769 V, VCM 0.8077
V). A current harmonic of order k gives a voltage harmonic k times smaller against the
fundamental, so each element's share of a node's HD2 is its second-harmonic current over
twice the node's fundamental current. In run ER an element driven by the other node is split
into what its fundamental gain passes on of that node's harmonics and the rest, its own.
Shares are in percent of the node's fundamental, taken along the node's total, so that they
add up:

| Element | ER: HD2 | ER: HD3 | ES: HD2 | ES: HD3 |
|---|---|---|---|---|
| OTA1, own | +5.11 | +3.69 | +5.04 | +3.52 |
| OTA1, passed on from OUTQ | -0.57 | -0.88 | 0 | 0 |
| OTA4 | +0.04 | -0.05 | +0.09 | -0.03 |
| limiter | -0.62 | -0.36 | -0.39 | -0.25 |
| park switches | -0.00 | -0.00 | +0.00 | -0.00 |
| OUTI, sum of the currents | 3.95 | 2.40 | 4.74 | 3.24 |
| OUTI, its own record (run TH) | 4.11 | 2.34 | | |
| OTA2, own | +3.68 | +3.30 | +4.01 | +3.45 |
| OTA2, passed on from OUTI | -0.71 | -0.78 | 0 | 0 |
| OUTQ, sum of the currents | 2.97 | 2.52 | 4.01 | 3.45 |
| OUTQ, its own record (run TH) | 2.42 | 2.53 | | |

The sums of run ER come within 0.16 point of OUTI's own HD2 and HD3 and of OUTQ's HD3; OUTQ's
HD2 sum is 0.55 point high, which the top cell's wiring on node 2, absent from these cells,
may carry. OTA2's output current at the measured amplitude carries HD2 5.93 % and HD3 7.56 %
of its fundamental on the oscillator's waveforms (run ER), and 8.00 % and 10.34 % on the pure
sines (run ES): what OUTI passes on cancels part of OTA2's own harmonics, and the same holds
for OTA1 on OUTQ.

OUTI's extra HD2 comes from OTA1. Its own second harmonic is 5.04 points of OUTI against
OTA2's 4.01 of OUTQ on the same sines, although its input swings only 5 % more (272.5 against
259.5 mVpp). The limiter lowers OUTI's HD2 by 0.4 to 0.6 point, OTA4 adds under 0.1 and the
park switches nothing. With the limiter's input open (run TO, 24.75 uA at 79.97 MHz, since the
open also takes the limiter's capacitance off node 1), OUTI reads 242.7 mVpp and 3.88 % THD
(HD2 3.18 %, HD3 2.22 %) and OUTQ 247.4 mVpp and 2.99 % (HD2 1.94 %, HD3 2.27 %): OUTI still
carries 1.24 points more HD2 than OUTQ, so the limiter is not its source. The cause is the DC
level of OTA1's input. OUTQ sits 30.8 mV below VCM and OUTI 8.3 mV above it, so OTA1's pair
runs 31 mV off balance and OTA2's 8 mV. Run EC drives the same sines centred on VCM: OTA1's
own HD2 falls from 5.04 to 1.42 points of OUTI (its HD3 stays at 3.80), OTA2's rises from 4.01
to 4.86 points of OUTQ, and the limiter's share turns from -0.39 to +0.69 point. The offsets
are set by the nodes' DC balance. Centred, OTA1 would pull 11.6 uA of DC out of node 1 and OTA2
6.6 uA out of node 2, the rectified part of their large-signal currents. The oscillator
settles where each OTA's DC output current is near zero (3.1 and -1.2 uA on run ER's
waveforms, beside -1.0 uA of the limiter and -0.2 uA of OTA4), so OUTQ sits 31 mV low to hold
OTA1's current at zero, and that offset adds OTA1's extra second harmonic. OTA1's output leads
its input by 90 degrees and OTA2's lags, so the output swing acting on each output device
may give the two OTAs second harmonics of opposite sense. That would explain why the two
rectify differently; the study can test it by holding each output at its DC level.

The amplitude is what sets both outputs' THD. Without the limiter, trimmed at 7 % less
ICTRL, OUTI and OUTQ fall by 24 and 33 mVpp and their THD by 0.87 and 0.51 point. The limiter
in place lowers neither the amplitude nor the distortion, since it acts late
(`miss:limiter:late`), and at
80 MHz the OTAs' compression sets the amplitude at 260 to 286 mVpp. If HD2 scales as the
amplitude and HD3 as its square, run TH's tt figures give OUTQ 3 % THD at about 246 mVpp of
fundamental and 2 % at 184, and OUTI 3 % at 177 and 2 % at 122 mVpp, below the amplitude row's
150. Lowering the amplitude alone therefore leaves OUTI short of 2 %, and OTA1's second
harmonic is the first lever on the OTA side. The amplitude-control study takes it from here
(cuarel: architecture, section 4.4).

## Planted faults

| Fault | Entry | Run | Result |
|---|---|---|---|
| OTA1's pair at half width | spec:tuning_high, `signoff/taco.toml` (in CI, on the view of its copy, the top point alone) | FH, G2 at tt, ss and ff; G and F on the full extraction | caught at all three: the top point stops oscillating, so f_high reads 0 MHz and the row fails; two points die at tt and ff and four at ss |
| limiter input open in the top cell | lvs:cuarel_taco, `signoff/taco.toml` | C, C2, G2 | caught by LVS |
| limiter input open in the top cell | spec:amplitude, `analysis/oscillator.toml` | G2 on its view at tt, ss and ff; G on the full extraction | not caught: 219.9 to 322.3 mVpp over every point of the three corners, inside 150 to 400 mVpp |
| limiter input open in the top cell | spec:amplitude_limit, `analysis/oscillator.toml` | G2 on its view at tt, ss and ff | not caught: the faulted oscillator reads up to 310.2, 297.2 and 322.3 mVpp at tt, ss and ff, above 288 mVpp, but the intact one already fails the row at the fourth and fifth points of every corner (runs C3 and T3); listed as `miss:fault:limiter_open_amplitude_limit` |
| wall cut between OTA1's tail rows TAIL4 and TAIL5 | the rule script on `build/blocks/cuarel_ota1.gds`, `signoff/taco.toml` | W | caught: "ring TAIL4 not closed: its hole also holds TAIL5/d1 of ring TAIL5" |

signoff simulates a view only where it matches the cell's schematic: for the half-width OTA1
and the open limiter it answered that `build/view/cuarel_taco.spice` "is not an extraction of
this cell", naming the halved pair (run C3) and the limiter's input on a net of its own (a
first try of run G2). Each
fault is therefore planted in the generators, so that the copy's schematic carries it too: the
half-width patch changes OTA1's entry in `blocks/otas.tcl`, which draws the layout and writes
the schematic, and the open-limiter patch leaves the limiter's input unconnected both in the
layout and in `cuarel::taco::spice`. The spec entries build with `make views cells taco-view`,
which copies the patched schematics over the committed ones in the copy, so the view, the
layout and the schematic agree there and only the oscillator's rows can tell. The LVS entry
builds with `make views taco-view` and holds the layout to the committed schematic, which
joins the limiter's input to OUTI. A half-width pair that LVS would have caught is thus
planted as a sizing error that LVS passes, which the oscillator's rows alone must catch.

In run G2 the half-width OTA1 read, on its own view, 213.5/233.2, 196.9/217.3 and 183.9/206.0
mVpp at the first three points at tt (22.1 to 64.4 MHz), with the fourth and fifth dead; at ss
only the first point lived (202.9/221.4 mVpp at 19.2 MHz); at ff the first three (229.5/250.2
to 201.8/226.5 mVpp). The open limiter read 221.4/226.0 to 304.6/310.2 mVpp at tt, 219.9/224.3
to 291.2/297.2 at ss and 225.4/230.3 to 316.1/322.3 at ff, with f_high at 154.5, 132.2 and
175.2 MHz against 153.2, 128.3 and 177.3 MHz for the intact view (run C3), the figures of run G
on the full extraction. The half-width fault runs in CI; the two amplitude entries of the open
limiter stay outside it (`make taco-osc-faults`), since neither can be caught today and each
costs three tuning runs.

Run G ran `make taco-osc-faults` on the final layout with patience 9 in
`analysis/oscillator.toml`, when the oscillator benches still ran on the full RC extraction. Each fault re-runs the tuning bench on its patched copy, two
corners at a time, and signoff then runs both benches on the unpatched copy (clean-spec).
The faults' own reports read tuning_high at 0 MHz at all three corners for OTA1 at half width,
which is caught, and the amplitude row met at 219.9 to 322.2 mVpp for the open limiter, which
is not (`miss:fault:limiter_open_amplitude`); the faults took 99 and 120 minutes beside the
crossings runs XS2 and XT. The clean run repeated run T3's tuning figures at every corner
(f_high 153.14, 128.26 and 177.26 MHz, no dead point) and its start-up figures at tt; its
start-up runs at ss and ff had not ended when this section was committed, so signoff's summary
line for run G is not recorded here, and the verdict above stands on each fault's own report
against the clean tuning runs. Run F, the same command with
signoff's 60-minute time-out, stopped both faults after tt and ss; its figures, read by
`python3 -m analysis.tuning --dir` on the run folders, are those of run G at those corners.

With OTA1 at half width the live points fall in amplitude as the frequency rises (ss: 203/221,
192/211 and 176/197 mVpp at the first three points), and the top point decays: at ss OUTI
reads 192, 109 and 79 mVpp in three windows of 10 cycles, at 138.3 MHz in the last; at tt 184,
121, 96 and 82 mVpp at 166.0 MHz; at ff 177, 149, 136 and 130 mVpp at 188.5 MHz, against 177.3
MHz for the intact top point (run T3). Equation (4) on the study's schematics predicted 139.3 MHz at
ss (doc/sizing.md), 0.7 % from the decaying frequency, and 138 MHz would pass tuning_high: the
fault is caught because the damping at the top goes negative, not by the frequency.

The half-width patch also sets the copy's tuning bench to its top point alone, since
tuning_high reads only that point, and every point starts from its own kick at VCM, so the top
point run alone is the same run as inside the five (the view check relies on the same fact).
Run FH built the patched copy as the entry does and ran its tuning bench: the top point read
dead at tt, ss and ff, so tuning_high read 0 MHz at each, as in run G2. The three runs took 6.7
minutes and 18.7 CPU-min beside four to seven other ngspice runs, against 14 minutes and 41.0
CPU-min for the five points in run C6.

The open limiter changes the amplitude little, because the drawn limiter does little in the
oscillator: with it, the three corners give 220.7 to 312.9 mVpp (run T3), and without it 219.9
to 322.2 mVpp (run G), about what the OTAs' own compression gives. Without it the frequency
rises by 2.9 to 6.0 % at the four lower points of every corner, which points to the limiter's
capacitance on node 1; at the top it moves by +3.0 % at ss (132.1 against 128.3 MHz), +0.8 %
at tt and -1.2 % at ff. Its DC edges sit at 50 to 87 mV (doc/limiter.md), but each rectifying
drain must swing by about a pfet threshold on the current beyond the reference, a few uA into
its 64 output gates and the layout's wiring, so it turns on too late in each cycle.
This is listed as `miss:limiter:late`, and the uncaught amplitude entry as
`miss:fault:limiter_open_amplitude`.

## Crossings

The limiter and bias benches ran once beyond the corners (run X). Every row holds with ss at
low R and C and with ff at high R and C. Two crossings break rows, and both are listed:

| Crossing | Row | Figure | Limit |
|---|---|---|---|
| ff, 125 C, 1.33 V | limiter_leak | 204 to 387 nA | at most 100 nA |
| ff, 125 C, 1.33 V | limiter_conductance | 5.4 to 15.3 uS | at most 2 uS |
| ss, -40 C | limiter_dead_low | 120 mV at 60 uA | at most 100 mV |
| ss, -40 C | bias_vcm | 0.762 V | at least 0.78 V |

Hot, the limiter's starved diodes leak enough to take about half of the damping at the
bottom of the range (`miss:limiter:crossings`). Cold, the two lvt diodes of the VCM divider
follow the threshold down, where the OTAs' window does not (`miss:bias:vcm_cold`); the sizing
study already found the cold ss corner short of headroom at 400 mVpp
(`miss:headroom:ss_cold_top`).

The oscillator's start-up bench ran on the full extraction at the two hardest crossings (run
XS, `signoff sim analysis/crossings_oscillator.toml startup --samples 0 --corner CORNER`), and
then at the other two (run XS2):

| Crossing | ICTRL | f (MHz) | OUTI, OUTQ (mVpp) | Result |
|---|---|---|---|---|
| ss, -40 C | 6 uA | 22.0 | 124.7, 130.7 | fails amplitude and settling: OUTI falls from 213 mVpp to 124.7 by 2 us, the last window 1.3 % below the one before |
| ss, -40 C | 60 uA | 140.8 | 171.1, 182.4 | inside 150 to 400 mVpp |
| ff, 125 C, 1.33 V | 6 uA | 26.2 | 214.2, 212.9 | met: settles in 0.147 us |
| ff, 125 C, 1.33 V | 60 uA | 174.1 | 292.5, 290.4 | met: settles in 0.023 us |
| ss, low R and C | 6 uA | 21.2 | 267.3, 284.8 | met: settles in 0.192 us (run XS2) |
| ss, low R and C | 60 uA | 144.8 | 361.5, 382.6 | met: settles in 0.033 us (run XS2) |
| ff, high R and C | 6 uA | 22.4 | 187.0, 194.3 | met: settles in 0.175 us (run XS2) |
| ff, high R and C | 60 uA | 155.1 | 234.0, 240.7 | met: settles in 0.026 us (run XS2) |

The figures are those of the last windows of 10 cycles in each waveform; the settling times
are the post script's. It stops at the first failing point, so it printed no settling time at
ss and -40 C. Hot, the limiter's leakage (run X) still leaves the start-up rows met. Cold and
at the bottom of the range the oscillator settles at 125 mVpp: the extracted OTAs leave a b/W0
of 0.022 there (`miss:damping:crossings`), which points to a loop that reaches zero net gain at
a smaller swing. It is listed as `miss:taco:ss_cold_amplitude`. With low R and C at ss the top
of the range settles at 382.6 mVpp on OUTQ, 17 mV inside the 400 mVpp of the amplitude row.

The tuning bench then ran at all four crossings (run XT, `signoff sim
analysis/crossings_oscillator.toml tuning --samples 0 --corner CORNER`), figures from its post
script:

| Crossing | f_low, f_high (MHz) | Dead points | Amplitude (mVpp) | Phase error (deg) | Idd at the top (mA) |
|---|---|---|---|---|---|
| ss, -40 C | 0, 0 | 4 | 144.1 to 151.2 at the one live point (97.5 MHz) | 0.18 at that point | 0.566 |
| ff, 125 C, 1.33 V | 26.17, 174.12 | 0 | 212.9 to 292.5 | 0.85 to 1.38 | 0.745 |
| ss, low R and C | 21.23, 144.79 | 0 | 267.3 to 382.7 | 0.35 to 0.58 | 0.656 |
| ff, high R and C | 22.40, 155.13 | 0 | 154.7 to 240.7 | 0.50 to 0.60 | 0.713 |

Three crossings meet every tuning row. With high R and C at ff the amplitude dips to
154.7/160.6 mVpp at the middle point (65.5 MHz), 4.7 mV above the row's 150 mVpp; with low R
and C at ss the top reaches 382.7 mVpp. At ss and -40 C every point starts from the tuning
deck's fixed .ic, the same at every corner, and falls: in its last 10-cycle window point 1 reads
126.2/132.5 mVpp at 22.0 MHz, point 3 126.1 to 123.4 mVpp between its last two windows, and
the top 169.7/180.8 mVpp at 138.0 MHz, each still moving more than the post script's 2 % a
window, so four of the five points count as dead and f_low and f_high read 0. The start-up
bench at the same crossing settles at 124.7 mVpp at ICTRL_min and 171.1 mVpp at ICTRL_max, so
the oscillation is sustained there, below the amplitude row at the bottom and with a damping
too weak to settle within the tuning bench's 36 cycles. This is the same fault as
`miss:taco:ss_cold_amplitude`, which now carries the tuning figures. Every crossing of
the oscillator has run on the full extraction, each break listed; the cold ss corner is the
one left to mend, by the damping of the extracted OTAs.

## Tail unit of two fingers

cuarel: architecture, section 9 names the tail's finger count as the lever on the
oscillator's CPU: 544 of the 674 devices of the extracted OTAs are tail fingers of 0.42 um.
The mirror generator now draws a row of one segment, as a tail row is, from units of one or
two fingers (doc/mirror.rst). Run N drew every NB-fed row of cuarel_taco from a unit of two
fingers of 0.84 / 0.5 um in place of four of 0.42 / 0.5 um, the same W, L and ratio: OTA1's
and OTA2's tails (64 units in 8 rows), OTA4's (one unit), the bias block's ICTRL diode (16
units) and the limiter's tail and reference rows (32 and 24 units), with the OTA benches'
bias stand-in as 128 fingers of 0.84 um. A unit of one finger of 1.68 um, section 9's
figure, would leave OTA4 a single finger, which the generator cannot draw: a row's fingers
pair up two to each drain strip. The layout of run N is clean in DRC, LVS and RC extraction.
Its first build shorted NB to VDD in the top cell, because the narrower limiter placed its NB
column against OTA4's VDD column where both run through channel 2; `blocks/taco.tcl` now
moves each block of the support row clear of the OTAs' rising VDD columns (`clear_of`, with
its tests), which leaves today's layout unchanged.

| | four fingers of 0.42 um (run C5) | two fingers of 0.84 um (run N) |
|---|---|---|
| devices in OTA1's schematic, in OTA4's | 324, 26 | 196, 24 |
| devices in the bias, in the limiter | 150, 424 | 118, 312 |
| area of OTA1 (um2) | 1065.8 | 802.6 |
| resistors of the RC extraction, of the view | 85,431, 33,086 | 63,206, 24,509 |
| OTAs' supply at ICTRL_max, tt / ss / ff (uA) | 372.2 / 347.8 / 384.1 | 376.8 / 367.5 / 385.3 |
| ota_range_low at ff, ota_range_high at ss (MHz) | 34.26, 160.30 | 34.23, 167.16 |
| ota_damping, least (ss) | 0.0529 | 0.0525 |
| ota_phase at tt (degrees) | 2.975 | 2.903 |
| ota_gm_top at ss, ota_gm_bottom at ff (uS) | 1431.5, 243.9 | 1490.3, 243.0 |
| ota_offset (mV) | 16.95 | 17.20 |
| ota_headroom_low, ota_headroom_high at ss (mV, at least 0) | 139.97, 9.54 | 138.93, **-1.14** |
| tuning, f at 6 and 60 uA at ss (MHz) | 19.02, 128.30 | 19.50, 133.92 |
| tuning, f at 6 and 60 uA at ff (MHz) | 24.89, 177.32 | 24.90, 179.72 |
| amplitude, every point (mVpp) | 220.6 to 312.9 | 227.8 to 319.3 |
| quadrature_error_range (degrees) | 0.094 to 0.795 | 0.128 to 0.833 |
| supply_current_top (mA) | 0.652 to 0.723 | 0.683 to 0.737 |
| settling at 6 uA, ss (us) | 0.210 | 0.197 |
| limiter_slope at ss (uS) | 253.8 | 309.3 |
| the top tuning point at ss alone (run B, CPU s) | 158.3 | 99.5 |
| `signoff run signoff/taco.toml` (CPU min) | 180.0 (run C5, beside the view check) | 108.3 (run N, alone) |

Every row of `signoff/taco.toml` holds on run N but ota_headroom_high, which falls to -1.14
mV at ss (the least vds - vdsat of OTA1 at the peak of a 400 mVpp swing at ICTRL_max), and
the planted faults are caught as before. The kit shifts the threshold at a corner by an amount that grows
as the instance's W falls (doc/ota.md, "Tail and bias against the kit's corners"); the
stand-in shifts with the tail, yet the three OTAs at ICTRL_max draw 2.5 % less at ss than at
tt with 0.84 um fingers, against 6.6 % less with 0.42 um fingers. At ss they thus draw 5.7 %
more than today, the pair's gate-source voltage rises and its source falls, and the margin
at the peak goes from 9.5 to -1.1 mV. The frequency at the top rises by the
same token, from 128.30 to 133.92 MHz at ss. Run N2 trimmed ICTRL_max by 5.4 %, to
227 uA at the OTAs (56.75 uA into cuarel_taco): every OTA row then holds, ota_headroom_high at
3.9 mV at ss (9.5 mV today) with the OTAs drawing 349.3 uA there, ota_gm_top 1437.6 uS, and
the top tuning point reads 149.53, 128.86 and 172.06 MHz at tt, ss and ff, 299.6/314.2 mVpp
at ss. The trim moves the datasheet's ICTRL range, and with it every bench and the crossings
of cuarel_taco, which were not rerun, and it leaves a thinner headroom than today's. Today's
tail of four fingers of 0.42 um therefore stays, as the issue asks where a row does not hold;
the generator's units of one and two fingers stay with their tests, for the trim to be taken
up with the time budget.

The lever is as section 9 expected: the top point costs 0.63 of today's CPU, and signoff's
whole run of `signoff/taco.toml` 0.60.

## Start-up hold

The start-up bench paid for its full length at every setting: 1 us plus 22 expected periods
after the enable edge, which at the top of the range is 16,000 steps of 71 ps, although the top
settles within 0.036 us. Section 9 names an end once the envelope has held as a lever, so the
deck now ends a setting once both outputs have held within 0.5 % over three windows of 10
expected periods (section "Benches"). Runs H0 and H ran the deck before and after that change
on the view, beside other runs; the figures are OUTI/OUTQ final amplitude (mVpp), settling
(us) and the length of the record after the enable edge (us).

| Corner, setting | H0 amplitude | H amplitude | H0 settling | H settling | H0 length | H length |
|---|---|---|---|---|---|---|
| tt, 6 uA | 233.51/245.46 | 233.49/245.44 | 0.183243 | 0.183244 | 2.100 | 1.600 |
| tt, 60 uA | 301.06/312.19 | 301.03/312.19 | 0.028196 | 0.028196 | 1.157 | 0.243 |
| ss, 6 uA | 220.88/231.69 | 220.87/231.70 | 0.210471 | 0.210472 | 2.100 | 2.100 |
| ss, 60 uA | 299.26/312.83 | 299.31/312.90 | 0.035874 | 0.035875 | 1.157 | 0.243 |
| ff, 6 uA | not ended | 240.77/252.57 | | 0.161181 | 2.100 | 1.600 |
| ff, 60 uA | not ended | 302.62/312.51 | | 0.024225 | 1.157 | 0.243 |

Run H0 at ff hit the bench's 45-minute time-out, sharing the 8 cores with up to eleven
ngspice runs; there
run T3 read 240.8/252.6 and 302.5/312.4 mVpp on the full extraction, and run C5 settling
times of 0.161 and 0.024 us on the view. Every amplitude of run H lies within 0.03 % of run
H0's (0.05 % of run T3's at ff), and every settling time within 1 ns.
At ss and 6 uA the swing settles slowly after its first overshoot (OUTI 225.0, 221.2 and
220.9 mVpp in the windows of 10 periods that start 0.5, 1.0 and 1.5 us after the edge), so the
three windows never held and that setting ran its whole length, as intended. The top of the
range ends at 0.243 us, a fifth of its old length, and the other bottoms at three quarters.
Run H took 17 minutes at tt and 20 at ss, and run H0 45 minutes at both; each shared the 8
cores with five to eleven ngspice runs in all, so the wall times compare only roughly. The CPU
of each phase in CI is in the next section.

Run XH ran the changed deck at the four crossings on the view (run XS and XS2 ran the old deck
on the full extraction):

| Crossing | 6 uA: amplitude, settling, length | 60 uA: amplitude, settling, length | Runs XS and XS2 |
|---|---|---|---|
| ss, -40 C | 124.6 mVpp on OUTI, below 150, after the whole 2.100 us; the post script fails it | 170.37/181.55, 0.0868, 0.743 (the post script on this setting's record alone) | 124.7/130.7 and 171.1/182.4 mVpp |
| ff, 125 C, 1.33 V | 214.17/212.92, 0.1467, 1.600 | 292.60/290.45, 0.0230, 0.243 | 214/213 and 292/290 mVpp, 0.147 and 0.023 us |
| ss, low R and C | 267.34/284.81, 0.1915, 1.700 | 361.61/382.65, 0.0334, 0.243 | 267.3/284.8 and 361.5/382.6 mVpp, 0.192 and 0.033 us |
| ff, high R and C | 186.95/194.21, 0.1751, 2.100 | 234.03/240.71, 0.0260, 0.271 | 187.0/194.3 and 234.0/240.7 mVpp, 0.175 and 0.026 us |

Each crossing but the top at ss and -40 C gives the old deck's figures to 0.1 %. At ss and
-40 C the bottom drifts as run XS found
and runs its whole length, and reads the same 124.6 mVpp (`miss:taco:ss_cold_amplitude`). Its
top still creeps there: OUTI reads 167.1, 168.4, 169.4, 169.9 and 170.3 mVpp in windows of 10
periods from 0.36 to 0.72 us, rising 0.8 % a window and slowing to 0.2 %, which the hold takes
as held at 0.743 us.
Run XW ran that setting for its whole length (`--at startup_hold=0`, which never holds): it
reads 171.13/182.43 mVpp and settles at 0.0868 us, so the early end reads the amplitude 0.45 %
and 0.49 % low and the settling time the same. This is the error the hold allows by design, a
drift of up to 0.25 % a window, and it bears on no row: the start-up rows judge the settling
time and the 150 to 400 mVpp window, and the amplitude rows are judged on the tuning bench.

Runs H, XH and XW were made with a first form of the hold whose `delete all`, which clears
the stops, also cleared the deck's save list, so that every transient kept every node of the
view. The figures do not depend on it: runs M and M2, the top setting at tt before and after
the save list was restored before each transient, read the same 301.034/312.193 mVpp and
0.0281958 us, at 1.14 against 0.70 GB and 411 against 367 CPU-s. The memory did matter: in
run C10 the three start-up runs held 1.5 GB each beside the three OTA runs of 5.9 GB, and the
OTA bench at ff was killed for memory. `tests/test_oscillator_decks.py` now requires a save
after every `delete all` before the transient.

## Bench minutes

The THD bench and limiter_df joined signoff's run in runs C13 and C14 (`.ci/run` on clean
clones, nothing beside them). Run C13 also held the THD point of the view check and ended
green in 3075 s (51.3 min), over the 45 minutes: the full extraction's THD run at ss took
21.3 CPU-min and ended last, 51 minutes in. Run C14 leaves that point to `make view-check`
outside CI and runs the corner benches' ngspice at nice 10, so that the tuning runs keep their
cores. It ended green in 2669 s (44.5 min), signoff-taco 2623 s and 269.0 CPU-min, the view
check 1268 s and 37.1 CPU-min, 31 s inside the 45 minutes. Run C15, the same code, ended
green in 2990 s (49.8 min): signoff-taco took 2605 s, and the view check's start-up run on the
full extraction, at nice 19 from 1606 s, ended last at 2987 s. The view check waits for the
OTA and the headroom runs to end, although only the OTA runs hold 5.5 to 5.8 GB (the headroom
runs hold 0.78 GB), so it starts about 9 minutes later than the memory needs. Each ngspice
process's CPU, sampled every 5 s from /proc:

| Phase | Runs | CPU min (run C14) | Wall (run C14) | CPU min (run C13) |
|---|---|---|---|---|
| OTA and headroom benches | 6 | 50.2 | OTA to 919 s, headroom 892 to 1378 s | 49.9 |
| limiter and bias benches | 6 | 17.8 | 1145 to 1674 s | 16.6 |
| limiter_df, 100 mV, 1 MHz and each end's frequency | 3 | 15.2 | 1350 to 1980 s | 14.7 |
| tuning, 5 points a corner, 26 cycles a point | 3 | 80.5 | 61 to 2064 s | 77.9 |
| start-up, two settings a corner, with the hold | 3 | 45.5 | 61 to 1344 s | 40.0 |
| THD, one run a corner from the committed start currents | 3 | 36.2 | 61 to 2273 s | 36.4 |
| faults: the half-width OTA1's top point at 3 corners on its own view, and the rest | 3 | 16.8 | 2314 to 2670 s | 15.5 |
| view check, tuning and start-up on the view and the full extraction | 4 | 36.1 | 1550 to 2650 s | 36.8 |
| view check, THD on the full extraction at ss | 1 | outside CI | | 21.3 |

The THD runs, at nice 10, ran mostly after the start-up runs and ended 3.5 minutes after the
tuning runs. signoff starts the faults only when every bench has ended, so the THD runs and
then the faults set the critical path, and signoff's run took 80 s longer than in run C13,
where the THD runs ended 14 minutes before the tuning runs. The time gained in run C14 is the
view check's THD point; a milder nice, which would end the THD runs just before the tuning
runs, is not measured yet. The THD bench's 36 CPU-min are three times section 9's
10 a corner for its window, since each of its runs is 30 periods at T/200 on a view that costs
about 1 CPU-s a simulated ns (6.7 CPU-min at tt beside one other run, run TH). Shorter runs do not hold at
ss: cut at 26 periods run TH2's record reads 5.47 % and 80.12 MHz against 5.53 % and 80.00
MHz, and at 24 the last two windows differ by 2.5 %. CI now stands at about 320 CPU-min,
beyond section 9's 300, and at 44.5 to 49.8 minutes. The least available memory was 0.90 GB in run
C14 and 1.14 GB in run C13, against 2.8 GB in run C12: the three THD runs hold 0.7 GB each
and start with the three OTA runs of 5.5 to 5.8 GB. The levers of section 9 (the tail unit of
two fingers, the limiter's device count) come with the redesigned layout.

Run C11, `.ci/run` on a clean clone of commit 602a258 with the start-up hold and the
half-width fault's top point, ended green in 2195 s (36.6 min) on 8 cores, with 230.8 CPU-min
by the test script's steps (signoff-taco 2155 s and 184.6 CPU-min, the view check 904 s and
35.6 CPU-min). Run M's base-tree start-up run (10.5 CPU-min) shared its first 5 minutes, and
the least available memory was 2.3 GB, with the three OTA runs at 5.9 GB each. Run C12, on
commit 6d83b3a with nothing beside it, ended green in 2235 s (37.3 min; signoff-taco 2198 s
and 191.1 CPU-min, faults 318 s), with the start-up bench's figures of run H to 0.02 % and the
least available memory 2.8 GB. Each ngspice
process's CPU was sampled every 2 s from /proc, as in run C6:

| Phase | Runs | CPU min (run C11) | Wall (run C11) | CPU min (run C6) |
|---|---|---|---|---|
| OTA and headroom benches | 6 | 45.4 | 15.7 to 16.2 and 9.0 to 9.6 min | 23.7 |
| limiter and bias benches | 6 | 15.8 | 5.6 to 9.0 min after the headroom runs | 8.9 |
| tuning, 5 points a corner, 26 cycles a point | 3 | 69.2 | 30.0 min | 45.4 |
| start-up, two settings a corner, with the hold | 3 | 36.6 | 17.7 to 20.0 min | 64.6 |
| faults: the half-width OTA1 (its top point at 3 corners on its own view), the spacing, the open limiter's LVS, the cut tail wall | 3 | 12.7 | 346 s, after the tuning runs | 41.0 |
| view check, 4 runs | 4 | 34.9 | 13.8 min, from the end of the OTA runs | 20.7 |

The same decks cost more CPU in this hour: the tuning bench, unchanged since run C6, took 1.52
times its CPU, and the OTA and headroom runs 1.9 times. At the tuning bench's ratio the start-up bench costs
0.37 of its CPU in run C6 and the half-width fault 0.20, about 24 and 8 CPU-min of run C6's
hour. The critical path is now the tuning runs (30 min here, 19 min in run C6) and then the
fault's three top points (6 min). The start-up runs end before the tuning runs and are off
that path.

With these two levers today's CI comes to about 143 CPU-min at run C6's rates, and the
projection of the table below to about 640 CPU-min, still above section 9's 300. The tail
unit of two fingers (0.6) and quad at 16 cycles an end (0.8) would bring it to about 340
CPU-min. Section 9 measures the limiter's device count on the redesigned layout before the
quad bench moves into CI, and the quad issue names the short form if the total stays above 300
CPU-min.

Runs C9 and C10 ran the first form of the hold (section "Start-up hold"). In run C9 the OTA
bench at ss was killed for memory beside runs XW and H0's rerun at ff. In run C10, with nothing
beside it, the OTA bench at ff was killed, since each start-up run held 1.5 GB. signoff's faults
in run C9 were caught in 361 s, with 12.5 CPU-min for the half-width fault's three top points.

### Run C6, before the hold

Run C6, `.ci/run` on a clean clone of commit d7d940b, ended green in 2434 s (40.6 min) on 8
cores; run C5, on commit e28712d with the same benches, in 2398 s, and run C7, on commit
ceb2384 with nothing beside it, in 2213 s (signoff-taco 2185 s and 168.8 CPU-min), and run
C8, on commit e9af297 alone, in 2556 s (signoff-taco 2530 s and 184.6 CPU-min): the same work
ends 37 to 43 minutes apart from run to run, 2.4 minutes inside the 45 at the slowest. The test script's steps of
run C6 (`build/steps`; CPU from bash's `times`, the step's own and its children's):

| Step | Wall s | CPU min |
|---|---|---|
| build (`make views taco-view`) | 14 | 0.5 |
| signoff-taco (`signoff run -j 12 signoff/taco.toml`, in the background) | 2407 | 187.1 |
| view-check (from the end of taco's OTA runs) | 724 | 21.2 |
| tcltest | 26 | 0.4 |
| pytest | 352 | 4.3 |
| rules | 4 | 0.0 |
| signoff-prims | 74 | 2.1 |
| mim-value | 1 | 0.0 |
| study | 21 | 0.7 |
| total | 2434 | 216.3 |

Inside signoff-taco, DRC, LVS and RC extraction took 30 s, the benches 1554 s and the
planted faults 851 s. signoff started all twelve bench runs at once; each ngspice process's
CPU (sampled every 5 s from /proc, so a process's last 5 s and the bias runs of a few seconds
are missed) and wall, beside section 9's table:

| Phase | Runs | CPU min (run C6) | Wall (run C6) | Section 9, CPU min |
|---|---|---|---|---|
| build, tcltest, pytest, rules, primitives, mim-value, study | - | 8.0 | - | |
| OTA and headroom benches | 6 | 23.7 | 516 to 572 s and 228 to 246 s | 34 with the row above |
| limiter and bias benches | 6 | 8.9 | 225 to 360 s after the headroom runs | - |
| tuning, 5 points a corner, 26 cycles a point | 3 | 45.4 | 1129 to 1141 s | 20 (15 cycles a point) |
| start-up, two settings a corner | 3 | 64.6 | 1494 to 1550 s | 30 |
| faults: the half-width OTA1 (tuning at 3 corners on its own view), the spacing, the open limiter's LVS, the cut tail wall | 3 | 41.0 | 851 s, after the start-up runs | 45 (with the open limiter's tuning) |
| view check, 4 runs | 4 | 20.7 | 724 s | 6 |
| signoff's own work: DRC, LVS, extraction, the faults' builds | - | 4.0 | 30 s and in the faults | |
| total | | 216.3 | 40.6 min | about 320 with every bench of release 2 |

The two oscillator benches cost 2.3 and 2.2 times section 9's figures: 1.31 times its
CPU per tuning cycle at 26 cycles a point, and the start-up runs as section 9 counted them.
Section 9 rated the view at 0.33 CPU-s per simulated ns at the top of the range at ss; the
view of 0.03 % costs 0.79 (run B: 158.3 CPU-s for the top point, about 11 s of it the deck's
load, over 186 ns), because it holds twice the resistors of the 1 % view and cuarel_taco's
extraction carries the bias, the limiter and the wiring beside the OTAs and the array of
section 10's figure. The critical path is the start-up runs (26 min) and then the half-width
fault's tuning runs (14 min); the view check runs beside them.

The benches not yet built, projected from these rates:

| Phase | Section 9, CPU min | Projected, CPU min | Ground |
|---|---|---|---|
| quad, 30 samples x 3 corners, both ends | 125 | 387 | run Q: 4.3 CPU-min a sample at 20 cycles an end (1546 CPU-s for six samples, three at a time beside run C3); 13 cycles read a false dead end (run V) |
| thd, 3 corners | 20 | 26 | section 9's figure at the tuning bench's ratio, 1.31 |
| supply_step, 3 corners | 30 | 65 | section 9's figure at the start-up bench's ratio, 2.15 |
| pnoise, tt (stretch) | 10 | 22 | as supply_step |
| total with today's CI | about 320 | about 716 | |

About 716 CPU-min on 8 cores is at least 90 wall minutes, twice the 45-minute target: item 4
of the issue is not met, and the quad row stays outside CI (`taco:spec:quadrature_error` on
signoff/pending). The levers, with what each gives:

- the tail unit of two fingers (section "Tail unit of two fingers", run N): every oscillator
  run at about 0.6 of its CPU (tuning 26.6, start-up 39.5, faults 24.1, OTA and headroom
  9.9, limiter 4.8 CPU-min; signoff's whole run 1400 s alone on 8 cores, without the view
  check beside it), about 430 CPU-min and 54 wall minutes for the projection with the rest
  at 0.6; it costs ota_headroom_high at ss until ICTRL_max is trimmed;
- quad at fewer cycles from a closer .ic: 13 cycles an end read a false dead end at tt and
  ICTRL_min, 16 and 20 cycles came within 0.023 and 0.010 degree of 36 (run V), so 16
  cycles would take about 0.8 of the quad's CPU;
- the start-up bench, the critical path, from rest for 1 us plus 22 periods at each end,
  where the rows ask only its settling and final amplitude (taken since, section "Start-up
  hold"; run C11 above).

Run Q's two samples at each corner met the 4 degrees at both ends: 0.887/0.200 and
0.324/0.176 degree at tt (ICTRL_min/ICTRL_max), 0.776/0.059 and 0.440/0.362 at ss,
0.772/0.266 and 0.041/0.180 at ff.
