# EUCANS build: netlists from the xschem leaf cells, the capacitor plan, the tests and the sign-off run.

PDK_ROOT ?= /opt/pdk
PDK ?= ihp-sg13g2
export PDK_ROOT
export PDK := ihp-sg13g2

PYTHON ?= python3
JOBS ?= $(shell nproc)
SHELL := /bin/bash
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

CELLS := ota1 ota2 comparator clkgen bias swdec tgate
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists spiceinit pytest test signoff demo clean

all: netlists spiceinit

netlists: $(NETLISTS)

# xschem needs its user folder, and runs that start together need undo in memory
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath build/xschem) -N $*.spice $< >build/xschem/$*.log 2>&1
	@test -s $@ || { cat build/xschem/$*.log; echo "xschem wrote no netlist for $*"; exit 1; }

# start-up file for running decks by hand (SPICE_USERINIT_DIR=build/spice ngspice -b deck.sp)
spiceinit: build/spice/.spiceinit

build/spice/.spiceinit:
	@mkdir -p build/spice
	{ echo "set num_threads=1"; echo "set ng_nomodcheck"; \
	  for f in $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi; do echo "osdi $$f"; done; \
	  echo "setcs sourcepath = ( \$$sourcepath $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice $(CURDIR) )"; } >$@

pytest:
	$(PYTHON) -m pytest -q tests

# Sign-off over every corner; its last line is the verdict
signoff: netlists
	@mkdir -p build
	@set -o pipefail; status=0; signoff run -j $(JOBS) signoff/eucans.toml 2>&1 | tee build/signoff.log || status=$$?; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

test: netlists pytest signoff

# The whole modulator at typical on a short input
demo: netlists spiceinit
	$(PYTHON) -m eucans.demo

clean:
	rm -rf build
