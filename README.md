# cuarel

cuarel is a library of layout primitives for high-frequency OTA-C circuits on SKY130 at a
1.4 V supply. The primitives are drawn by Magic Tcl generators, each of which writes the
layout and a SPICE view from the same finger pattern. The library is proven on a
Linares-Barranco quadrature OTA-C oscillator (40 to 120 MHz) that will later tune gm-C
filters beside it.

Release 1, the primitives, is closed. The differential pair generator (`gen/pair.tcl`)
draws interdigitated and common-centroid pairs of nfet_01v8_lvt, nfet_01v8 or pfet_01v8 with
dummies, tied by substrate tap strips or by a guard ring. The mirror generator
(`gen/mirror.tcl`) draws a binary-weighted current-mirror array, a diode unit and segments
of 1, 2, 4, ... units in one ringed row with every segment centred, and an optional base
segment on its own drain. The MiM generator (`gen/mim.tcl`) draws arrays of cap_mim_m3_1
units in two interleaved groups of equal count, with an optional ring of dummy units. The
ring generator (`gen/ring.tcl`) draws closed ptap rings and ntap rings in an n-well. The
layout rule script (`rules/check.py`, KLayout Python) checks on the GDS that every ring is
closed around its devices and that every row of gates ends in the dummies its cell name
declares. A block (the OTAs, the limiter, the bias, cuarel_taco) is judged by the ring list
that its generator writes beside its GDS: each listed ring must be one hole of the tap holding
exactly its listed devices, so a cut wall between two stacked rows fails. The size sweeps are in `tests/cases/pairs.tcl`, `mirrors.tcl`, `mims.tcl` and
`rings.tcl`, and the datasheet is `doc/primitives.md`. What is not built or not met yet is
listed in `signoff/pending`.

Release 2 starts with the sizing of the oscillator's OTAs, on hand-written schematics in
`analysis/cells`. `analysis/eq4.py` codes CMOS OTA-C High-Frequency Sinusoidal Oscillators,
Section IV, equation (4), with the damping b and the quadrature error phi, and
`analysis/sizing.py` feeds it from the OTA benches and checks it against a transient of the
schematic oscillator. The study, its headroom answer at 1.4 V and its figures are in
`doc/sizing.md`.

The OTA generator (`blocks/ota.tcl`) draws the oscillator's three transconductors from the
primitives: an interdigitated nfet_01v8_lvt pair, a pfet_01v8 1:1 mirror and a tail of mirror
rows without a diode, each in its own guard ring, wired on metal2 and metal3. It writes
`cuarel_ota1`, `cuarel_ota2` and `cuarel_ota4` (a tail of 1/64 of OTA1's) from
`blocks/otas.tcl`, with a flat SPICE view of each in `cells/`. `signoff/taco.toml` signs them
off on their RC extraction, with the OTA rows that the sizing study set. The datasheet is
`doc/ota.md`.

The limiter (`blocks/limiter.tcl`, `cuarel_limiter`) is a dead-zone nonlinear resistor from
OUTI to VCM built from an nfet_01v8_lvt pair, mirror rows of the OTA's tail unit and pfet
rectifier mirrors, sized on the extracted OTAs in `doc/limiter.md`. The bias
(`blocks/bias.tcl`, `cuarel_bias`) holds the ICTRL diode of 16 tail units, the enable
switches and the VCM divider with its decoupling. The oscillator (`blocks/taco.tcl`,
`cuarel_taco`) places the three OTAs, the C1 and C2 array, the limiter, the bias and two pfet
park switches in one cell, wired through metal2 channels. `signoff/taco.toml` signs off all of
them on their RC extraction, with the limiter's and the bias's own rows. The tuning and
start-up benches (`benches/tuning.sp`, `benches/startup.sp`, post scripts `analysis/tuning.py`
and `analysis/startup.py`) run in CI with the rest of `signoff/taco.toml`, on a simulation
view of cuarel_taco reduced from signoff's own RC extraction of the same build (`make
taco-view`, `analysis/view.py`): a resistor is dropped where its conductance is below 0.03% of
the total at both its nodes and the nodes stay joined without it, and every device and
capacitor is kept. The view is made again from the tree on every call, so a planted fault's
copy simulates its own layout; `make view-check` holds the view against the full extraction
at one point of each bench (`analysis/viewcheck.py`), and `make taco-full` runs the benches
on the full extraction. signoff's RC extraction of cuarel_taco is not the same netlist from
run to run (85,404 to 85,431 resistors over three runs of one build, numbered differently),
so the view and the full extraction of a check come from two extractions; their figures
agree within the check's tolerances (`doc/taco.md`). The THD bench (`benches/thd.sp`, post
script `analysis/thd.py`) trims ICTRL to 80 MHz by a secant search from a start current of
each corner (`benches/thd_start.lib`) and takes the THD of each output from the spectrum of
its last 10 cycles. It and the limiter's describing-function bench (`benches/limiter_df.sp`,
`analysis/limiter_df.py`) need figures of their own corner, which a deck cannot see, so they
run as signoff command benches through `benches/corner_run.tcl`, which writes each corner's
deck with that corner's section of the bench's table. The quad bench (`benches/quad.sp`,
`analysis/quad.py`) runs each mismatch sample at both ends of the range, outside CI
(`analysis/quad.toml`). The oscillator's figures and datasheet are in `doc/taco.md`.

## Use

| command | what it does |
|---|---|
| `make` | draws every swept instance and the OTAs, runs the layout rule script, `signoff run signoff/prims.toml` and `signoff run signoff/taco.toml` |
| `make taco` | the simulation view, then `signoff run signoff/taco.toml`: DRC, LVS and extraction of the OTAs, the limiter, the bias and cuarel_taco, the OTA, limiter (DC curve and describing function) and bias benches at tt, ss and ff on the extraction, the tuning, start-up and THD benches on cuarel_taco's simulation view, and the pair spacing, cut tail wall, open limiter (LVS) and OTA1 half-width faults |
| `make ota-report` | the OTA benches on the generated schematics, and tables of schematic against extraction from the last `make taco` |
| `make crossings-taco` | the OTA, limiter and bias benches on the extraction once beyond the corners (outside CI) |
| `make taco-view` | signoff's RC extraction of every cell of `signoff/taco.toml` (its pex check) and the simulation view of cuarel_taco from it, `build/view/cuarel_taco.spice` |
| `make taco-osc` | the tuning, start-up and THD benches of cuarel_taco on its simulation view at tt, ss and ff, without the rest of the sign-off |
| `make view-check` | the view against the full RC extraction at the top tuning point, the start-up at ICTRL_min and the THD bench, at ss; reads the view of the last `make taco-view` |
| `make taco-full` | the tuning, start-up and THD benches on the full RC extraction (outside CI, before a release) |
| `make taco-osc-faults` | the planted faults that the oscillator rows do not catch today, the open limiter against the amplitude rows (`analysis/oscillator.toml`, outside CI) |
| `make taco-quad-sample`, `make taco-quad` | the quad bench at tt, ss and ff for two mismatch samples, or for the row's 30 (outside CI) |
| `signoff sim analysis/crossings_oscillator.toml BENCH --samples 0 --corner NAME` | the oscillator's tuning or start-up bench on the simulation view at one corner beyond the specification (outside CI; `-D taco_view=` for the full extraction) |
| `make taco-plots` | the plots of `doc/taco.md` from the last `make taco` |
| `make rules` | runs the layout rule script on the GDS of every swept instance and every block |
| `make test` | builds every layout and netlist, runs the tcltest and pytest suites, the layout rule script, the whole sign-off, the view check, the mim_value stand-in and the sizing study, prints each step's wall and CPU time, and ends with `N passed, N failed`; taco's sign-off and the view check run in the background beside the other steps |
| `make cells` | copies freshly built SPICE views, the cell list and the pair, mirror and MiM testbenches over the committed ones |
| `make mim-value` | the stand-in for the mim_value row (see `signoff/pending`), on the last sign-off run |
| `make study` | runs the sizing study's benches at tt, ss and ff and `analysis/sizing.py` on them |
| `make crossings` | runs the pair, mirror and MiM benches once beyond the corners (outside CI) |
| `make crossings-study` | runs the sizing study's benches once beyond the corners (outside CI) |
| `make pictures` | draws the datasheet pictures in `doc/img` from the built GDS |
| `make venv` | the project's Python packages in `build/venv` (every target that needs them makes it first) |
| `bash .ci/run` | what CI runs: checks the tools, runs `make venv` and `make test`, prints `signoff/pending` |

Generated files carry their generator in their first line. `cells/*.spice` come from
`cuarel::pair::spice`, `cuarel::mirror::spice`, `cuarel::mim::spice`,
`cuarel::ring::spice`, `cuarel::ota::spice`, `cuarel::limiter::spice`, `cuarel::bias::spice`
and `cuarel::taco::spice`; `signoff/prims.cells.toml` and the testbenches `benches/pair.sp`,
`benches/mirror.sp` and `benches/mim.sp` come from `gen/sweep.tcl`. The sign-off's rebuilt
check holds each of them equal to a fresh build. The pictures in `doc/img` come from
`doc/render.py` (layouts) and `doc/taco_plots.py` (oscillator plots) and name their generator
in a PNG text chunk.

## Tools

The project needs `signoff` (the sign-off command of this machine), Magic 8.3, netgen,
ngspice 45, KLayout, tclsh with tcltest, and the sky130A PDK in `$PDK_ROOT`. Only a run
whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is listed in `signoff/pending`.

Python is used for hand analysis, the layout rule script, the benches' post scripts and
tests, with the standard library, numpy, matplotlib (datasheet plots) and KLayout's `klayout.db`
module. `make venv`, which every target that runs Python asks for first, installs pytest,
klayout 0.30.12, numpy 2.4.6 and matplotlib 3.11.2 from PyPI into `build/venv`, and the
Makefile puts that venv first on PATH for every recipe, so signoff's post scripts run on it
too. `make` and `make test` therefore work from a fresh clone with no Python packages
installed. Every package the project uses is served by the machine's registries, so none was
replaced.

`.spiceinit` sets `ngbehavior=hsa`, which the kit's combined models need, and runs ngspice
on one thread. `signoff/taco.toml` selects ngspice's KLU solver, which finds the operating
point of the RC-extracted OTAs several times faster than the default sparse solver.
