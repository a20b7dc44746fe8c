IVERILOG ?= iverilog
VVP ?= vvp
NGSPICE ?= ngspice
PYTHON ?= python3
PYTHON_EXE ?= python3

RTL_BUILD := build/rtl
RTL := rtl/dwa.sv
SYNCHRONISER := model/reset_synchroniser.sv

.PHONY: logic logic-bench logic-cosim overload

logic: $(RTL_BUILD)/dwa_cosim.vvp $(RTL_BUILD)/dwa_tb.vvp

$(RTL_BUILD)/dwa_cosim.vvp: rtl/dwa_cosim.sv $(RTL)
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -o $@ rtl/dwa_cosim.sv $(RTL)

$(RTL_BUILD)/dwa_tb.vvp: tests/logic/dwa_tb.sv tests/logic/dwa_reference.svh $(RTL) $(SYNCHRONISER)
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -grelative-include -Wall -o $@ tests/logic/dwa_tb.sv $(SYNCHRONISER) $(RTL)

# the logic on its own, then around the model with the pointer rotating and frozen
LOGIC_FIGURES := reset_unknowns failures frozen_sfdr_loss_db

logic-bench: $(RTL_BUILD)/dwa_tb.vvp
	$(PYTHON) tests/logic/bench.py $(RTL_BUILD) > $(RTL_BUILD)/logic_bench.log
	@for figure in $(LOGIC_FIGURES); do \
		grep -Eq "^$$figure = -?[0-9.]+$$" $(RTL_BUILD)/logic_bench.log || { echo "logic bench: no $$figure"; exit 1; }; \
	done
	@cat $(RTL_BUILD)/logic_bench.log

# block runs at the four corners, then the model's DC sweep and overload bursts at each
overload: layout logic
	signoff sim signoff/ludem.toml model --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 4 --out build/overload/blocks
	@status=0; for corner in tt ss_hot ss_cold ff_cold; do \
		echo "$$corner:"; \
		$(PYTHON) model/overload.py --blocks build/overload/blocks/spec/model/$$corner/blocks.json --folder build/overload/$$corner || status=1; \
	done; exit $$status

# ngspice lowers the case of sim_args, so the deck runs from the root with a lower-case path
logic-cosim: $(RTL_BUILD)/dwa_cosim.vvp
	@rm -f $(RTL_BUILD)/dwa_cosim.dat
	timeout 120 $(NGSPICE) -b tests/cases/dwa_cosim.cir > $(RTL_BUILD)/dwa_cosim.log 2>&1
	$(PYTHON) tests/cases/dwa_cosim_check.py $(RTL_BUILD)/dwa_cosim.dat

# layouts, drawn by klayout.db scripts
LAYOUTS := build/layout/ota1.gds build/layout/dac.gds

.PHONY: layout layout-setup

layout-setup:
	@$(PYTHON_EXE) -c "import klayout.db" 2>/dev/null || $(PYTHON_EXE) -m pip install --quiet klayout

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.py layout/drawing.py | layout-setup
	@mkdir -p build/layout
	$(PYTHON_EXE) $< $@

# modulator runs and sign-off
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup sim test unit signoff switches comparator decision flow noise plots crossings offsets transfer powerup reset

setup:
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet numpy pytest

sim: setup logic
	$(PYTHON) benches/modulator.py --standalone

unit: setup
	$(PYTHON) -m pytest -q tests

signoff: setup logic layout
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
	@echo "pending:"
	@cat signoff/pending

test: logic logic-cosim signoff unit

# recorded runs outside CI
switches:
	@for corner in tt ss_hot ss_cold ff_cold; do signoff sim signoff/ludem.toml switches --corner $$corner --schematic; done

comparator:
	signoff sim signoff/ludem.toml comparator --corner tt --samples 30 -j 4

decision:
	@for corner in tt ss_hot ss_cold ff_cold; do signoff sim signoff/ludem.toml decision --corner $$corner --out build/decision/$$corner || exit 1; done

flow:
	$(PYTHON) flow/flow.py

noise: layout
	signoff sim signoff/ludem.toml noise --corner tt,ss_hot,ss_cold,ff_cold -j 4 --out build/noise

# curves of the datasheet, from the last sign-off run (RUN) and the model
RUN ?= build/signoff/ludem/spec

plots: layout
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) doc/plot_tone.py $(RUN)/modulator_sine/tt/tone.txt doc/tone_codes.png
	$(PYTHON) doc/plot_transfer.py doc/dc_transfer.png $(RUN)/modulator_dc build/transfer/spec/modulator_dc
	$(PYTHON) doc/plot_psrr.py doc/psrr.png "sample 5=$(RUN)/psrr/tt_sample_5" "sample 1=$(RUN)/psrr/tt_sample_1" "sample 9=$(RUN)/psrr/tt_sample_9"
	$(PYTHON) doc/plot_model.py $(RUN)/model/tt/blocks.json doc/model_spectrum.png doc/model_levels.png
	$(PYTHON_EXE) layout/plot.py build/layout/ota1.gds doc/ota1_layout.png
	$(PYTHON_EXE) layout/plot.py build/layout/dac.gds doc/dac_layout.png

# the transistor-level DC transfer at tt between the inputs of the dc_accuracy row
transfer: layout logic
	signoff sim signoff/ludem.toml modulator_dc --corner tt --at vdc=-0.9,-0.75,-0.25,0.25,0.75,0.9 -j 6 --out build/transfer

offsets: logic
	signoff sim signoff/ludem.toml offset --corner tt --samples 5 -j 5 --out build/offsets

# the whole modulator from 0 V supplies, reset released after the bias has started
powerup: layout logic
	signoff sim signoff/ludem.toml powerup --corner tt,ss_hot,ss_cold,ff_cold -j 2 --out build/powerup

# releases of reset inside phi1 (30 ns) and phi2 (100 ns) at +-0.9 FS, then 20 ns pulses
# of rst_n inside phi1 (10 ns) and phi2 (80 ns) while the loop runs at +0.9 FS
reset: layout logic
	signoff sim signoff/ludem.toml reset_recovery --corner tt,ss_hot,ss_cold,ff_cold --at release_ns=30,100 --at vin_dc=0.9,-0.9 --at pulse_ns=-1 -j 6 --out build/reset/release
	signoff sim signoff/ludem.toml reset_recovery --corner tt,ss_hot,ss_cold,ff_cold --at release_ns=100 --at vin_dc=0.9 --at pulse_ns=10,80 -j 6 --out build/reset/pulse

# one run of each block's shortest bench at the crossings of the specified ranges
CROSSINGS := ss_cold_rc_low ff_hot_low_supply ff_hot_rc_low ff_cold_rc_high tt_vdda_low tt_vddd_low
CROSSING_BENCHES := settling loop1 loop2 startup

# A bench that misses does not stop the others, and make fails at the end.
# The comparator deck has no VDDA, and signoff refuses a deck that ignores a vdd that
# differs between the corners of one run, so it runs one crossing at a time.
# switches probes nets inside the dac, which only its schematic has.
crossings:
	@status=0; corners=$$(echo $(CROSSINGS) | tr ' ' ,); \
	for bench in $(CROSSING_BENCHES); do \
		signoff sim benches/crossings.toml $$bench --corner $$corners -j 4 --out build/crossings/$$bench || status=1; \
	done; \
	for corner in $(CROSSINGS); do \
		signoff sim benches/crossings.toml comparator --corner $$corner --out build/crossings/comparator/$$corner || status=1; \
	done; \
	signoff sim benches/crossings.toml switches --corner $$corners -j 4 --schematic --out build/crossings/switches || status=1; \
	exit $$status
