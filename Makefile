# toucan-dll top-level targets
SHELL := /bin/bash
VENV := .venv
PY := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PIP_DISABLE_PIP_VERSION_CHECK := 1

LOOP_DIR := build/signoff/toucan.sim.loop/spec/loop/tt

.PHONY: all loop plots test pytest signoff dev-loop tuning crossings clean

all: loop tuning plots

$(VENV)/stamp: requirements.txt pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir -q -r requirements.txt
	$(VENV)/bin/pip install --no-cache-dir -q --no-build-isolation -e .
	touch $@

# sim exits non-zero while rows of the loop bench are still pending (the model's), so the
# run is judged by its own output here and by signoff run in make test
loop: $(VENV)/stamp
	mkdir -p build
	signoff sim signoff/toucan.toml loop --corner tt | tee build/loop_tt.log || true
	grep -q '^row lock_typical, met' build/loop_tt.log

plots: $(VENV)/stamp
	$(PY) -m toucan.plots lock $(LOOP_DIR)/loop.raw doc/plots/lock_transient.png
	$(PY) -m toucan.plots tuning build/tuning/tuning.csv doc/plots/tuning_tt.png

tuning: $(VENV)/stamp
	$(PY) benches/dev/tuning.py build/tuning

test: pytest signoff

pytest: $(VENV)/stamp
	$(PY) -m pytest -q

signoff: $(VENV)/stamp
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config; \
	done

dev-loop: $(VENV)/stamp
	mkdir -p build/dev
	cd build/dev && ngspice -b $(CURDIR)/benches/dev/loop_behavioural.sp > loop_behavioural.log
	$(PY) benches/dev/loop_behavioural.py build/dev/loop_behavioural.raw

clean:
	rm -rf build
