# Waitune: 2nd-order 1-bit CT delta-sigma modulator, SKY130
CONFIG := signoff/waitune.toml
PYTHON ?= python3

.PHONY: all modulator test pytest signoff pending vth

all: modulator

# whole modulator on transistors at typical
modulator:
	signoff sim $(CONFIG) ones --corner tt
	signoff sim $(CONFIG) sine --corner tt

# what CI runs
test: pytest pending signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# device thresholds for the headroom table
vth:
	for corner in tt ss_cold ss_hot ff_cold; do \
		signoff sim $(CONFIG) vth --corner $$corner --schematic; \
	done
