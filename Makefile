PYTHON ?= python3
PYTHON_EXE ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIG := signoff/coqara.toml
LAYOUTS := $(addprefix build/layout/,mixer_core.gds mixer_core_iq.gds if_buffer.gds bias_gen.gds mixer.gds)

GM_ID_SW ?= 18
CORNER ?= tt
TEMP ?=
SAMPLES ?= 0
BENCHES ?= conversion share_schematic compression compression_schematic offset ifz ifz_schematic step noise enable enable_schematic startup servo model

# Locked corners by process name or by their own name
corner_name = $(or $(filter $(1),tt ss_cold ff_hot),$(if $(filter ss,$(1)),ss_cold,$(if $(filter ff,$(1)),ff_hot,$(error no locked corner for CORNER=$(1)))))

.PHONY: install tables size check-size check-landing bench test unit layout antenna plot model sweeps timestep results datasheet clean

# SIZING
tables:
	$(PYTHON) -m coqara.tables --out build/tables

size: tables
	$(PYTHON) -m coqara.size --tables build/tables --targets sizing/targets.toml --gm-id-sw $(GM_ID_SW)

check-size: tables
	$(PYTHON) -m coqara.size --tables build/tables --targets sizing/targets.toml --gm-id-sw $(GM_ID_SW) --check

check-landing:
	$(PYTHON) -m coqara.landing --targets sizing/targets.toml --gm-id-sw $(GM_ID_SW)

# BENCHES
# The testbenches need the package and the drawn core, since signoff simulates the extracted core.
bench: install layout
	@for bench in $(BENCHES); do \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner $(call corner_name,$(CORNER)) --samples $(SAMPLES) \
	    $(if $(TEMP),--at temp=$(TEMP)) || exit 1; \
	done

# TESTS AND SIGN-OFF
install:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check ".[test]"

unit: install
	$(PYTHON) -m pytest -q tests

test: unit check-size layout antenna
	@for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

# LAYOUT
layout:
	$(PYTHON) layout/mixer_core.py
	$(PYTHON) layout/mixer_core_iq.py
	$(PYTHON) layout/if_buffer.py
	$(PYTHON) layout/bias_gen.py
	$(PYTHON) layout/mixer.py
	$(PYTHON) layout/lef.py mixer

# The kit's antenna rules, which signoff does not run, by Magic on every drawn cell
antenna: layout
	$(PYTHON) layout/antenna.py $(LAYOUTS)

plot: layout
	$(PYTHON_EXE) layout/plot.py build/layout/mixer_core.gds doc/mixer_core.png
	$(PYTHON_EXE) layout/plot.py build/layout/mixer_core_iq.gds doc/mixer_core_iq.png
	$(PYTHON_EXE) layout/plot.py build/layout/if_buffer.gds doc/if_buffer.png
	$(PYTHON_EXE) layout/plot.py build/layout/bias_gen.gds doc/bias_gen.png
	$(PYTHON_EXE) layout/plot.py build/layout/mixer.gds doc/mixer.png

# MODEL
# The model testbenches need the drawn core, since they fit and compare on the extracted netlist.
model: install layout
	mkdir -p build/model
	openvaf model/coqara.va -o build/model/coqara.osdi
	$(PYTHON) -m coqara.sweeps fit --corner $(call corner_name,$(CORNER))

sweeps: install layout
	$(PYTHON) -m coqara.sweeps fit
	$(PYTHON) -m coqara.sweeps run

# The settling, window and time step of the transient testbenches against the landed ones
timestep: install layout
	$(PYTHON) -m coqara.timestep record

# DATASHEET
# The run records come from the last whole run, written with the README table by make results.
results:
	$(PYTHON) -m coqara.results build/signoff/coqara/report.json --records doc/records
	$(PYTHON) -m coqara.pins
	$(PYTHON) -m coqara.results build/signoff/coqara_iq/report.json --pair --records doc/records/iq

datasheet:
	$(PYTHON) -m coqara.datasheet --records doc/records --layout doc/mixer_core.png \
	  --out doc/datasheet.md --plots doc/plots

clean:
	rm -rf build
