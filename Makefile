CORNER ?= tt
FILL ?= on
SIGNOFF ?= signoff
CONFIG = signoff/texfill.toml
JOBS ?= $(shell nproc)

BUILD = build
NETLIST = $(BUILD)/xschem/texfill.spice
COSIM = $(BUILD)/rtl/timing_cosim.vvp $(BUILD)/rtl/timing_pair_cosim.vvp
RTL = rtl/texfill_timing.sv
XSCHEM_SOURCES = $(wildcard xschem/*.sch xschem/*.sym) xschem/xschemrc

fill_en_off = 0
fill_en_on = 1

PIP = python3 -m pip install --quiet --disable-pip-version-check --no-cache-dir --root-user-action=ignore

.PHONY: all netlist rtl python sim glitch test signoff clean

all: netlist rtl

# TOP-LEVEL NETLIST
# xschem needs a ~/.xschem folder, or it can exit without writing the netlist.
netlist: $(NETLIST)
$(NETLIST): $(XSCHEM_SOURCES)
	mkdir -p $(dir $@) "$(HOME)/.xschem"
	rm -f $@
	cd $(dir $@) && xschem -n -s -q -x --rcfile $(CURDIR)/xschem/xschemrc --tcl 'set undo_type memory' -o . $(CURDIR)/xschem/texfill.sch
	test -s $@ && grep -q '^\.subckt texfill ' $@

# TIMING GENERATOR FOR D_COSIM
rtl: $(COSIM)
$(BUILD)/rtl/%.vvp: benches/%.sv $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $^

# PYTHON PACKAGES
python:
	$(PIP) -r requirements.txt

# SIMULATIONS
sim: all python
	$(SIGNOFF) sim $(CONFIG) buffer --corner $(CORNER) --samples 0 -j 1

glitch: all python
	@test -n "$(fill_en_$(FILL))" || { echo "FILL must be off or on"; exit 2; }
	$(SIGNOFF) sim $(CONFIG) glitch_single --corner $(CORNER) --samples 0 -j 1 --at fill_en=$(fill_en_$(FILL)) \
		--out $(BUILD)/glitch_$(FILL)_$(CORNER)

test: all
	$(PIP) -r requirements.txt
	python3 -m pytest -q tests

signoff: all
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)

clean:
	rm -rf $(BUILD)
