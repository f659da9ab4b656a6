VENV := .venv
PYTHON := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

# The kit's PCells load in the machine's EDA Python, which has klayout.
PYTHON_EXE ?= /opt/eda/bin/python3
export PYTHON_EXE

.PHONY: venv test layout layout-png signoff check sparams stability function quiescent compress pd_current wake isolation \
        model twotone datasheet detector_curve loadpull crossings rfcmim clean

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

# TESTS
test: venv
	$(PYTHON) -m pytest -q -rx tests

# LAYOUT
# The GDS files are built from the scripts, never committed. The kit's PCell library writes a
# fixed file in /tmp while it loads, so the builds run one after the other, never at once (make -j).
layout:
	$(PYTHON_EXE) layout/pa_core.py
	$(PYTHON_EXE) layout/pa_detector.py

layout-png: layout
	$(PYTHON_EXE) layout/pa_core.py --png doc/pa_core_layout.png
	$(PYTHON_EXE) layout/pa_detector.py --png doc/pa_detector_layout.png

# SIGN-OFF
# Each configuration runs whole, then the open items are printed.
signoff: venv layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

check: test signoff

# ONE BENCH AT THE TYPICAL CORNER
stability function quiescent compress pd_current wake isolation: venv layout
	signoff sim signoff/ricker_tx.toml $@ --corner typ

model: venv layout
	signoff sim signoff/ricker_tx.toml model --corner typ --samples 0 --out build/signoff/ricker_tx.sim.model

sparams: venv layout
	signoff sim signoff/ricker_tx.toml sparams --corner typ --out build/signoff/ricker_tx.sim.sparams
	cp build/signoff/ricker_tx.sim.sparams/spec/sparams/typ/ricker_tx_typ.s2p build/ricker_tx_typ.s2p

# TWO TONES
# Outside CI. The model bench's sweeps and fit at typ, then two tones through the transistors.
twotone: venv layout
	signoff sim benches/twotone.toml twotone --corner typ --samples 0 --out build/signoff/ricker_tx_twotone

# DATASHEET
# From the last whole run of signoff/ricker_tx.toml, which make signoff leaves in build/.
datasheet: venv
	$(PYTHON) -m ricker_tx.datasheet build/signoff/ricker_tx $(if $(COMMIT),--commit $(COMMIT))

# DETECTOR CURVE
# Outside CI. The detector's block bench at typ, then its nominal curve, which is committed.
# SCHEMATIC=1 runs the schematic where the block has no layout yet, and the curve says so.
detector_curve: venv
	signoff sim signoff/pa_detector.toml range --corner typ --samples 0 $(if $(SCHEMATIC),--schematic) \
	  --out build/signoff/pa_detector_curve
	$(PYTHON) -m ricker_tx.detector curve build/signoff/pa_detector_curve ricker_tx/detector_curve.csv

# LOAD PULL
# Outside CI. The grid at each corner, the confirmation of the interpolated choice, then
# doc/loadpull.png and the chosen load and feed.
loadpull: venv
	signoff sim benches/loadpull.toml loadpull --corner slow_hot
	signoff sim benches/loadpull.toml loadpull --corner fast_cold
	signoff sim benches/loadpull.toml loadpull_confirm --corner slow_hot
	signoff sim benches/loadpull.toml loadpull_confirm --corner fast_cold
	$(PYTHON) -m ricker_tx.loadpull combine

# CROSSINGS
# Outside CI. The short benches at the crossing corners, then the bias deck at the four corners.
CROSSINGS := fast_hot_low,passives_slow,passives_fast,capacitors_typical,capacitors_slow

crossings: venv layout
	@mkdir -p build; status=0; \
	signoff sim benches/crossings.toml sparams stability function bias --corner $(CROSSINGS) -j 2 \
	  --out build/signoff/ricker_tx_crossings > build/crossings.log 2>&1 || status=1; \
	signoff sim benches/crossings.toml bias --corner typ,slow_hot,slow_cold,fast_cold -j 2 \
	  --out build/signoff/ricker_tx_crossings_ci >> build/crossings.log 2>&1 || status=1; \
	cat build/crossings.log; exit $$status

# RF MIM RUN
# Outside CI. sparams and function at typ with the RF-path capacitors as cap_rfcmim, beside
# the same benches on the plain circuits, then the differences.
rfcmim: venv
	rm -rf build/rfcmim
	python3 -m ricker_tx.rfcmim write circuits build/rfcmim
	@status=0; \
	signoff sim benches/rfcmim.toml sparams function --corner typ -j 2 \
	  --out build/signoff/ricker_tx_rfcmim || status=1; \
	signoff sim benches/crossings.toml sparams function --corner typ -j 2 --schematic \
	  --out build/signoff/ricker_tx_rfcmim_plain || status=1; \
	python3 -m ricker_tx.rfcmim compare build/signoff/ricker_tx_rfcmim_plain build/signoff/ricker_tx_rfcmim || status=1; \
	exit $$status

clean:
	rm -rf build
