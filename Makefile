VENV := .venv
PYTHON := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: venv test signoff check sparams stability function quiescent compress loadpull clean

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

# TESTS
test: venv
	$(PYTHON) -m pytest -q -rx tests

# SIGN-OFF
# Each configuration runs whole, then the open items are printed.
signoff: venv
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

check: test signoff

# ONE BENCH AT THE TYPICAL CORNER
sparams stability function quiescent compress: venv
	signoff sim signoff/ricker_tx.toml $@ --corner typ

# LOAD PULL
# Outside CI. Rewrites doc/loadpull.png and prints the chosen load.
loadpull: venv
	signoff sim benches/loadpull.toml loadpull --corner typ

clean:
	rm -rf build
