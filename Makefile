PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LAYOUTS := $(wildcard layout/khasp_*.tcl)
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: setup pulse test pytest layout signoff blocks

setup:
	$(PYTHON) -m pip install --quiet --requirement requirements.txt

pulse: setup
	signoff sim signoff/khasp.toml pulse --corner tt --samples 0

test: setup pytest layout signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Magic does not always exit non-zero on a script error, so each GDS is removed
# first and must exist afterwards.
layout:
	@mkdir -p build/gds
	@for script in $(LAYOUTS); do \
	  cell=$$(basename $$script .tcl); rm -f build/gds/$$cell.gds; \
	  $(MAGIC) $$script </dev/null >build/gds/$$cell.log 2>&1; \
	  test -s build/gds/$$cell.gds || { echo "layout: $$script wrote no GDS, see build/gds/$$cell.log" >&2; exit 1; }; \
	  echo "layout: build/gds/$$cell.gds"; \
	done

signoff:
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

blocks:
	signoff sim signoff/khasp.toml bias_block --corner tt
	signoff sim signoff/khasp.toml inject_block --corner tt
