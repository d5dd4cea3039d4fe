# ==========================================================
# Makefile  benches, tests and sign-off of iron-delta
# ==========================================================

CONFIG  := signoff/iron_delta.toml
CORNER  ?= tt
PYTHON  ?= python3
SIMDIR  := build/signoff/iron_delta.sim

.PHONY: all setup test sim bench signoff plots clean

all: test

# python packages the measurements and plots import
setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

test: setup
	$(PYTHON) -m pytest -q tests

# typical-corner loop and its spectrum plot
sim: setup
	signoff sim $(CONFIG) loop --corner $(CORNER) --samples 0
	$(PYTHON) doc/plot_spectrum.py $(SIMDIR).loop/spec/loop/$(CORNER)/loop_wave.txt doc/loop_spectrum_$(CORNER).png

# one bench at one corner: make bench BENCH=ota CORNER=slow_cold
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
