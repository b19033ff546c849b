CORNER ?= tt
FILL ?= on
SIGNOFF ?= signoff
CONFIG = signoff/texfill.toml
CONFIG_GM1 = signoff/texfill_gm1.toml
JOBS ?= $(shell nproc)
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME

BUILD = build
NETLIST = $(BUILD)/xschem/texfill.spice
COSIM = $(BUILD)/rtl/timing_cosim.vvp $(BUILD)/rtl/timing_pair_cosim.vvp
RTL = rtl/texfill_timing.sv
LOGIC = $(BUILD)/logic
XSCHEM_SOURCES = $(wildcard xschem/*.sch xschem/*.sym) xschem/xschemrc

fill_en_off = 0
fill_en_on = 1

PIP = python3 -m pip install --quiet --disable-pip-version-check --no-cache-dir --root-user-action=ignore

GM1_GDS = $(BUILD)/layout/texfill_gm1.gds

ITEMS ?= glitch residual cm_sweep spectra
SWEEP_JOBS ?= 4
SWEEPS = $(BUILD)/sweeps
GLITCH_RUN ?= $(SWEEPS)/glitch/spec/glitch/tt
RESIDUAL_SET ?= $(SWEEPS)/residual/spec/residual
SPECTRA ?= $(SWEEPS)/spectra
NOISE_OUT = $(BUILD)/datasheet/noise
NOISE_RUN = $(NOISE_OUT)/spec/noise/tt
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlist rtl python sim glitch imd test signoff clean layout drc lvs pex logic logic-bench flow sweeps noise_density datasheet

all: netlist rtl layout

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

# TIMING GENERATOR BENCHES AND FLOW
# A bench that stops before its last figure fails here, so that a short run never reads as a pass.
logic: logic-bench flow

logic-bench: $(LOGIC)/timing_check.vvp $(LOGIC)/timing_reset.vvp
	@for bench in timing_check:failures timing_reset:unknown_outputs; do \
		name=$${bench%%:*}; last=$${bench#*:}; \
		vvp -n $(LOGIC)/$$name.vvp >$(LOGIC)/$$name.log 2>&1 || { cat $(LOGIC)/$$name.log; echo "$$name: vvp failed"; exit 1; }; \
		grep -v 'finish called' $(LOGIC)/$$name.log; \
		tail -2 $(LOGIC)/$$name.log | grep -q "^$$last = [0-9]" || { echo "$$name: no $$last figure at the end"; exit 1; }; \
	done

$(LOGIC)/%.vvp: benches/%.sv $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $^

flow:
	bash flow/run_flow.sh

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

# ERROR-AND-NOISE MODEL
# The terms are printed even when a row misses, and the make still fails with signoff's status.
imd: all python
	@test -n "$(fill_en_$(FILL))" || { echo "FILL must be off or on"; exit 2; }
	status=0; $(SIGNOFF) sim $(CONFIG) model --corner $(CORNER) --samples 0 -j 1 --out $(BUILD)/imd_$(CORNER) || status=$$?; \
	python3 model/texfill_model.py terms --params $(BUILD)/imd_$(CORNER)/spec/model/$(CORNER)/model_params.json --fill $(FILL) \
		&& exit $$status

test: all
	$(PIP) -r requirements.txt
	python3 -m pytest -q tests

signoff: all
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)

# LONG SWEEPS
# Too long for CI; doc/sweeps.md keeps every result, failures too.
sweeps: all python
	python3 benches/sweeps.py -j $(SWEEP_JOBS) $(ITEMS)

# DATASHEET
noise_density: all python
	$(SIGNOFF) sim $(CONFIG) noise --corner tt --samples 0 -j 1 --out $(NOISE_OUT)
	python3 doc/plot_datasheet.py noise-density $(NOISE_RUN)

datasheet: noise_density
	python3 doc/plot_datasheet.py plots --glitch $(GLITCH_RUN) --residual $(RESIDUAL_SET) --noise $(NOISE_RUN) --spectra $(SPECTRA)
	klayout -b -r layout/texfill_gm1_png.py -rd gds=$(GM1_GDS) -rd png=doc/img/texfill_gm1_layout.png

# GM1 LAYOUT
# Magic exits 0 even when the script stops on an error, so the GDS is removed first and checked after.
layout: $(GM1_GDS)
$(GM1_GDS): layout/texfill_gm1.tcl
	@test -n "$(PDK_ROOT)" && test -f "$(MAGICRC)" || { echo "no Magic set-up under PDK_ROOT"; exit 2; }
	mkdir -p $(dir $@)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/texfill_gm1.tcl </dev/null >$(BUILD)/layout/magic.log 2>&1 \
		|| { tail -20 $(BUILD)/layout/magic.log; exit 1; }
	@test -s $@ || { tail -20 $(BUILD)/layout/magic.log; echo "Magic wrote no $@"; exit 1; }
	@grep '^texfill_gm1:' $(BUILD)/layout/magic.log

drc lvs: layout
	@test -f $(CONFIG_GM1) || { echo "$(CONFIG_GM1) is missing"; exit 2; }
	$(SIGNOFF) run $(CONFIG_GM1) --only $@ -j 1

pex: layout
	@test -f $(CONFIG_GM1) || { echo "$(CONFIG_GM1) is missing"; exit 2; }
	$(SIGNOFF) run $(CONFIG_GM1) --only pex -j 1
	$(SIGNOFF) extract $(CONFIG_GM1) texfill_gm1
	$(MAKE) netlist rtl python
	$(SIGNOFF) sim $(CONFIG) glitch residual --corner $(CORNER) --samples 0 -j $(JOBS) --out $(BUILD)/pex_$(CORNER)

clean:
	rm -rf $(BUILD)
