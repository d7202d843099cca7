# Waitune: 2nd-order 1-bit CT delta-sigma modulator, SKY130
CONFIG := signoff/waitune.toml
PYTHON ?= python3

.PHONY: all deps modulator test pytest signoff pending vth plot

all: modulator

# Python packages the benches' measurements and the tests import
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy matplotlib pytest

# whole modulator on transistors at typical
modulator: deps
	signoff sim $(CONFIG) ones --corner tt
	signoff sim $(CONFIG) sine --corner tt

# what CI runs
test: deps pytest pending signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# doc/sine_tt.png from the sine run of the last sign-off
plot:
	$(PYTHON) scripts/plot_sine.py

# device thresholds for the headroom table
vth:
	for corner in tt ss_cold ss_hot ff_cold; do \
		signoff sim $(CONFIG) vth --corner $$corner --schematic; \
	done
