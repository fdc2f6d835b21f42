PDK ?= sky130A
export PDK
PYTHON3 ?= python3
PYTHON := build/venv/bin/python
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

RINGS := ember_ring_main ember_ring_aux
CELLS := ember_stage_main ember_stage_aux ember_nand_en $(RINGS)
NETLISTS := $(RINGS:%=build/netlist/%.spice) build/netlist/ember_ldo.spice
LAYOUTS := $(CELLS:%=build/gds/%.gds)

.PHONY: all install netlists layouts signoff test characterise calibration matching matched-calibration main-ring sizes ldo-benches ring-baseline clean
.DELETE_ON_ERROR:

all: signoff

# INSTALL
install: build/venv/installed

build/venv/installed: pyproject.toml constraints.txt
	@$(PYTHON3) -c 'import sys; sys.exit(not (3, 11) <= sys.version_info[:2] <= (3, 13))' || { \
	  echo "embers needs Python 3.11, 3.12 or 3.13, and $(PYTHON3) is $$($(PYTHON3) -V 2>&1)." >&2; \
	  echo "Name a supported one with make install PYTHON3=..." >&2; exit 1; }
	rm -rf build/venv
	$(PYTHON3) -m venv build/venv
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -c constraints.txt -e '.[test]'
	touch $@

# SIZES
build/sizing.tcl: design/sizing.toml build/venv/installed $(wildcard embers/*.py)
	$(PYTHON) -m embers tcl $< -o $@

# NETLISTS
netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch build/sizing.tcl $(wildcard xschem/*.sch xschem/*.sym) xschem/xschemrc
	mkdir -p build/netlist build/xschem-home/.xschem
	HOME=$(CURDIR)/build/xschem-home xschem -n -s -q -x --rcfile xschem/xschemrc \
	  --tcl 'set undo_type memory; set top_is_subckt 1; source build/sizing.tcl' $<
	grep -q '^\.subckt $*' $@

# LAYOUTS
layouts: $(LAYOUTS)

build/gds/%.gds: layout/%.tcl build/sizing.tcl $(wildcard layout/*.tcl)
	mkdir -p build/gds build/magic
	rm -f $@
	cd build/magic && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< < /dev/null > $*.out 2>&1 \
	  || { tail -20 $*.out; exit 1; }
	test -s $@

# SIGN-OFF
signoff: $(NETLISTS) $(LAYOUTS)
	signoff run signoff/ember_monitor.toml; status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

# LDO BENCHES WITHOUT ROWS
# The temperature, line, noise and start-up benches feed the calibration's bounds, which no
# specification row holds, so signoff run leaves them out. They run here on the schematic.
ldo-benches: $(NETLISTS)
	signoff sim signoff/ember_monitor.toml ldo_temp ldo_line ldo_noise ldo_start --schematic

# The baseline ring draws well over the LDO's load limit, so both rings run from 1.8 V sources and
# the bench compares them without a row.
ring-baseline: $(NETLISTS)
	signoff sim signoff/ember_monitor.toml ring_baseline --schematic --corner tt

# CHARACTERISATION
# These runs take about two hours on eight cores and stay out of CI. Their results are
# committed under design/ and checked by the tests.
EXTRACTED := build/signoff/ember_monitor/netlists/ember_ring_aux.spice
EXTRACTED_MAIN := build/signoff/ember_monitor/netlists/ember_ring_main.spice

sizes: build/venv/installed
	$(PYTHON) -m embers characterise devices
	$(PYTHON) -m embers characterise ldo
	$(PYTHON) -m embers characterise ldo-reference
	$(PYTHON) -m embers size

characterise: build/venv/installed $(NETLISTS) $(LAYOUTS)
	signoff run signoff/ember_monitor.toml --only lvs,pex
	$(PYTHON) -m embers characterise split
	$(PYTHON) -m embers characterise ring --view schematic
	$(PYTHON) -m embers characterise ring --view extracted --netlist $(EXTRACTED)
	$(PYTHON) -m embers characterise slips
	$(PYTHON) -m embers compare > build/compare.md
	$(MAKE) calibration

calibration: build/venv/installed $(NETLISTS) $(LAYOUTS)
	signoff run signoff/ember_monitor.toml --only lvs,pex
	$(PYTHON) -m embers characterise calibration --extracted-main $(EXTRACTED_MAIN) --extracted-aux $(EXTRACTED)
	$(PYTHON) -m embers characterise supply
	$(PYTHON) -m embers characterise midpoints
	$(PYTHON) -m embers characterise unseen
	$(PYTHON) -m embers characterise searched
	$(PYTHON) -m embers characterise starvers
	$(PYTHON) -m embers fit-rule
	$(PYTHON) -m embers characterise slipped
	$(PYTHON) -m embers calibration-study > build/calibration_study.md
	$(PYTHON) -m embers correction-study > build/correction_study.md

# The main ring search. The grid and the drive sweeps feed the model and the surrogate, embers size
# writes the optimum into the sizing file, and the chosen ring then runs at the corners as schematic
# and after extraction, and on draws that chose nothing as schematic.
main-ring: build/venv/installed
	$(PYTHON) -m embers characterise ring-drive
	$(PYTHON) -m embers characterise ring-grid
	$(PYTHON) -m embers size
	$(MAKE) netlists layouts
	signoff run signoff/ember_monitor.toml --only drc,lvs,pex
	$(PYTHON) -m embers characterise main-ring
	$(PYTHON) -m embers characterise main-ring --view extracted --netlist $(EXTRACTED_MAIN)
	$(PYTHON) -m embers optimise --benchmark > build/optimise.md
	$(PYTHON) -m embers main-ring-study > build/main_ring_study.md

# The draws of the landed ring run on its own sizes, which the search then replaces.
LANDED := design/matching/landed_sizing.toml

matching: build/venv/installed
	$(PYTHON) -m embers characterise draws --label landed --sizing $(LANDED)
	$(PYTHON) -m embers match --sizing $(LANDED)
	$(PYTHON) -m embers size
	$(PYTHON) -m embers characterise matched
	$(PYTHON) -m embers characterise draws --label matched --all-only --pair 96 116 \
	  --nominal design/matching/matched_corners.csv
	$(PYTHON) -m embers matching-study > build/matching_study.md

# The rule with curvature on the matched ring. The unseen and extracted runs take the worst
# corner from the committed rule and its training draws.
matched-calibration: build/venv/installed $(NETLISTS) $(LAYOUTS)
	signoff run signoff/ember_monitor.toml --only lvs,pex
	$(PYTHON) -m embers characterise calibration-draws --set training
	$(PYTHON) -m embers fit-matched-rule
	$(PYTHON) -m embers characterise calibration-draws --set unseen
	$(PYTHON) -m embers characterise calibration-draws --set extracted
	$(PYTHON) -m embers characterise calibration-draws --set supply
	$(PYTHON) -m embers characterise calibration-draws --set slipped
	$(PYTHON) -m embers matched-calibration-study > build/matched_calibration_study.md

# TESTS
test: build/venv/installed
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
