# cuarel: build every layout and netlist from source and sign it off

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC   := magic -dnull -noconsole -rcfile $(MAGICRC) </dev/null
VENV    ?= $(abspath build/venv)
PYTHON  ?= $(VENV)/bin/python
CASES   := tests/cases/pairs.tcl tests/cases/mirrors.tcl tests/cases/mims.tcl tests/cases/rings.tcl

.PHONY: venv all prims taco taco-view taco-full taco-osc taco-osc-faults view-check taco-quad-sample taco-quad taco-plots ota-report rules views cells unit unit-tcl unit-py test crossings pictures mim-value study crossings-study crossings-taco clean

all: prims taco

# PYTHON PACKAGES
# Every recipe finds the venv's python3 first on PATH, as signoff runs the benches' post
# scripts and the faults' scripts as `python3`. VENV is exported as an absolute path, so that
# the builds of signoff's fault copies use this venv and install nothing of their own.
export VENV
export PATH := $(VENV)/bin:$(PATH)
PACKAGES := pytest==8.4.2 klayout==0.30.12 numpy==2.4.6 matplotlib==3.11.2

venv:
	@[ "$$(cat $(VENV)/packages 2>/dev/null)" = "$(PACKAGES)" ] || { \
		{ [ -x $(VENV)/bin/python ] || python3 -m venv $(VENV); } && \
		$(VENV)/bin/pip install --quiet --disable-pip-version-check $(PACKAGES) && \
		echo "$(PACKAGES)" > $(VENV)/packages; }

# LAYOUTS AND VIEWS
build/stamp.mag: gen/*.tcl $(CASES)
	rm -rf build/mag build/cells build/gds
	$(MAGIC) gen/build.tcl
	touch $@

# The OTAs draw their own primitives into build/mag, after the sweep has emptied it.
build/stamp.blocks: build/stamp.mag blocks/*.tcl
	$(MAGIC) blocks/build.tcl
	touch $@

build/views/pair.sp build/views/mirror.sp build/views/mim.sp build/views/prims.cells.toml: gen/*.tcl $(CASES)
	tclsh gen/sweep.tcl build/views

views: build/stamp.mag build/stamp.blocks build/views/pair.sp build/views/mirror.sp build/views/mim.sp

# Copies freshly built views over the committed ones; signoff's rebuilt check holds them equal.
cells: views
	rm -f cells/*.spice
	cp build/cells/*.spice cells/
	cp build/views/prims.cells.toml signoff/prims.cells.toml
	cp build/views/pair.sp benches/pair.sp
	cp build/views/mirror.sp benches/mirror.sp
	cp build/views/mim.sp benches/mim.sp

# SIMULATION VIEW of cuarel_taco (analysis/view.py), from signoff's full RC extraction of the
# tree it stands in; made again on every call, so that a fault's copy simulates its own layout.
# It reads the pex check's netlist because `signoff extract` writes nothing for a layout that
# does not match its schematic, as a planted fault's copy may not.
VIEW := build/view/cuarel_taco.spice
taco-view: views venv
	signoff run signoff/taco.toml --only pex -D taco_view= --out build/view/pex
	$(PYTHON) -m analysis.view build/view/pex/netlists/cuarel_taco.spice \
		build/view/pex/cells/cuarel_taco/layout.gds $(VIEW)

# LAYOUT RULES AND SIGN-OFF
# Every primitive by its name's ring rule, every block by the ring list beside its GDS
rules: views venv
	$(PYTHON) rules/check.py build/gds/*.gds build/blocks/*.gds

prims: rules
	signoff run signoff/prims.toml

taco: taco-view
	signoff run signoff/taco.toml

# The oscillator benches on the simulation view at tt, ss and ff, as `make taco` runs them,
# without the rest of the sign-off. A missed row is kept in the run and fails the target.
OSC := build/oscillator
taco-osc: taco-view
	signoff sim signoff/taco.toml tuning startup thd --samples 0 --out $(OSC)

# The planted faults that the oscillator rows do not catch today (analysis/oscillator.toml)
taco-osc-faults: taco-view
	signoff run analysis/oscillator.toml --only faults --out build/oscillator_faults

# The same benches on the full RC extraction, before a release
taco-full: views venv
	signoff sim signoff/taco.toml tuning startup thd --samples 0 -D taco_view= --out build/oscillator_full

# The view held against the extraction it was reduced from, at one point of each bench kind:
# the top tuning point, the start-up at ICTRL_min and the THD bench, at ss (analysis/viewcheck.py).
# The source is the pex check's netlist that `make taco-view` reduced, since signoff's extraction
# is not one netlist from run to run and a fresh one may differ from it by more than the
# tolerance (run V of doc/taco.md). The runs go side by side, one for each bench and netlist, as
# signoff refuses a parameter that a deck does not use. Their exit status is not the verdict,
# since the top point misses amplitude_limit and the THD bench thd_80mhz on both
# (signoff/pending); a run that fails to write its figures fails the comparison. It reads the
# view of the last `make taco-view` and does not make it again, as the test script runs it
# beside signoff's run on that view. CHECK_BENCHES chooses the benches; the test script leaves
# out the THD point, whose full extraction costs about 19 CPU-min (doc/taco.md, Bench minutes).
CHECK := build/viewcheck
SOURCE := build/view/pex/netlists/cuarel_taco.spice
CHECK_AT_tuning := --at tuning_first=5 --at tuning_last=5
CHECK_AT_startup := --at startup_first=1 --at startup_last=1
CHECK_BENCHES ?= tuning startup thd
view-check: venv
	rm -rf $(CHECK)
	for bench in $(CHECK_BENCHES); do \
		for netlist in view full; do \
			flags="$$( [ $$netlist = full ] && echo '-D taco_view=$(SOURCE)' )"; \
			case $$bench in tuning) at="$(CHECK_AT_tuning)" ;; startup) at="$(CHECK_AT_startup)" ;; *) at= ;; esac; \
			signoff sim signoff/taco.toml $$bench --corner ss --samples 0 $$at -j 1 $$flags \
				--out $(CHECK)/$$bench.$$netlist > $(CHECK).$$bench.$$netlist.log 2>&1 & \
		done; \
	done; \
	wait
	status=0; for bench in $(CHECK_BENCHES); do \
		$(PYTHON) -m analysis.viewcheck $(CHECK)/$$bench.view/spec/$$bench/ss* \
			$(CHECK)/$$bench.full/spec/$$bench/ss* || status=1; \
	done; \
	[ $$status -eq 0 ] || tail -n 20 $(CHECK).*.log; exit $$status

# The quad bench at each corner for two mismatch samples, the fewest that signoff sim draws
# (each run is one sample), and for the row's 30
taco-quad-sample: taco-view
	signoff sim analysis/quad.toml quad --samples 2 --out build/quad_sample

taco-quad: taco-view
	signoff sim analysis/quad.toml quad --samples 30 --out build/quad

# Datasheet plots of doc/taco.md from the last `make taco`
SIGNED := build/signoff/taco
taco-plots: venv
	$(PYTHON) doc/taco_plots.py $(SIGNED)/spec/values.csv $(SIGNED)/spec/startup/ss/startup_1.dat doc/img

# The OTA benches on the generated schematics, against the extraction of the last `make taco`.
# The schematics carry no junctions or wiring and miss the damping row, which signoff sim
# reports with exit 1; only a run that fails outright stops the report.
OTA := build/ota
ota-report: taco-view
	signoff sim signoff/taco.toml ota headroom --samples 0 --schematic --out $(OTA)/schematic; \
		[ $$? -le 1 ]
	$(PYTHON) -m analysis.ota --report $(OTA)/schematic build/signoff/taco > $(OTA)/report.md
	cat $(OTA)/report.md

# Stands in for the mim_value row (see signoff/pending); reads the last `make prims`.
mim-value: venv
	$(PYTHON) analysis/mim_value.py build/signoff/prims/spec/mim build/gds \
		$(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.tech signoff/pending

# SIZING STUDY OF RELEASE 2 (doc/sizing.md): schematic benches at tt, ss and ff, then
# equation (4) on their figures, checked against the transient of the same schematic
STUDY := build/study
study: venv
	signoff sim analysis/sizing.toml ota_ac headroom osc large --samples 0 --schematic --out $(STUDY)/nominal
	signoff sim analysis/sizing.toml ota_ac --samples 0 --schematic -D ota1=sizing_ota1_halfw --out $(STUDY)/halfw
	status=0; $(PYTHON) -m analysis.sizing $(STUDY) > $(STUDY)/report.md || status=$$?; \
		cat $(STUDY)/report.md; exit $$status

# TESTS
unit: unit-tcl unit-py

unit-tcl: views
	$(MAGIC) tests/all.tcl

unit-py: views venv
	$(PYTHON) -m pytest -q tests

test: venv
	@bash tests/run_all.sh

# Datasheet pictures, one instance of each primitive
PICTURES := pair_cc_nlvt_w2p00_l0p50_nf4_d1 mirror_nlvt_w1p00_l0p50_nf4_b4_d1 \
	mim_m3_w8p00_l8p00_2x8_d1 ring_p_w6p00_h2p50
pictures: views venv
	$(PYTHON) doc/render.py doc/img $(PICTURES:%=build/gds/%.gds) build/blocks/cuarel_ota1.gds \
		build/blocks/cuarel_limiter.gds build/blocks/cuarel_bias.gds build/blocks/cuarel_taco.gds

clean:
	rm -rf build

# Crossings beyond the corners (slow and cold, fast and hot at low supply, ss with low C,
# ff with high C); run once outside CI before the corners count as closed. signoff sim exits
# 1 on a missed row, so every crossing is still run and the target fails at the end. Each run
# log is kept in build/crossings, where the stand-in for mim_value reads the MiM runs.
CROSSINGS := ss_cold ff_hot_lowvdd ss_lowc ff_highc
crossings: views venv
	status=0; \
	for bench in pair mirror mim; do \
		for corner in $(CROSSINGS); do \
			signoff sim analysis/crossings_prims.toml $$bench --corner $$corner --samples 0; \
			code=$$?; [ $$code -le 1 ] || exit $$code; [ $$code -eq 0 ] || status=1; \
			mkdir -p build/crossings/$$bench/$$corner; \
			cp build/signoff/prims_crossings.sim.$$bench/spec/$$bench/$$corner/run.log \
				build/crossings/$$bench/$$corner/ || exit 1; \
		done; \
	done; \
	$(PYTHON) analysis/mim_value.py build/crossings/mim build/gds \
		$(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.tech signoff/pending \
		--corners=$(shell echo $(CROSSINGS) | tr ' ' ,) || status=1; \
	exit $$status

# The sizing study's benches beyond the corners, once outside CI; a missed study row is kept
# in the log and fails the target at the end.
crossings-study: venv
	status=0; \
	for corner in $(CROSSINGS) ss_cold_200mvpp; do \
		signoff sim analysis/crossings_sizing.toml ota_ac headroom osc --samples 0 --schematic \
			--corner $$corner --out build/crossings_study/$$corner; \
		code=$$?; [ $$code -le 1 ] || exit $$code; [ $$code -eq 0 ] || status=1; \
	done; \
	exit $$status

# The OTA, limiter and bias benches on the extracted cells beyond the corners, once outside
# CI; a missed row is kept in the log and fails the target at the end.
crossings-taco: taco-view
	status=0; \
	for corner in $(CROSSINGS); do \
		signoff sim analysis/crossings_taco.toml ota headroom limiter bias --samples 0 --corner $$corner \
			--out build/crossings_taco/$$corner; \
		code=$$?; [ $$code -le 1 ] || exit $$code; [ $$code -eq 0 ] || status=1; \
	done; \
	exit $$status
