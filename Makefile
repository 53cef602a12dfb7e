# regent-column build

PDK_ROOT ?= /opt/pdk
# The environment may name another kit
override PDK := ihp-sg13g2
export PDK_ROOT PDK

KIT = $(PDK_ROOT)/ihp-sg13g2
XSCHEMRC = $(KIT)/libs.tech/xschem/xschemrc
CELLS = pixel_4t column_source input_clamp oma gain_network replica_network sample_hold level_shifter
NETLISTS = $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists sequencer test read clean

all: netlists sequencer

include rtl/rtl.mk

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

test: all
	python3 -m pytest -q tests
	@status=0; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "Pending items (signoff/pending):"; cat signoff/pending; \
	exit $$status

# Main job: one read at tt
read: all
	signoff sim signoff/channel.toml read --corner tt
