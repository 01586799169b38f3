PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LAYOUTS := $(wildcard layout/khasp_*.tcl)
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: setup pulse test pytest layout pictures signoff blocks crossed vddi trim \
	model-runs enc linearity-record pileup records datasheet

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

# The committed pictures in doc/ are made by this target from the GDS of `make layout`.
pictures: layout
	@for script in $(LAYOUTS); do \
	  cell=$$(basename $$script .tcl); \
	  klayout -zz -r layout/picture.py -rd gds=build/gds/$$cell.gds -rd png=doc/$$cell.png || exit 1; \
	  echo "pictures: doc/$$cell.png"; \
	done

signoff:
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

blocks:
	signoff sim signoff/khasp.toml bias_block --corner tt
	signoff sim signoff/khasp.toml inject_block --corner tt

# RECORDS
# Runs outside CI whose figures are kept in doc/design_notes.rst.
JOBS ?= 8
CROSSED := ss_cold_hv,ss_hot_hv,ff_cold_lv,ff_hot_lv,ss_cold_rc_low,ss_hot_rc_low,ff_cold_rc_high,ff_hot_rc_high

crossed: layout
	signoff sim corners/khasp_crossed.toml pulse loop startup calib linearity \
	  --corner $(CROSSED) --samples 0 -j $(JOBS) --out build/records/crossed

vddi: layout
	signoff sim signoff/khasp.toml pulse --samples 0 --at vddi_offset=-0.1,0.1 -j $(JOBS) --out build/records/vddi

trim: layout
	signoff sim signoff/khasp.toml pulse --corner tt,ss_cold --samples 0 --at code=0,8,15 -j $(JOBS) --out build/records/trim

# MODEL RECORDS
# The model's parameters come from its command bench at every corner; each record
# writes a CSV and a PNG into doc/records/.
model-runs: layout
	signoff sim signoff/khasp.toml model --samples 0 -j $(JOBS) --out build/records/model

# The enc rows hold 10 pF, so at 20 and 30 pF signoff sim reports them missed and exits 1.
# Its exit is not taken here; the record script fails on any run or figure it cannot read.
enc: model-runs
	-signoff sim signoff/khasp.toml noise --corner tt --samples 0 --at cdet=0,10p,20p,30p \
	  -j $(JOBS) --out build/records/noise
	$(PYTHON) -m khasp.records enc --model build/records/model --bench build/records/noise

linearity-record: model-runs
	signoff sim signoff/khasp.toml linearity --samples 0 -j $(JOBS) --out build/records/linearity
	$(PYTHON) -m khasp.records linearity --model build/records/model --bench build/records/linearity

pileup: model-runs
	$(PYTHON) -m khasp.records pileup --model build/records/model

records: enc linearity-record pileup

# DATASHEET
# Plots and results table of doc/datasheet.rst, and the VDDI step and block areas that it
# quotes. The table takes its figures from a whole run of the channel's configuration, by
# default the last `make signoff` in this tree.
VALUES ?= build/signoff/khasp/spec/values.csv
REPORT ?= build/signoff/khasp/report.json

# The rows are judged by the whole run; these runs give waveforms and figures to plot.
# A missed row (peaking_margin stands in the pending list) makes signoff sim exit 1, so
# its exit is not taken, and the plot scripts fail on any run they cannot read.
datasheet: trim
	-signoff sim signoff/khasp.toml pulse --corner tt,ss_hot,ff_cold --samples 0 -j $(JOBS) --out build/datasheet/pulse
	-signoff sim signoff/khasp.toml vddi_step --samples 0 -j $(JOBS) --out build/datasheet/vddi_step
	signoff run signoff/khasp_preamp.toml --only lvs
	signoff run signoff/khasp_shaper.toml --only lvs
	$(PYTHON) -m khasp.datasheet pulse build/datasheet/pulse/spec/pulse doc/datasheet_pulse.png
	$(PYTHON) -m khasp.datasheet trim build/records/trim/spec/pulse doc/datasheet_trim.png
	$(PYTHON) -m khasp.datasheet results $(VALUES) $(REPORT) doc/datasheet_results.rst
