PYTHON ?= python3
PYTHON_EXE ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIG := signoff/coqara.toml

GM_ID_SW ?= 18
CORNER ?= tt
TEMP ?=
SAMPLES ?= 0
BENCHES ?= conversion share_schematic compression compression_schematic offset ifz ifz_schematic step noise enable enable_schematic startup

# Locked corners by process name or by their own name
corner_name = $(or $(filter $(1),tt ss_cold ff_hot),$(if $(filter ss,$(1)),ss_cold,$(if $(filter ff,$(1)),ff_hot,$(error no locked corner for CORNER=$(1)))))

.PHONY: install tables size check-size check-landing bench test unit layout plot model sweeps datasheet clean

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
bench:
	@for bench in $(BENCHES); do \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner $(call corner_name,$(CORNER)) --samples $(SAMPLES) \
	    $(if $(TEMP),--at temp=$(TEMP)) || exit 1; \
	done

# TESTS AND SIGN-OFF
install:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check ".[test]"

unit: install
	$(PYTHON) -m pytest -q tests

test: unit check-size layout
	@for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

# LAYOUT
layout:
	$(PYTHON) layout/mixer_core.py

plot: layout
	$(PYTHON_EXE) layout/plot.py build/layout/mixer_core.gds doc/mixer_core.png

# NOT BUILT YET
model:
	@echo "make model: not built yet, see model_bench in signoff/pending" >&2; exit 1

sweeps:
	@echo "make sweeps: not built yet, see sweeps in signoff/pending" >&2; exit 1

datasheet:
	@echo "make datasheet: not built yet, see datasheet in signoff/pending" >&2; exit 1

clean:
	rm -rf build
