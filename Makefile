# ----------------------------------------------------------------------------
# Makefile  Humsteer benches, tests and plots
# ----------------------------------------------------------------------------
CONFIG  := signoff/humsteer.toml
VENV    := build/venv
PYTHON  := $(VENV)/bin/python
CORNER  ?= tt
BENCH   ?= gain
CORNERS := tt slow_hot fast_cold slow_cold fast_hot
CROSSINGS := fast_hot_low slow_cold_high slowdev_fastpas_cold_low slowdev_fastpas_cold_high \
             slowdev_fastpas_hot_low slowdev_fastpas_hot_high fastdev_slowpas_cold_low \
             fastdev_slowpas_cold_high fastdev_slowpas_hot_low fastdev_slowpas_hot_high
CROSSING_BENCHES := gain noise compression drift fine power headroom startup loop steer
JOBS ?= 4
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all venv test char chain law plots bench corners crossings fine30 drift30 vce-samples vce-sweep \
        logic cosim flow code \
        compression-long two-tone channels noise-budget signoff layout layout-png clean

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
# Gain-code logic
# ----------------------------------------------------------------------------
logic:
	bash tb/run.sh

# the logic for ngspice's d_cosim, read by the ramp bench
cosim:
	mkdir -p build/cosim
	iverilog -g2012 -o build/cosim/gain_code_cosim.vvp benches/parts/gain_code_cosim.sv rtl/gain_code.sv

flow:
	flow/run.sh

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
# the kit's cell library writes its preprocessed cells under a fixed name in
# the temporary folder, so each checkout gives KLayout a folder of its own
KLAYOUT := TMPDIR=$(abspath build/tmp) KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

layout:
	mkdir -p build/tmp
	$(KLAYOUT) -r layout/input_stage.py
	$(KLAYOUT) -r layout/gain_stage.py

layout-png: venv layout
	$(PYTHON) -m humsteer.plots input_stage --layout $(LAYOUT) --out doc
	$(PYTHON) -m humsteer.plots gain_stage --layout $(LAYOUT) --out doc

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------
# quick look: the law at 27 C in 0.2 V steps, then the band gain
chain: venv layout
	signoff sim $(CONFIG) law --corner tt --at law_step=0.2 --out build/chain/law
	signoff sim $(CONFIG) gain --corner tt --out build/chain/gain
	$(PYTHON) -m humsteer.plots gain_law --law build/chain/law --out build/chain

# the datasheet's law: 0.05 V steps at -20, 27 and 120 C
law: venv layout
	signoff sim $(CONFIG) law --corner tt --at temp=-20,27,120 -j 3 --out build/law

bench: venv
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the datasheet's gain against code at -20, 27 and 120 C
code: venv layout
	signoff sim $(CONFIG) code --corner tt --at temp=-20,27,120 -j 3 --out build/code

corners: venv
	for corner in $(CORNERS); do signoff sim $(CONFIG) $(BENCH) --corner $$corner || exit 1; done

# Crossing corners, outside CI; mismatch is left to the CI corners
crossings: venv
	signoff sim sweeps/crossings.toml $(CROSSING_BENCHES) --corner $(shell echo $(CROSSINGS) | tr ' ' ',') \
		--samples 0 -j $(JOBS) --out build/crossings

# Peak VCE under drive, outside CI: ten mismatch samples at fast_cold, and
# every corner's sweep read up to its own 1 dB point
STAGES := xdut.xs1. xdut.xs2. xdut.xs3.

vce-samples: venv
	signoff sim sweeps/vce_mismatch.toml compression --corner fast_cold --samples 10 -j $(JOBS) \
		--out build/vce_samples

vce-sweep: venv
	signoff sim $(CONFIG) compression --corner $(shell echo $(CORNERS) | tr ' ' ',') --samples 0 \
		-j $(JOBS) --out build/vce_sweep
	for corner in $(CORNERS); do echo "$$corner"; \
		$(PYTHON) -m humsteer.measure compression --dir build/vce_sweep/spec/compression/$$corner \
			--vce-devices $(STAGES) --up-to-p1db --safe-vce 1.5 || exit 1; done

# fine span, 30 mismatch samples at tt
fine30: venv
	signoff sim $(CONFIG) fine --corner tt --samples 30 -j $(JOBS) --out build/fine30; status=$$?; \
	awk -F, '$$1 == "fine_span_mismatch" { n++; s += $$3; q += $$3 * $$3; \
		if (n == 1 || $$3 < lo) lo = $$3; if (n == 1 || $$3 > hi) hi = $$3 } \
		END { m = s / n; printf "fine span over %d samples: min %.2f, max %.2f, mean %.2f, sigma %.2f dB\n", \
		n, lo, hi, m, sqrt((q - n * m * m) / (n - 1)) }' build/fine30/spec/values.csv; \
	exit $$status

# drift at mid control, 30 mismatch samples at tt
drift30: venv
	signoff sim $(CONFIG) drift --corner tt --samples 30 -j $(JOBS) --out build/drift30; status=$$?; \
	awk -F, '$$1 == "drift_mismatch" { n++; s += $$3; q += $$3 * $$3; \
		if (n == 1 || $$3 < lo) lo = $$3; if (n == 1 || $$3 > hi) hi = $$3 } \
		END { m = s / n; printf "drift over %d samples: min %.3f, max %.3f, mean %.3f, sigma %.3f dB\n", \
		n, lo, hi, m, sqrt((q - n * m * m) / (n - 1)) }' build/drift30/spec/values.csv; \
	exit $$status

# Compression with 60 ns a level, against the 5.2 ns of CI
compression-long: venv
	signoff sim $(CONFIG) compression --corner fast_cold,slow_hot --samples 0 --at level_ns=60 \
		-j $(JOBS) --out build/compression_long

# Output noise at maximum gain by device group, in percent, at any chain or
# crossing corner
BUDGET_CORNERS ?= slow_hot

noise-budget: venv layout
	signoff sim sweeps/crossings.toml noise_budget --corner $(shell echo $(BUDGET_CORNERS) | tr ' ' ',') \
		--samples 0 -j $(JOBS) --out build/noise_budget
	for corner in $(BUDGET_CORNERS); do echo "$$corner"; \
		column -t build/noise_budget/spec/noise_budget/$$corner/post.log || exit 1; done

# Two-tone IIP3 of the transistors at minimum gain, outside CI
two-tone: venv
	signoff sim $(CONFIG) two_tone --corner tt --samples 0 --out build/two_tone

# Empty-channel ratio of the transistors at minimum gain under the model's
# modulated and unmodulated carriers, outside CI
channels: venv layout
	signoff sim $(CONFIG) channels channels_unmodulated --corner tt,slow_cold --samples 0 -j 4 \
		--out build/channels

# ----------------------------------------------------------------------------
# Datasheet curves
# ----------------------------------------------------------------------------
RUN ?= build/signoff/humsteer
LAW ?= build/law
CODE ?= build/code
LAYOUT ?= build/layout

# RUN is a whole sign-off run (its spec/BENCH/tt folders), LAW what make law writes
plots: venv
	$(PYTHON) -m humsteer.plots all --run $(RUN) --law $(LAW) --code $(CODE) --layout $(LAYOUT) --out doc

signoff: venv
	signoff run $(CONFIG)

clean:
	rm -rf build/signoff build/blocks build/char
