# cuarel

cuarel is a library of layout primitives for high-frequency OTA-C circuits on SKY130 at a
1.4 V supply. The primitives are drawn by Magic Tcl generators, each of which writes the
layout and a SPICE view from the same finger pattern. The library is proven on a
Linares-Barranco quadrature OTA-C oscillator (40 to 120 MHz) that will later tune gm-C
filters beside it.

Release 1 is under way. The differential pair generator (`gen/pair.tcl`) draws
interdigitated and common-centroid pairs of nfet_01v8_lvt or nfet_01v8 with dummies and
substrate taps. Every instance of the size sweep in `tests/cases/pairs.tcl` is signed off.
The mirror array, MiM array, guard rings and the layout rule script follow. What is not
built or not met yet is listed in `signoff/pending`.

## Use

| command | what it does |
|---|---|
| `make` | draws every swept instance and runs `signoff run signoff/prims.toml` |
| `make test` | builds every layout and netlist, runs the tcltest and pytest suites and the whole sign-off, and ends with `N passed, N failed` |
| `make cells` | copies freshly built SPICE views, the cell list and the capacitance testbench over the committed ones |
| `bash .ci/run` | what CI runs: installs the Python packages, runs `make test`, prints `signoff/pending` |

Generated files carry their generator in their first line. `cells/*.spice` come from
`cuarel::pair::spice`; `signoff/pairs.cells.toml` and `benches/pair.sp` come from
`gen/sweep.tcl`. The sign-off's rebuilt check holds each of them equal to a fresh build.

## Tools

The project needs `signoff` (the sign-off command of this machine), Magic 8.3, netgen,
ngspice 45, KLayout, tclsh with tcltest, and the sky130A PDK in `$PDK_ROOT`. Only a run
whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is listed in `signoff/pending`.

Python is used for hand analysis and tests only, with the standard library so far.
`.ci/run` installs pytest from PyPI into `build/venv`. numpy and scipy will be installed
the same way once an analysis script imports them. Every package the project uses is
served by the machine's registries, so none was replaced.

`.spiceinit` sets `ngbehavior=hsa`, which the kit's combined models need, and runs ngspice
on one thread.
