# ==============================================================================
# Makefile: builds and runs the twin-rail droop canceller
# ==============================================================================

XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES    := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS  := $(LEAVES:%=build/netlist/%.spice)

.PHONY: all netlist sim layout sequencer flow wake curves temperature sweep_on_time sweep_turnoff unit signoff signoff-analog signoff-% test clean

all: netlist sim layout

# ------------------------------------------------------------------------------
# Leaf netlists from xschem
# ------------------------------------------------------------------------------
# xschem comments out the .subckt and .ends lines of its top cell, so they are
# restored here to give a netlist that ngspice can include directly. A long
# port list wraps onto commented continuation lines, which are restored too.
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) $<
	sed -i -e 's/^\*\*\.subckt /.subckt /' -e '/^\.subckt /{:a' -e 'n;s/^\*+/+/;ta' -e '}' \
	    -e 's/^\*\*\.ends/.ends/' $@
	test -s $@

# ------------------------------------------------------------------------------
# Core layouts from their Magic scripts
# ------------------------------------------------------------------------------
# Each script draws one cell and writes build/layout/CELL.gds. Nothing of the
# layout is committed but the script.

MAGICRC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS   := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) < /dev/null > $*.log 2>&1 \
	    || { cat $*.log; exit 1; }
	test -s $@

# ------------------------------------------------------------------------------
# Sequencer image for d_cosim, its Icarus benches and its flow
# ------------------------------------------------------------------------------

sim: build/sim/wake_sequencer.vvp

build/sim/wake_sequencer.vvp: rtl/wake_sequencer.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s wake_sequencer -o $@ $<

sequencer:
	signoff sim signoff/droop_canceller.toml sequencer

flow:
	signoff sim signoff/droop_canceller.toml flow

# ------------------------------------------------------------------------------
# Main job: one wake at tt, with and without the canceller
# ------------------------------------------------------------------------------
# The supplies are tt's own, so that the cold-headroom row's supplies are not
# run at tt as well.

VENV      := build/venv
WAKE_RUN  := build/signoff/droop_canceller.sim.wake/spec/wake/tt_vdd_1.8_vddh_3.3

$(VENV)/bin/python:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet matplotlib==3.11.2

wake: netlist sim layout $(VENV)/bin/python
	signoff sim signoff/droop_canceller.toml wake --corner tt --at vdd=1.8 --at vddh=3.3
	$(VENV)/bin/python tools/plot_wake.py $(WAKE_RUN)/wake.txt build/wake_tt.png

# Turn-on and ramp at the six corners, from the records of a whole signoff
# run of droop_canceller.toml, which SPEC_RUN names

SPEC_RUN  := build/signoff/droop_canceller/spec

curves: $(VENV)/bin/python
	$(VENV)/bin/python tools/plot_curves.py turnon $(SPEC_RUN) build/turnon_corners.png
	$(VENV)/bin/python tools/plot_curves.py ramp $(SPEC_RUN) build/ramp_corners.png

# Sink bias and trimmed held current from -40 to 85 C at tt, ss_cold and
# ff_hot, with nominal supplies so that temperature alone moves them. signoff
# sim ends nonzero when a row misses at these points, which the plot does
# not judge, so its output must only show that it finished; the plot fails
# on any missing figure.

TEMPERATURES := -40,-15,10,27,55,85
TEMP_RUN     := build/signoff/droop_canceller.sim.temperature

temperature: netlist sim layout $(VENV)/bin/python
	mkdir -p build/signoff
	signoff sim signoff/droop_canceller.toml sink_bias turnon --corner tt,ss_cold,ff_hot --samples 0 \
	    --at vdd=1.8 --at vddh=3.3 --at temp=$(TEMPERATURES) -j $(MODELS_CORES) --out $(TEMP_RUN) \
	    > $(TEMP_RUN).txt || grep -q "^Not a sign-off" $(TEMP_RUN).txt
	cat $(TEMP_RUN).txt
	$(VENV)/bin/python tools/plot_temperature.py $(TEMP_RUN).txt build/temperature.png

# ------------------------------------------------------------------------------
# Model sweeps
# ------------------------------------------------------------------------------
# Both sweeps start from the parameters of one model bench run at tt, which is
# made here when MODEL_RUN holds none. MODEL_RUN can name another run folder.

MODEL_RUN := build/signoff/droop_canceller.sim.model/spec/model/tt
SWEEPS    := build/sweeps

$(MODEL_RUN)/model_parameters.txt: | netlist sim layout
	signoff sim signoff/droop_canceller.toml model --corner tt

sweep_on_time sweep_turnoff: sweep_%: $(VENV)/bin/python $(MODEL_RUN)/model_parameters.txt
	@mkdir -p $(SWEEPS)
	$(VENV)/bin/python tools/sweep_model.py $* $(MODEL_RUN)/model_parameters.txt $(SWEEPS)/$*.csv $(SWEEPS)/$*.png

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------
# signoff runs every configuration whole, and a SIGNOFF FAIL or ERROR fails
# the target. The models configuration, which holds nearly all the
# simulation time, runs on all cores but one, and beside it the three analog
# ones run one after another on that one, so that no more runs start than
# there are cores. Each run's output is printed whole once it ends, and the
# pending list after the verdicts.

CONFIGS        := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
ANALOG_CONFIGS := $(filter-out signoff/droop_canceller.toml,$(CONFIGS))
CORES          := $(shell nproc)
ANALOG_CORES   := 1
MODELS_CORES   := $(shell echo $$(( $(CORES) > $(ANALOG_CORES) + 1 ? $(CORES) - $(ANALOG_CORES) : 1 )))

unit:
	python3 -m unittest discover -s tests -p 'test_*.py' -v

signoff: netlist sim layout
	@status=0; \
	$(MAKE) --no-print-directory --output-sync=target --keep-going -j 2 \
	    signoff-droop_canceller signoff-analog || status=1; \
	echo; echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

signoff-droop_canceller: CONFIG_CORES = $(MODELS_CORES)
signoff-%: CONFIG_CORES ?= $(ANALOG_CORES)

signoff-analog:
	@status=0; \
	for config in $(ANALOG_CONFIGS:signoff/%.toml=%); do \
	    $(MAKE) --no-print-directory signoff-$$config || status=1; \
	done; \
	exit $$status

signoff-%:
	@start=$$(date +%s); status=0; \
	signoff run signoff/$*.toml -j $(CONFIG_CORES) || status=$$?; \
	echo "signoff run signoff/$*.toml: $$(( $$(date +%s) - start )) s"; \
	exit $$status

test: unit signoff

clean:
	rm -rf build
