# ----------------------------------------------------------------------------
# Makefile  Humsteer benches, tests and plots
# ----------------------------------------------------------------------------
CONFIG  := signoff/humsteer.toml
VENV    := build/venv
PYTHON  := $(VENV)/bin/python
CORNER  ?= tt
BENCH   ?= gain
CORNERS := tt slow_hot fast_cold slow_cold fast_hot
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all venv test char chain bench corners fine30 signoff clean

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

# fine span, 30 mismatch samples at tt
fine30: venv
	signoff sim $(CONFIG) fine --corner tt --samples 30 -j 2 --out build/fine30; status=$$?; \
	awk -F, '$$1 == "fine_span_mismatch" { n++; s += $$3; q += $$3 * $$3; \
		if (n == 1 || $$3 < lo) lo = $$3; if (n == 1 || $$3 > hi) hi = $$3 } \
		END { m = s / n; printf "fine span over %d samples: min %.2f, max %.2f, mean %.2f, sigma %.2f dB\n", \
		n, lo, hi, m, sqrt((q - n * m * m) / (n - 1)) }' build/fine30/spec/values.csv; \
	exit $$status

signoff: venv
	signoff run $(CONFIG)

clean:
	rm -rf build/signoff build/blocks build/char
