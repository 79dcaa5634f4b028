# toucan-dll top-level targets
SHELL := /bin/bash
VENV := .venv
PY := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PIP_DISABLE_PIP_VERSION_CHECK := 1

LOOP_DIR := build/signoff/toucan.sim.loop/spec/loop/tt

# the klayout module lives in the EDA python, not in the venv
KLAYOUT_PYTHON := $(or $(PYTHON_EXE),python3)

.PHONY: all layout layout-plot loop loop-logic startup plots test pytest signoff dev-loop tuning crossings records tap-spacing flow flow-plot clean phase-noise phase-noise-plot ripple pump-transfer pump-transfer-plot

all: loop tuning plots

$(VENV)/stamp: requirements.txt pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir -q -r requirements.txt
	$(VENV)/bin/pip install --no-cache-dir -q --no-build-isolation -e .
	touch $@

# sim exits non-zero while rows of the loop bench are still pending (the model's), so the
# run is judged by its own output here and by signoff run in make test
loop: $(VENV)/stamp layout
	mkdir -p build
	signoff sim signoff/toucan.toml loop --corner tt | tee build/loop_tt.log || true
	grep -q '^row lock_typical, met' build/loop_tt.log

plots: $(VENV)/stamp
	$(PY) -m toucan.plots lock $(LOOP_DIR)/loop.raw doc/plots/lock_transient.png
	$(PY) -m toucan.plots tuning build/tuning/tuning_extracted.csv,build/tuning/tuning.csv doc/plots/tuning_tt.png

# the drawn delay line; the GDS is built, never committed
layout:
	mkdir -p build/layout
	$(KLAYOUT_PYTHON) layout/delayline.py build/layout/delayline.gds

# the front section and stages 0 and 1
layout-plot: layout
	$(KLAYOUT_PYTHON) layout/plot_delayline.py build/layout/delayline.gds doc/plots/delayline_layout.png 0 89

# the line's tuning on the schematic and on the extracted layout, at typical
tuning: $(VENV)/stamp layout
	signoff extract signoff/delayline.toml delayline
	$(PY) benches/dev/tuning.py build/tuning
	$(PY) benches/dev/tuning.py build/tuning build/extracted/delayline.spice tuning_extracted

test: layout pytest signoff

pytest: $(VENV)/stamp
	$(PY) -m pytest -q

# never more simulations at once than cores: with four or more, the analog configuration runs its
# line corners one at a time beside the models configuration on the other cores, and with fewer
# the two run one after the other on every core; the logs are printed in turn, and any that fails
# fails the target
CORES ?= $(shell nproc)
signoff: $(VENV)/stamp layout
	@rm -rf build/signoff-logs && mkdir -p build/signoff-logs; \
	run() { signoff run -j $$2 signoff/$$1.toml > build/signoff-logs/$$1.log 2>&1; \
	        echo $$? > build/signoff-logs/$$1.status; }; \
	if [ $(CORES) -ge 4 ]; then \
	  run delayline 1 & run toucan $$(( $(CORES) - 1 )); wait; \
	else \
	  run toucan $(CORES); run delayline $(CORES); \
	fi; \
	status=0; for name in toucan delayline; do \
	  cat build/signoff-logs/$$name.log; [ "$$(cat build/signoff-logs/$$name.status)" = 0 ] || status=1; \
	done; exit $$status

# each block's shortest bench at the crossings of benches/crossings.toml, outside CI; a run
# that fails is recorded as it is
CROSSING_JOBS ?= 6
CROSSINGS := slow_cold fast_hot_low tt_passives_high tt_passives_low slow_passives_low fast_passives_high
CROSSING_BENCHES := divider refloss tapsample clockselect window taps pump line duty

crossings: $(VENV)/stamp layout
	rm -rf build/crossings && mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do for corner in $(CROSSINGS); do echo $$bench $$corner; done; done | \
	  xargs -P $(CROSSING_JOBS) -n 2 sh -c 'signoff sim benches/crossings.toml $$0 --corner $$1 --samples 0 -j 1 \
	    --out build/crossings/$$0_$$1 > build/crossings/$$0_$$1.log 2>&1; true'
	$(PY) -m toucan.crossings build/crossings "$(CROSSING_BENCHES)" "$(CROSSINGS)" doc/crossings.rst

# the duty settling and gate benches, too long for CI, at every corner; their figures are
# recorded in doc/failures/dutybuffer-rail-settling.rst and doc/gate.rst
records: $(VENV)/stamp layout
	mkdir -p build/records
	for bench in dutysettle gate; do for corner in tt slow fast; do echo $$bench $$corner; done; done | \
	  xargs -P 6 -n 2 sh -c 'signoff sim benches/records.toml $$0 --corner $$1 -j 1 \
	    --out build/records/$$0_$$1 > build/records/$$0_$$1.log 2>&1; true'
	grep -h '^[a-z]* [a-z]*: ' build/records/*.log

# the loop with the logic acting in it through d_cosim, from reset, at every corner; about 90
# CPU minutes a corner here, so it runs outside CI and its figures are recorded in
# doc/loop_logic.rst
loop-logic: $(VENV)/stamp layout
	mkdir -p build/records
	for corner in tt slow fast; do echo $$corner; done | \
	  xargs -P 3 -n 1 sh -c 'signoff sim benches/records.toml looplogic --corner $$0 \
	    --out build/records/looplogic_$$0 > build/records/looplogic_$$0.log 2>&1; true'
	grep -h '^looplogic\|^row' build/records/looplogic_*.log

# the loop with the logic acting in it from a supply ramp at 240 MHz, at slow and cold, outside
# CI; its figures are recorded in doc/loop_logic.rst. sim exits non-zero when a row misses, and
# the run is recorded all the same
STARTUP_CORNERS ?= slow_cold
startup: $(VENV)/stamp layout
	mkdir -p build/records
	for corner in $(STARTUP_CORNERS); do echo $$corner; done | \
	  xargs -P 3 -n 1 sh -c 'signoff sim benches/startup.toml startup --corner $$0 --samples 0 -j 1 \
	    --out build/records/startup_$$0 > build/records/startup_$$0.log 2>&1; true'
	grep -h '^startup\|^row' build/records/startup_*.log

# tap spacing, band ends, line gain and bandwidth, schematic against the configuration's own
# netlists at tt, slow and fast, written to doc/tap_spacing.rst; outside CI
TAP_SPACING_JOBS ?= 3
tap-spacing: $(VENV)/stamp layout
	$(PY) doc/tap_spacing.py --jobs $(TAP_SPACING_JOBS)

dev-loop: $(VENV)/stamp layout
	mkdir -p build/dev
	cd build/dev && ngspice -b $(CURDIR)/benches/dev/loop_behavioural.sp > loop_behavioural.log
	$(PY) benches/dev/loop_behavioural.py build/dev/loop_behavioural.raw

clean:
	rm -rf build

# the logic through the kit's stock OpenROAD flow, judged as the flow bench; outputs stay in build/
FLOW_RESULTS := build/flow/spec/flow/tt/flow/results/sky130hd/toucan_logic/base
flow: $(VENV)/stamp
	signoff sim signoff/toucan.toml flow --out build/flow -j 1

flow-plot:
	QT_QPA_PLATFORM=offscreen $(KLAYOUT_PYTHON) layout/plot_delayline.py $(FLOW_RESULTS)/6_final.gds \
	  doc/plots/logic_routed.png 0 126.56 600

# the noise bench at typical, and the phase noise by source drawn from its loop-shaped spectra;
# sim exits non-zero when any row of the bench misses, and the plot is drawn all the same
NOISE_DIR := build/noise_tt/spec/noise/tt
phase-noise: $(VENV)/stamp layout
	signoff sim signoff/toucan.toml noise --corner tt -j 1 --out build/noise_tt || true
	$(MAKE) phase-noise-plot

phase-noise-plot: $(VENV)/stamp
	$(PY) -m toucan.plots phase-noise $(NOISE_DIR)/shaped_spectra.txt doc/plots/phase_noise_tt.png

# the ripple bench at typical with the line alone, outside CI; the figures are recorded in
# doc/ripple.rst
ripple: $(VENV)/stamp layout
	mkdir -p build/records
	signoff sim benches/ripple.toml ripplerecord --corner tt -j 1 --out build/records/ripple_tt \
	  | tee build/records/ripple_tt.log || true

# the pfd and pump transfer at tt, slow and fast, outside CI; the figures are recorded in
# doc/pump_transfer.rst
PUMP_TRANSFER_CORNERS := tt slow fast
PUMP_TRANSFER_RUNS := $(foreach corner,$(PUMP_TRANSFER_CORNERS),$(corner)=build/pumptransfer/$(corner)/spec/pumptransfer/$(corner))
pump-transfer: $(VENV)/stamp layout
	rm -rf build/pumptransfer && mkdir -p build/pumptransfer
	for corner in $(PUMP_TRANSFER_CORNERS); do echo $$corner; done | \
	  xargs -P 3 -n 1 sh -c 'signoff sim benches/pumptransfer.toml pumptransfer --corner $$0 -j 1 \
	    --out build/pumptransfer/$$0 > build/pumptransfer/$$0.log 2>&1; true'
	cat build/pumptransfer/*.log
	$(MAKE) pump-transfer-plot

pump-transfer-plot: $(VENV)/stamp
	$(PY) -m toucan.pumptransfer report $(PUMP_TRANSFER_RUNS) --plot doc/plots/pump_transfer.png \
	  --note "make pump-transfer at $$(git rev-parse --short HEAD): schematic PFD and pump, extracted line"
