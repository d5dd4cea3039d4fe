# ==========================================================
# Makefile  benches, tests and sign-off of iron-delta
# ==========================================================

CONFIG  := signoff/iron_delta.toml
CORNER  ?= tt
PYTHON  ?= python3
SIMDIR  := build/signoff/iron_delta.sim
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
QCORE_GDS      := build/layout/qcore.gds
QCORE_PNG      := doc/qcore_layout.png

.PHONY: all setup test sim bench crossed signoff plots clean layout qcore model records overload startup datasheet flow

all: test

# python packages the measurements and plots import
setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

test: setup
	$(PYTHON) -m pytest -q tests

# typical-corner loop and its spectrum plot
# The corner's own supply is passed with --at so that every loop row shares one
# run, as the 1.08 V row would otherwise add a second loop run at this corner.
# The plot is made whatever the rows read, and the target then fails if
# signoff sim did.
SIM_VDD = $(shell $(PYTHON) -c "import tomllib; corners = tomllib.load(open('signoff/iron_delta.limits.toml', 'rb'))['corner']; print(next((float(c['vdd']) for c in corners if c['name'] == '$(CORNER)'), ''))")
SIM_RUN = $(SIMDIR).loop/spec/loop/$(CORNER)_vdd_$(SIM_VDD)

sim: setup layout
	$(if $(SIM_VDD),,$(error there is no corner $(CORNER) in signoff/iron_delta.limits.toml))
	status=0; \
	signoff sim $(CONFIG) loop --corner $(CORNER) --samples 0 --at vdd=$(SIM_VDD) || status=1; \
	$(PYTHON) doc/plot_spectrum.py $(SIM_RUN)/loop_wave.txt doc/loop_spectrum_$(CORNER).png || exit 1; \
	exit $$status

# one bench at one corner: make bench BENCH=ota CORNER=slow_cold
bench: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# short block benches at the crossed corners, outside CI
CROSSED := slow_cold_high_supply,fast_hot_low_supply,slow_mos_low_rc,fast_mos_high_rc
# Both runs go ahead when one misses a row, and the target fails if either did.
crossed:
	status=0; \
	signoff sim benches/crossed.toml ota gmc quantizer psr dac1 --corner $(CROSSED) --samples 0 || status=1; \
	signoff sim benches/crossed.toml thresholds --corner $(CROSSED) --samples 2 || status=1; \
	exit $$status

signoff:
	signoff run $(CONFIG)

# model bench at every corner, then the long model records
MODEL_RUNS := build/signoff/iron_delta.sim.model/spec/model
model: layout
	signoff sim $(CONFIG) model --corner tt,slow_cold,slow_hot,fast_hot --samples 0

records: model
	mkdir -p build/records
	$(PYTHON) -m model.sweeps $(MODEL_RUNS) build/records
	$(PYTHON) doc/plot_records.py build/records/records.json $(MODEL_RUNS)/tt/model.json doc

# 1.2 FS overload for 1000 periods on transistors at tt, about an hour
overload: layout
	signoff sim benches/records.toml overload --corner tt

# the loop at slow_cold, read 32 periods after a 10 ns supply ramp from 0 V
startup: layout
	signoff sim benches/records.toml startup_loop --corner slow_cold

# decimator through the stock OpenROAD flow
flow:
	bash flow/run.sh

# results tables from a whole run of both configurations and from make records:
# make datasheet RUN="CI run of abc1234" RECORDS="make records at commit abc1234"
datasheet:
	$(PYTHON) doc/datasheet.py "$(RUN)" build/signoff "$(RECORDS)" build/records/records.json doc/datasheet_tables.rst

# drawn quantizer core: GDS for sign-off and the datasheet's PNG
layout:
	$(KLAYOUT_PYTHON) layout/qcore.py $(QCORE_GDS) $(QCORE_PNG)

qcore: layout
	signoff run signoff/qcore.toml

clean:
	rm -rf build
