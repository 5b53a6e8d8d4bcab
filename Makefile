# ----------------------------------------------------------------------------
# Makefile  Humsteer benches, tests and plots
# ----------------------------------------------------------------------------
CONFIG  := signoff/humsteer.toml
VENV    := build/venv
PYTHON  := $(VENV)/bin/python
CORNER  ?= tt
BENCH   ?= gain
CORNERS := tt slow_hot fast_cold slow_cold fast_hot
CROSSINGS := fast_hot_low slowdev_fastpas_cold_low slowdev_fastpas_cold_high \
             slowdev_fastpas_hot_low slowdev_fastpas_hot_high fastdev_slowpas_cold_low \
             fastdev_slowpas_cold_high fastdev_slowpas_hot_low fastdev_slowpas_hot_high
CHAIN_BENCHES := gain noise compression drift fine power headroom startup loop steer law
JOBS ?= 4
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all venv test char chain bench corners crossings signoff clean

all: test chain

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# ----------------------------------------------------------------------------
# Tests and tables
# ----------------------------------------------------------------------------
test: venv
	$(PYTHON) -m pytest -q tests

char: venv
	$(PYTHON) char/tables.py

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------
chain: venv
	signoff sim $(CONFIG) law --corner tt
	signoff sim $(CONFIG) gain --corner tt
	$(PYTHON) -m humsteer.plots law build/signoff/humsteer.sim.law/spec/law/tt doc/gain_law.png

bench: venv
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

corners: venv
	for corner in $(CORNERS); do signoff sim $(CONFIG) $(BENCH) --corner $$corner || exit 1; done

# Crossing corners, outside CI; mismatch is left to the CI corners
crossings: venv
	signoff sim sweeps/crossings.toml $(CHAIN_BENCHES) --corner $(shell echo $(CROSSINGS) | tr ' ' ',') \
		--samples 0 -j $(JOBS) --out build/crossings

signoff: venv
	signoff run $(CONFIG)

clean:
	rm -rf build/signoff build/blocks build/char
