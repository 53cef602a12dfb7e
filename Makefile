# regent-column build

PDK_ROOT ?= /opt/pdk
# The environment may name another kit
override PDK := ihp-sg13g2
export PDK_ROOT PDK

# Let a failed step in a recorded pipeline fail the target
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

KIT = $(PDK_ROOT)/ihp-sg13g2
XSCHEMRC = $(KIT)/libs.tech/xschem/xschemrc
CELLS = pixel_4t column_source input_clamp oma_core sample_hold level_shifter
NETLISTS = $(CELLS:%=build/xschem/%.spice)

.PHONY: all setup netlists sequencer test read read-time clean

all: netlists sequencer

include rtl/rtl.mk
include model/model.mk
include tb/tb.mk
include flow/flow.mk

# Leaf schematics to SPICE
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem -N $*.spice $<
	@test -s $@

clean:
	rm -rf build

# Tests and sign-off
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# Tools that a fresh machine may lack
setup:
	@mkdir -p "$(HOME)/.xschem"
	@python3 -c "import pytest" 2>/dev/null || python3 -m pip install --quiet pytest
	@python3 -c "import numpy" 2>/dev/null || python3 -m pip install --quiet numpy

test: setup all
	python3 -m pytest -q tests
	@status=0; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "Pending items (signoff/pending):"; cat signoff/pending; \
	$(MAKE) --no-print-directory read-time || status=1; \
	exit $$status

# Wall time of each read bench run of the last sign-off, from its deck and log
read-time:
	@runs=$$(ls -d build/signoff/channel/spec/read/*/ 2>/dev/null); \
	test -n "$$runs" || { echo "read bench: no runs found"; exit 1; }; \
	for run in $$runs; do \
	  seconds=$$(( $$(stat -c %Y $$run/run.log) - $$(stat -c %Y $$run/run.sp) )); \
	  echo "read bench run time at $$(basename $$run): $$seconds s (limit 300 s)"; \
	done

# Main job: one read at tt
read: setup all
	signoff sim signoff/channel.toml read --corner tt

# Drawn core: Magic draws oma_input, oma_output and the strip oma_core that
# stacks them, then KLayout adds EXTBlock
MAGICRC = $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: layout layout-image
all: layout

layout: build/xschem/oma_core.spice
	@mkdir -p build/layout
	rm -f build/layout/oma_core_drawn.gds build/layout/oma_core.gds
	rm -f build/layout/*.mag build/layout/oma_output.ports
	for part in oma_input oma_output oma_core; do \
	  echo "layout: drawing $$part"; \
	  ( cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$$part.tcl \
	    < /dev/null > $$part.log 2>&1 ) || { cat build/layout/$$part.log; exit 1; }; \
	  test -s build/layout/$$part.mag || { cat build/layout/$$part.log; echo "layout: no $$part.mag"; exit 1; }; \
	  ! grep -q "^$$part: failed" build/layout/$$part.log || { cat build/layout/$$part.log; exit 1; }; \
	  grep -E '^(oma_|vclamp|centroid)' build/layout/$$part.log || true; \
	done
	@test -s build/layout/oma_core_drawn.gds || { cat build/layout/oma_core.log; exit 1; }
	$(KLAYOUT_PYTHON) layout/rppd_block.py build/layout/oma_core_drawn.gds build/layout/oma_core.gds

LAYOUT_IMAGE = KLAYOUT_PATH=$(KIT)/libs.tech/klayout klayout -zz -r layout/oma_core_image.py \
  -rd input=build/layout/oma_core.gds -rd output=doc/oma_core_layout.png

layout-image: layout
	$(LAYOUT_IMAGE)

# Sweeps outside CI
# Each records what signoff sim printed, failures too, under doc/, with the
# commit it ran on.
.PHONY: light-sweep mismatch-cold crossings noise-split vclamp-dip plots sequencer-current coupling vclamp-array

# Parallel simulations of a sweep, one ngspice thread each
JOBS ?= 3

RUN_NAME = echo "Run on commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . ':!doc/*.txt' || echo ' with uncommitted changes'), $$(date -u '+%Y-%m-%d %H:%M') UTC, $(1)."
EXTRACTED = with the amplifier core extracted from its layout

# Whole channel from dark to each gain's full-scale light
light-sweep: setup all
	@{ status=0; \
	  echo "Light sweep of the whole channel, read bench at 11 lights from dark to each gain's full scale, tt, slow_cold and fast_hot"; \
	  $(call RUN_NAME,$(EXTRACTED)); \
	  echo "The pixel bench of each corner gives the full-scale lights, 250 mV of column swing for gain 4 and 0.5 V for gain 1."; \
	  echo; \
	  python3 -u scripts/light_sweep.py --corners tt,slow_cold,fast_hot --lights 11 \
	    --out build/light_sweep -j $(JOBS) 2>&1 || status=1; \
	exit $$status; } | tee doc/light_sweep.txt

# Gain mismatch and dark offset at slow_cold, 30 samples
mismatch-cold: setup all
	@{ status=0; \
	  echo "Mismatch bench at slow_cold, 30 seeded samples"; \
	  $(call RUN_NAME,$(EXTRACTED)); \
	  echo; \
	  signoff sim signoff/channel.toml mismatch --corner slow_cold --samples 30 \
	    --out build/mismatch_cold -j $(JOBS) 2>&1 || status=1; \
	exit $$status; } | tee doc/mismatch_slow_cold.txt

# Shortest bench of each block at the crossings of the specification's ranges
CROSSING_BENCHES = wake step gain loop startup pixel long_sleep shifter overload powerdown read first_read sequencing

crossings: setup all
	@{ status=0; \
	  echo "Block benches at the corner crossings"; \
	  $(call RUN_NAME,$(EXTRACTED)); \
	  echo; \
	  echo "ss, 3.0 V, 85 C (slow_cold at 85 C)"; \
	  signoff sim signoff/channel.toml $(CROSSING_BENCHES) --corner slow_cold --at temp=85 \
	    --out build/crossings/ss_hot -j $(JOBS) 2>&1 || status=1; \
	  echo; echo "ff, 3.6 V, -20 C (fast_hot at -20 C)"; \
	  signoff sim signoff/channel.toml $(CROSSING_BENCHES) --corner fast_hot --at temp=-20 \
	    --out build/crossings/ff_cold -j $(JOBS) 2>&1 || status=1; \
	  echo; echo "ff, 3.0 V, 85 C (fast_hot at 3.0 V)"; \
	  signoff sim signoff/channel.toml $(CROSSING_BENCHES) --corner fast_hot --at vdd=3.0 \
	    --out build/crossings/ff_low -j $(JOBS) 2>&1 || status=1; \
	  echo; echo "tt transistors with wcs and with bcs passives (benches/extra.toml, no rows)"; \
	  signoff sim benches/extra.toml $(CROSSING_BENCHES) --corner tt_wcs,tt_bcs \
	    --out build/crossings/tt_passives -j $(JOBS) 2>&1 || status=1; \
	  echo; echo "Shifter with VDD 3.6 V and VDDL 1.08 V at -20 C: ss (slow_cold at 3.6 V), sf and fs"; \
	  signoff sim signoff/channel.toml shifter --corner slow_cold --at vdd=3.6 \
	    --out build/crossings/shifter_ss -j $(JOBS) 2>&1 || status=1; \
	  signoff sim benches/extra.toml shifter --corner sf_cold,fs_cold \
	    --out build/crossings/shifter_sf_fs -j $(JOBS) 2>&1 || status=1; \
	exit $$status; } | tee doc/crossings.txt

# Contributors to the CDS noise, by the schematic's device names
noise-split: setup netlists sequencer
	@{ status=0; \
	  echo "Noise split bench at tt, 27 and 85 C, input-referred contributors after the CDS weighting"; \
	  $(call RUN_NAME,from the schematic); \
	  echo; \
	  signoff sim benches/extra.toml noise_core --corner tt --at temp=27,85 --schematic \
	    --out build/noise_split -j 2 2>&1 || status=1; \
	exit $$status; } | tee doc/noise_split.txt

# Second read's column swing after a 4 mV dip of VCLAMP, pixel alone
vclamp-dip: setup netlists
	@{ status=0; \
	  echo "VCLAMP dip bench at tt, slow_cold and fast_hot, second read after a 4 mV dip over the first read's cycles 59 to 112"; \
	  $(call RUN_NAME,from the schematic); \
	  echo; \
	  signoff sim benches/extra.toml vclamp_dip --corner tt,slow_cold,fast_hot \
	    --out build/vclamp_dip -j 2 2>&1 || status=1; \
	exit $$status; } | tee doc/vclamp_dip.txt

# Banding of a bright row through a VCLAMP impedance shared by 1000 columns
vclamp-array: setup all
	@{ status=0; \
	  echo "Shared VCLAMP bench at tt, slow_cold and fast_hot, full-scale reads of 1000 columns through one impedance"; \
	  $(call RUN_NAME,$(EXTRACTED)); \
	  echo; \
	  signoff sim benches/extra.toml vclamp_array --corner tt,slow_cold,fast_hot \
	    --out build/vclamp_array -j 3 2>&1 || status=1; \
	exit $$status; } | tee doc/vclamp_array.txt

# Drawn core: strip size, centroids, VCLAMP return and extracted coupling
coupling: layout
	@{ status=0; \
	  echo "Drawn core: the layout build's figures, and the extracted coupling between the output side (OUTB, RN1) and the loop side (FB, LN1, INM)"; \
	  $(call RUN_NAME,from the layout of oma_core); \
	  echo; \
	  grep -hE '^oma_core: strip|^oma_(input|output): cell spans|centroid|VCLAMP return|runs .* on Metal3' \
	    build/layout/oma_input.log build/layout/oma_output.log build/layout/oma_core.log || status=1; \
	  echo; \
	  signoff extract signoff/core.toml > build/layout/extract.log 2>&1 || { cat build/layout/extract.log; status=1; }; \
	  python3 scripts/coupling.py build/extracted/oma_core.spice || status=1; \
	exit $$status; } | tee doc/coupling.txt

# Datasheet plots: read, wake-up and the 1 V step at tt, and the layout
plots: setup all
	@python3 -c "import matplotlib" 2>/dev/null || python3 -m pip install --quiet matplotlib
	@{ status=0; \
	  echo "Datasheet plots: read, wake and step benches at tt, and the layout of oma_core"; \
	  $(call RUN_NAME,$(EXTRACTED)); \
	  echo; \
	  signoff sim signoff/channel.toml read wake step --corner tt --out build/plots -j $(JOBS) 2>&1 || status=1; \
	  python3 scripts/plot_waveforms.py build/plots doc 2>&1 || status=1; \
	  echo "plot: layout"; \
	  $(LAYOUT_IMAGE) 2>&1 || status=1; \
	exit $$status; } | tee doc/plots.txt

# VDDL current of the clocked sequencer as kit transistors
sequencer-current: setup all
	@{ status=0; \
	  echo "Sequencer current at tt, 20 MHz clock, kit transistors"; \
	  $(call RUN_NAME,from the synthesised netlist); \
	  echo; \
	  signoff sim benches/extra.toml sequencer_current --corner tt --out build/sequencer_current 2>&1 || status=1; \
	exit $$status; } | tee doc/sequencer_current.txt
