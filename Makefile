# Cultrim

CONFIGS := $(wildcard signoff/*.toml)
CONFIG := signoff/cultrim.toml
PYTHON ?= python3
VENV := build/venv
# The distribution's Python refuses pip, so pytest comes from apt or a venv
TEST_PYTHON = $$($(PYTHON) -c "import pytest" 2>/dev/null && echo $(PYTHON) || echo $(VENV)/bin/python)

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := build/layout/cultrim_core.gds build/layout/cultrim_dac.gds
MERGED := build/extracted/cultrim_core.merged.spice build/extracted/cultrim_dac.merged.spice

.PHONY: all setup layout extracted pictures tt test dead-trim weak-clock long crossings simple-mirrors check signoff pending clean

all: tt

# Install what the benches and tests use
setup:
	@for tool in ngspice signoff; do \
		command -v $$tool >/dev/null || { echo "setup: $$tool is not installed" >&2; exit 1; }; \
	done
	@command -v tclsh >/dev/null || { apt-get update -q && apt-get install -y -q tcl; }
	@$(PYTHON) -c "import pytest" 2>/dev/null || $(VENV)/bin/python -c "import pytest" 2>/dev/null || \
		{ echo "setup: installing pytest into $(VENV)"; $(PYTHON) -m venv $(VENV) && $(VENV)/bin/python -m pip install -q pytest; }
	@echo "setup: ngspice, signoff, tclsh and pytest are present"

# Draw the core and the DAC from their Magic scripts
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< < /dev/null
	@test -s $@ || { echo "layout: $< wrote no $@" >&2; exit 1; }

# Extract each drawn block and join its fingers for the whole-circuit runs
extracted: $(MERGED)

build/extracted/cultrim_core.merged.spice: build/layout/cultrim_core.gds cells/cultrim_core.spice cells/cultrim_boost.spice layout/merge_fingers.tcl
	signoff extract layout/extract.toml cultrim_core
	tclsh layout/merge_fingers.tcl build/extracted/cultrim_core.spice $@ cells/cultrim_core.spice cells/cultrim_boost.spice

build/extracted/cultrim_dac.merged.spice: build/layout/cultrim_dac.gds cells/cultrim_dac.spice layout/merge_fingers.tcl
	signoff extract layout/extract.toml cultrim_dac
	tclsh layout/merge_fingers.tcl build/extracted/cultrim_dac.spice $@ cells/cultrim_dac.spice

# Draw the layout pictures of the datasheet under a virtual display
PICTURES := doc/cultrim_core_layout.png doc/cultrim_dac_layout.png
pictures: $(PICTURES)

doc/%_layout.png: build/layout/%.gds layout/picture.tcl
	@command -v xvfb-run >/dev/null && command -v pnmtopng >/dev/null || \
		{ apt-get update -q && apt-get install -y -q xvfb xauth netpbm; }
	PICTURE_GDS=$< PICTURE_PNM=build/layout/$*.pnm PICTURE_WIDTH=600 \
		xvfb-run -a magic -d XR -noconsole -rcfile $(MAGICRC) layout/picture.tcl < /dev/null
	pnmtopng -compression 9 build/layout/$*.pnm > $@

# Run the whole circuit at tt and print the results table
tt: setup
	signoff sim $(CONFIG) trim --corner tt
	signoff sim $(CONFIG) top --corner tt
	@cat build/signoff/cultrim.sim.top/spec/table.md 2>/dev/null || true

# Unit tests of the trim procedure and the envelope and settling measurements
test: setup
	$(TEST_PYTHON) -m pytest -q tests/test_trim.py
	tclsh tests/test_envelope.tcl
	tclsh tests/test_settle.tcl
	tclsh tests/test_merge.tcl

# The trim bench on a resonator with twenty times its motional resistance
dead-trim: setup extracted
	tclsh tests/planted.tcl tests/faults/dead_resonator.patch trim \
		'trim failed: code 15 reads .* of code 0' '^code = '

# The clock row on a resonator with four times its motional resistance
weak-clock: setup extracted
	tclsh tests/planted.tcl tests/faults/weak_resonator.patch top \
		'row clock, not measured.*carrier not sustained' '^div_ratio = '

# One 3000-cycle record at code 8 against the 300-cycle asymptote, every corner
long: setup
	for corner in tt ss_cold ff_hot; do \
		signoff sim tests/long/long.toml long --corner $$corner || exit 1; \
	done

# Each block's shortest bench at the crossings of the specification's ranges
CROSSINGS := ss_cold_high,ff_hot_low,ss_fast_passives,ff_slow_passives
crossings: setup
	signoff sim tests/crossings/crossings.toml dac det df buf kick top codestep \
		--corner $(CROSSINGS) --out build/crossings

# Saturation voltage of simple-mirror DACs of 2, 8 and 16 um at every corner, a record
simple-mirrors: setup
	tclsh tests/mirrors/record.tcl

# Every configuration, whole, then the open items
signoff: setup layout extracted
	@for config in $(CONFIGS); do \
		case $$config in *.limits.toml) continue ;; esac; \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

check: test dead-trim weak-clock signoff pending

clean:
	rm -rf build
