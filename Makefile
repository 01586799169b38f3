PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup pulse test pytest signoff blocks

setup:
	$(PYTHON) -m pip install --quiet --requirement requirements.txt

pulse: setup
	signoff sim signoff/khasp.toml pulse --corner tt --samples 0

test: setup pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

blocks:
	signoff sim signoff/khasp.toml bias_block --corner tt
	signoff sim signoff/khasp.toml inject_block --corner tt
