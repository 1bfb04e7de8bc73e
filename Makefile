# EUCANS build: netlists from the xschem leaf cells, the capacitor plan, the tests and the sign-off run.

PDK_ROOT ?= /opt/pdk
PDK ?= ihp-sg13g2
export PDK_ROOT
export PDK := ihp-sg13g2

PYTHON ?= python3
JOBS ?= $(shell nproc)
SHELL := /bin/bash
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

CELLS := ota1 ota2 comparator clkgen bias swdec tgate tgate_x3 tgate_x4
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists spiceinit pytest test signoff demo sim crossings layout extracted layout-picture decimator-picture cosim clean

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

# Sign-off of each configuration over every corner; the last line of each run is its verdict
CONFIGS := int1 int2 comparator eucans

signoff: netlists extracted cosim
	@mkdir -p build
	@set -o pipefail; status=0; for config in $(CONFIGS); do \
	  signoff run -j $(JOBS) signoff/$$config.toml 2>&1 | tee build/signoff-$$config.log || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

test: netlists pytest signoff

# bist_seq and the decimation filter for the self-test deck, which runs them in Icarus through ngspice's d_cosim
cosim: build/cosim/bist_seq_cosim.vvp

build/cosim/bist_seq_cosim.vvp: rtl/bist_seq.sv rtl/decimator.sv rtl/decimator_coefficients.svh benches/bist_seq_cosim.sv
	@mkdir -p build/cosim
	iverilog -g2012 -I rtl -s bist_seq_cosim -o $@ $(filter %.sv,$^)

# Crossings of the supply, temperature, device and passive ranges outside the sign-off corners, run by hand
crossings: netlists extracted
	@mkdir -p build
	set -o pipefail; signoff run -j $(JOBS) crossings/crossings.toml 2>&1 | tee build/crossings.log

# The whole modulator at typical on a short input
demo: netlists spiceinit
	$(PYTHON) -m eucans.demo

# The loop model at typical on its own defaults: SNR and dynamic range, the SNR of the decimation filter's
# words in each mode, and the spectra of the decisions and of the words at -5 dBFS
SIM_OUT ?= build/sim
MODEL_SIMULATOR ?= verilator

sim:
	$(PYTHON) -m eucans.model --defaults --simulator $(MODEL_SIMULATOR) --out $(SIM_OUT) \
	  --png $(SIM_OUT)/model_spectrum.png --words-png $(SIM_OUT)/word_spectrum.png

# Integrator 1 drawn by Magic from the kit's generators. A failed script leaves no GDS behind.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

layout: build/layout/int1.gds build/layout/bias.gds build/layout/int2.gds build/layout/comparator.gds

build/layout/int1.gds: layout/int1.tcl
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/int1.tcl </dev/null >int1.log 2>&1
	@test -s $@ || { tail -20 build/layout/int1.log; echo "magic wrote no GDS for int1"; exit 1; }

build/layout/int2.gds: layout/int2.tcl layout/draw.tcl
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/int2.tcl </dev/null >int2.log 2>&1
	@test -s $@ || { tail -20 build/layout/int2.log; echo "magic wrote no GDS for int2"; exit 1; }

build/layout/bias.gds: layout/bias.tcl
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/bias.tcl </dev/null >bias.log 2>&1
	@test -s $@ || { tail -20 build/layout/bias.log; echo "magic wrote no GDS for bias"; exit 1; }

build/layout/comparator.gds: layout/comparator.tcl layout/draw.tcl
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/comparator.tcl </dev/null >comparator.log 2>&1
	@test -s $@ || { tail -20 build/layout/comparator.log; echo "magic wrote no GDS for comparator"; exit 1; }

# Drawn blocks extracted by signoff, with each transistor's fingers joined again into one device
DRAWN := int1 bias int2 comparator

extracted: $(DRAWN:%=build/extracted/%_joined.spice)

build/extracted/%_joined.spice: build/layout/%.gds $(NETLISTS) spice/int1.spice spice/int2.spice layout/extract.toml eucans/fingers.py
	signoff extract layout/extract.toml $*
	$(PYTHON) -m eucans.fingers build/extracted/$*.spice $@

# Response of the decimation filter from its coefficients, for the datasheet
decimator-picture: doc/decimator_response.png

doc/decimator_response.png: rtl/decimator_coefficients.svh eucans/decimator.py
	$(PYTHON) -m eucans.decimator plot --out $@

# Picture for the documents, from KLayout's Python module
layout-picture: doc/int1_layout.png doc/int2_layout.png doc/comparator_layout.png

doc/int1_layout.png: build/layout/int1.gds layout/picture.py
	$(LAYOUT_PYTHON) layout/picture.py $< $@

doc/int2_layout.png: build/layout/int2.gds layout/picture.py
	$(LAYOUT_PYTHON) layout/picture.py $< $@

doc/comparator_layout.png: build/layout/comparator.gds layout/picture.py
	$(LAYOUT_PYTHON) layout/picture.py $< $@

clean:
	rm -rf build
