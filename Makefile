# Cultrim

SHELL := /bin/bash
# The whole circuit's configuration runs last, after the drawn blocks
CONFIGS := $(filter-out signoff/cultrim.toml %.limits.toml,$(wildcard signoff/*.toml)) signoff/cultrim.toml
CONFIG := signoff/cultrim.toml
PYTHON ?= python3
VENV := build/venv
# The distribution's Python refuses pip, so pytest comes from apt or a venv
TEST_PYTHON = $$($(PYTHON) -c "import pytest" 2>/dev/null && echo $(PYTHON) || echo $(VENV)/bin/python)

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := build/layout/cultrim_core.gds build/layout/cultrim_dac.gds build/layout/cultrim_buf.gds \
	build/layout/cultrim_det.gds build/layout/cultrim_cmp.gds
MERGED := build/extracted/cultrim_core.merged.spice build/extracted/cultrim_dac.merged.spice \
	build/extracted/cultrim_buf.merged.spice build/extracted/cultrim_det.merged.spice \
	build/extracted/cultrim_cmp.merged.spice

.PHONY: all setup model layout extracted pictures plots startup-record untrimmed tt test dead-trim weak-clock long crossings det-crossings simple-mirrors check signoff pending clean

all: tt

# Install what the benches and tests use
setup:
	@for tool in ngspice signoff magic openvaf iverilog vvp yosys openroad klayout; do \
		command -v $$tool >/dev/null || { echo "setup: $$tool is not installed" >&2; exit 1; }; \
	done
	@test -f $(MAGICRC) || { echo "setup: no IHP SG13G2 kit under $(PDK_ROOT)" >&2; exit 1; }
	@test -d $(FLOW_HOME)/platforms/ihp-sg13g2 || { echo "setup: no OpenROAD flow with ihp-sg13g2 under $(FLOW_HOME)" >&2; exit 1; }
	@command -v tclsh >/dev/null || { apt-get update -q && apt-get install -y -q tcl; }
	@command -v gnuplot >/dev/null || { apt-get update -q && apt-get install -y -q gnuplot-nox; }
	@$(PYTHON) -c "import pytest" 2>/dev/null || $(VENV)/bin/python -c "import pytest" 2>/dev/null || \
		{ echo "setup: installing pytest into $(VENV)"; $(PYTHON) -m venv $(VENV) && $(VENV)/bin/python -m pip install -q pytest; }
	@echo "setup: ngspice, signoff, magic, openvaf, Icarus, Yosys, OpenROAD, KLayout, tclsh, gnuplot and pytest are present"

# Compile the Verilog-A model
model: build/model/cultrim.osdi

build/model/cultrim.osdi: model/cultrim.va
	@command -v openvaf >/dev/null || { echo "model: OpenVAF is not installed" >&2; exit 1; }
	@mkdir -p build/model
	openvaf $< -o $@

# Draw the core, the DAC, the buffer, the detector and the comparator from their Magic scripts
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/markers.tcl layout/draw.tcl
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< < /dev/null > $*.log 2>&1 || \
		{ tail -20 $(CURDIR)/build/layout/$*.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/$*.log; echo "layout: $< wrote no $@" >&2; exit 1; }

# The detector and the comparator draw their rows with shared helpers
build/layout/cultrim_det.gds build/layout/cultrim_cmp.gds: layout/rows.tcl

# Extract each drawn block and join its fingers for the whole-circuit runs
extracted: $(MERGED)

build/extracted/cultrim_core.merged.spice: build/layout/cultrim_core.gds cells/cultrim_core.spice cells/cultrim_boost.spice layout/merge_fingers.tcl
	signoff extract layout/extract.toml cultrim_core
	tclsh layout/merge_fingers.tcl build/extracted/cultrim_core.spice $@ cells/cultrim_core.spice cells/cultrim_boost.spice

build/extracted/cultrim_dac.merged.spice: build/layout/cultrim_dac.gds cells/cultrim_dac.spice layout/merge_fingers.tcl
	signoff extract layout/extract.toml cultrim_dac
	tclsh layout/merge_fingers.tcl build/extracted/cultrim_dac.spice $@ cells/cultrim_dac.spice

build/extracted/cultrim_buf.merged.spice: build/layout/cultrim_buf.gds cells/cultrim_buf.spice layout/merge_fingers.tcl
	signoff extract layout/extract.toml cultrim_buf
	tclsh layout/merge_fingers.tcl build/extracted/cultrim_buf.spice $@ cells/cultrim_buf.spice

build/extracted/cultrim_det.merged.spice: build/layout/cultrim_det.gds cells/cultrim_det.spice layout/merge_fingers.tcl
	signoff extract layout/extract.toml cultrim_det
	tclsh layout/merge_fingers.tcl build/extracted/cultrim_det.spice $@ cells/cultrim_det.spice

build/extracted/cultrim_cmp.merged.spice: build/layout/cultrim_cmp.gds cells/cultrim_cmp.spice layout/merge_fingers.tcl
	signoff extract layout/extract.toml cultrim_cmp
	tclsh layout/merge_fingers.tcl build/extracted/cultrim_cmp.spice $@ cells/cultrim_cmp.spice

# Draw the layout pictures of the datasheet under a virtual display
PICTURES := doc/cultrim_core_layout.png doc/cultrim_dac_layout.png doc/cultrim_buf_layout.png \
	doc/cultrim_det_layout.png doc/cultrim_cmp_layout.png
PICTURE_WIDTH := 600
pictures: $(PICTURES)

# The detector is twice as tall as it is wide, so its picture is
# narrower to stay under 100 kB
doc/cultrim_det_layout.png: PICTURE_WIDTH := 300

doc/%_layout.png: build/layout/%.gds layout/picture.tcl
	@command -v xvfb-run >/dev/null && command -v pnmtopng >/dev/null || \
		{ apt-get update -q && apt-get install -y -q xvfb xauth netpbm; }
	PICTURE_GDS=$< PICTURE_PNM=build/layout/$*.pnm PICTURE_WIDTH=$(PICTURE_WIDTH) \
		xvfb-run -a magic -d XR -noconsole -rcfile $(MAGICRC) layout/picture.tcl < /dev/null
	printf 'Comment Generated by make pictures from layout/%s.tcl\n' $* > build/layout/$*.txt
	pnmtopng -compression 9 -text build/layout/$*.txt build/layout/$*.pnm > $@

# Draw the datasheet's plots from the last whole run and the start-up record
plots: setup
	tclsh doc/plots.tcl build/signoff/cultrim $(wildcard build/startup)

# One whole-circuit start-up from rest at tt, beside the model's, outside CI
startup-record: setup model extracted
	signoff sim tests/startup/startup.toml startup --corner tt --out build/startup

# Amplitude and frequency at code 8 at the trim point and the four supply and temperature points, every corner
untrimmed: setup model extracted
	signoff sim tests/untrimmed/untrimmed.toml untrimmed --corner tt,ss_cold,ff_hot --out build/untrimmed

# Run the whole circuit at tt and print the results table
# The trim and the clock bench run side by side, each in its own folder
tt: setup model extracted
	@rm -rf build/tt
	@signoff sim $(CONFIG) top --corner tt --out build/tt/top > build/tt-top.log 2>&1 & top=$$!; \
		signoff sim $(CONFIG) trim --corner tt --out build/tt/trim; trim=$$?; \
		wait $$top; clock=$$?; cat build/tt-top.log; \
		cat build/tt/trim/spec/table.md build/tt/top/spec/table.md 2>/dev/null; \
		test $$trim -eq 0 -a $$clock -eq 0

# Unit tests of the trim procedure, the measurements and the model's parameter fits
test: setup
	$(TEST_PYTHON) -m pytest -q tests/test_trim.py
	tclsh tests/test_envelope.tcl
	tclsh tests/test_settle.tcl
	tclsh tests/test_merge.tcl
	tclsh tests/test_model_fit.tcl
	tclsh tests/test_startup.tcl
	tclsh tests/test_plots.tcl
	tclsh tests/test_leeson.tcl
	tclsh tests/test_loop_gain.tcl
	tclsh tests/test_tank_load.tcl
	tclsh tests/ctl/test_figures.tcl
	tclsh tests/ctl/test_offcurrent.tcl
	tclsh tests/test_cmp.tcl
	tclsh tests/test_enable.tcl

# The trim bench on a resonator with twenty times its motional resistance
dead-trim: setup model extracted
	tclsh tests/planted.tcl tests/faults/dead_resonator.patch trim \
		'trim failed: code 15 reads .* of code 0' '^code = '

# The clock row on a resonator with four times its motional resistance
weak-clock: setup model extracted
	tclsh tests/planted.tcl tests/faults/weak_resonator.patch top \
		'row clock, not measured.*carrier not sustained' '^div_ratio = '

# One 3000-cycle record at code 8 against the 300-cycle asymptote, every corner
long: setup model extracted
	for corner in tt ss_cold ff_hot; do \
		signoff sim tests/long/long.toml long --corner $$corner || exit 1; \
	done

# Each block's shortest bench at the crossings of the specification's ranges
CROSSINGS := ss_cold_high,ff_hot_low,ss_fast_passives,ff_slow_passives
crossings: setup model extracted
	signoff sim tests/crossings/crossings.toml dac det df buf kick top codestep \
		--corner $(CROSSINGS) --out build/crossings

# The detector under 10 mismatch samples at each crossing: worst, mean and sigma
det-crossings: setup model extracted
	signoff sim tests/crossings/crossings.toml det --corner $(CROSSINGS) --out build/det_crossings

# Saturation voltage of simple-mirror DACs of 2, 8 and 16 um at every corner, a record
simple-mirrors: setup
	tclsh tests/mirrors/record.tcl

# Every configuration, whole, one after the other
signoff: setup model layout extracted
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# One configuration, whole, each line marked with its name
signoff-%: setup model layout extracted
	@mkdir -p build/logs
	@echo "signoff run signoff/$*.toml"
	@set -o pipefail; signoff run signoff/$*.toml 2>&1 | tee build/logs/signoff-$*.log | sed -u 's/^/$*: /'

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Sign off the drawn blocks first, because a block's fault copies the build
# folder, then the whole circuit beside the planted test bugs, which fill the
# cores that its longest benches leave idle
BLOCKS := $(patsubst signoff/%.toml,signoff-%,$(filter-out $(CONFIG),$(CONFIGS)))
check: test
	@$(MAKE) --no-print-directory -j3 model layout
	@$(MAKE) --no-print-directory -j2 extracted
	@$(MAKE) --no-print-directory -j$(words $(BLOCKS)) --output-sync=line $(BLOCKS)
	@$(MAKE) --no-print-directory -j3 --output-sync=line dead-trim weak-clock signoff-$(basename $(notdir $(CONFIG)))
	@for config in $(patsubst signoff/%.toml,%,$(CONFIGS)); do \
		echo "signoff run signoff/$$config.toml: $$(tail -1 build/logs/signoff-$$config.log)"; \
	done
	@$(MAKE) --no-print-directory pending

clean:
	rm -rf build
