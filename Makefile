# ----------------------------------------------------------------------------
# Makefile    receive front end benches and tests
# ----------------------------------------------------------------------------

CONFIG := signoff/rxfe.toml
CORE_CONFIG := signoff/rxfe_core.toml
VCO_CONFIG := signoff/rxfe_vco.toml
CORNER ?= tt
PYTHON_EXE ?= python3

.PHONY: all setup test receiver lna vco tuning testpath model model_fit logic flow signoff mixer_check layout layout_png crossings direct_gain iip3_trials phase_noise datasheet \
        vco_mismatch receiver_crossings parasitics

all: receiver

setup:
	python3 -m pip install --quiet --disable-pip-version-check --no-cache-dir -r requirements.txt

test: setup
	python3 -m pytest -q tests

# one nominal receiver run, its steps printed as they go
CHANNEL ?= 418
RECEIVER_OUT := build/receiver
RECEIVER_LOG := $(RECEIVER_OUT)/spec/receiver/$(CORNER)_channel_mhz_$(CHANNEL).0/command.log

receiver: layout
	mkdir -p build
	signoff sim $(CONFIG) receiver --corner $(CORNER) --samples 0 --at channel_mhz=$(CHANNEL) \
	    --out $(RECEIVER_OUT) > $(RECEIVER_OUT).txt 2>&1 & pid=$$!; \
	tail -F --pid=$$pid $(RECEIVER_LOG) 2>/dev/null; \
	wait $$pid; status=$$?; cat $(RECEIVER_OUT).txt; exit $$status

lna vco testpath: layout
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# the VCO alone, at the corners of its own configuration
tuning: layout
	signoff sim $(VCO_CONFIG) $@ --corner $(CORNER) --samples 0

model model_fit: layout
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples 0

# controller testbenches and stock flow, no process corner
logic flow:
	signoff sim $(CONFIG) $@

signoff: layout
	signoff run $(CONFIG)
	signoff run $(CORE_CONFIG)
	signoff run $(VCO_CONFIG)

# mixer design bench, typical corner, with the PDK's combined models
MODELS := $(PDK_ROOT)/sky130A/libs.tech/combined
MIXER_CELLS := circuits/mixer_core.spice circuits/mixer_bias.spice circuits/mixer_load.spice circuits/bb_amp.spice

mixer_check:
	mkdir -p build/mixer_check
	{ head -1 benches/mixer_check.sp; \
	  echo ".param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"; \
	  for file in parameters_fet_tt parameters_res_nom parameters_cap_nom models_global models_fet \
	              models_resistors models_capacitors; do echo ".include $(MODELS)/continuous/$$file.spice"; done; \
	  echo ".include $(MODELS)/corners/tt.spice"; \
	  echo ".include $(MODELS)/rescap/res_typical__cap_typical.spice"; \
	  echo ".include $(MODELS)/rescap/res_typical__cap_typical__lin.spice"; \
	  echo ".temp 27"; echo ".param vdd=1.8"; \
	  cat $(MIXER_CELLS); tail -n +2 benches/mixer_check.sp; } > build/mixer_check/run.sp
	cd build/mixer_check && ngspice -b run.sp > run.log 2>&1
	grep " = " build/mixer_check/run.log

# drawn mixer core and VCO, from source
layout:
	mkdir -p build/layout
	$(PYTHON_EXE) layout/mixer_core.py build/layout/mixer_core.gds
	$(PYTHON_EXE) layout/vco.py build/layout/vco.gds
	signoff extract -D fingers= $(VCO_CONFIG) vco
	python3 layout/fingers.py vco build/extracted/vco.spice build/layout/vco_fingers.spice

# wiring capacitance of both drawn blocks, from Magic's extraction
parasitics: layout
	signoff extract $(CORE_CONFIG) mixer_core
	python3 doc/parasitics.py $(if $(LABEL),--label "$(LABEL)") build/extracted/vco.spice build/extracted/mixer_core.spice

layout_png: layout
	$(PYTHON_EXE) layout/render.py build/layout/mixer_core.gds doc/mixer_core_layout.png
	$(PYTHON_EXE) layout/render.py build/layout/vco.gds doc/vco_layout.png

# crossings beyond the signed-off corners, on a scratch copy, outside CI
crossings:
	python3 benches/crossings.py

# receiver at both band edges at two crossings, on a scratch copy, outside CI
receiver_crossings:
	python3 benches/receiver_crossings.py

# thirty mismatch samples of the tuning bench at two crossings, outside CI
vco_mismatch: layout
	python3 benches/vco_mismatch.py

# whole-circuit gain at 100 kHz, on a scratch copy, outside CI
direct_gain:
	python3 benches/direct_gain.py

# VCO phase-noise estimate at 209 MHz, every corner of the VCO configuration
# unless PHASE_NOISE_CORNERS names some, outside CI
PHASE_NOISE_CORNERS ?=

phase_noise: layout
	python3 benches/phase_noise.py $(PHASE_NOISE_CORNERS)

# linearity trials of benches/trials at tt, on scratch copies, outside CI
iip3_trials:
	python3 benches/iip3_trials.py

# datasheet tables and curves from a sign-off run
RUN ?= build/signoff/rxfe
datasheet:
	python3 doc/datasheet_tables.py $(if $(LABEL),--label "$(LABEL)") $(RUN) $(dir $(RUN))rxfe_core $(dir $(RUN))rxfe_vco
	python3 doc/plots.py $(if $(LABEL),--label "$(LABEL)") $(RUN)
