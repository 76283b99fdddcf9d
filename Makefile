SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sequencer sequencer-bench layout layout-png eye plots flow test pytest signoff clean \
	records record-testmode record-startup record-balance record-swing record-crossed \
	record-crossed-sweeps

all: sequencer layout

sequencer: build/sequencer.vvp

build/sequencer.vvp: rtl/sequencer.sv tb/sequencer_cosim.sv
	@mkdir -p build
	iverilog -g2012 -Wall -o $@ -s sequencer_cosim $^

sequencer-bench:
	$(PYTHON) benches/sequencer_bench.py

layout: build/gds/core.gds

build/gds/core.gds: layout/core.py cells/tia_half.sp cells/balance_gm.sp
	$(LAYOUT_PYTHON) layout/core.py

layout-png: build/gds/core.gds layout/png.py
	klayout -zz -r layout/png.py -rd gds=build/gds/core.gds -rd png=doc/core_layout.png

benches/eye_light.sp: benches/prbs.py
	$(PYTHON) benches/prbs.py > $@

benches/eye_pattern.sp: benches/prbs.py
	$(PYTHON) benches/prbs.py --pattern > $@

benches/overload_light.sp: benches/prbs.py
	$(PYTHON) benches/prbs.py --overload > $@

eye: all
	signoff sim signoff/basepeak.toml eye --corner typical

plots: all
	signoff sim signoff/basepeak.toml eye --corner typical --out build/plots/eye
	signoff sim signoff/basepeak.toml ac noise --corner typical,slow,fast --out build/plots/small_signal
	signoff sim signoff/basepeak.toml model --corner typical,slow,fast --out build/plots/model
	$(PYTHON) doc/plots.py

flow:
	$(PYTHON) flow/run.py

pytest: all
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit $$?; \
	done

test: pytest signoff

# sweeps too long for CI; their logs in build/records are read into doc/datasheet.md
CORNERS := typical slow fast
RECORD = signoff sim records/records.toml

records: record-testmode record-startup record-balance record-swing record-crossed record-crossed-sweeps

record-testmode: all
	@mkdir -p build/records
	for corner in $(CORNERS); do \
		$(RECORD) testmode --corner $$corner --samples 40 || exit $$?; \
	done 2>&1 | tee build/records/testmode.log

record-startup: all
	@mkdir -p build/records
	for corner in $(CORNERS); do \
		$(RECORD) startup_ramp --corner $$corner --at ramp=10n,100n,1u,10u,100u,1m || exit $$?; \
	done 2>&1 | tee build/records/startup.log

record-balance: all
	@mkdir -p build/records
	for corner in $(CORNERS); do \
		$(RECORD) balance_range --corner $$corner || exit $$?; \
	done 2>&1 | tee build/records/balance.log

record-swing: all benches/eye_pattern.sp
	@mkdir -p build/records
	for corner in $(CORNERS); do \
		$(RECORD) eye_amplitude --corner $$corner --at ipp=20u,50u,100u,200u,400u || exit $$?; \
	done 2>&1 | tee build/records/swing.log

# crossed corners
# the small-signal and eye benches sweep temperature through their own rows, so only the others take --at temp
CROSSED := $(shell sed -n 's/^name = "\(.*\)"$$/\1/p' records/crossed_corners.toml | paste -sd, -)
CROSSED_OFFSET := ss_1v62_rc_high:85 ss_1v62_rc_low:-20 ss_1v62_rc_low:85 sf_1v62_rc_high:-20 fs_1v62_rc_high:-20
CROSS = signoff sim records/crossed.toml

record-crossed: all
	@mkdir -p build/records
	{ $(CROSS) ac noise loop eye model supply overload --corner $(CROSSED) --out build/signoff/crossed_small; \
	  signoff sim records/crossed_core.toml core_ac --corner $(CROSSED) --out build/signoff/crossed_core; \
	  $(CROSS) pd startup testmode --corner $(CROSSED) --at temp=-20,27,85 --out build/signoff/crossed_temp; \
	  $(CROSS) testmode --corner ss_1v62_rc_low --at temp=85 --samples 40 --out build/signoff/crossed_testmode; \
	  for case in $(CROSSED_OFFSET); do \
	    $(CROSS) offset --corner $${case%:*} --at temp=$${case#*:} --samples 40 --out build/signoff/crossed_offset; \
	  done; } 2>&1 | tee build/records/crossed.log

# the longer sweeps at the crossings, and the offset at the high supply
CROSSED_HIGH := $(shell sed -n 's/^name = "\(.*1v98.*\)"$$/\1/p' records/crossed_corners.toml | paste -sd, -)
CROSS_RECORD = signoff sim records/crossed_records.toml

record-crossed-sweeps: all benches/eye_pattern.sp
	@mkdir -p build/records
	{ $(CROSS_RECORD) balance_range --corner $(CROSSED) --at temp=-20,27,85 --out build/signoff/crossed_balance; \
	  $(CROSS_RECORD) startup_ramp --corner $(CROSSED) --at temp=-20,27,85 --at ramp=10n,100n,1u,10u,100u,1m \
	    --out build/signoff/crossed_startup; \
	  $(CROSS_RECORD) eye_amplitude --corner $(CROSSED) --at temp=-20,27,85 --at ipp=50u,100u,200u,400u \
	    --out build/signoff/crossed_swing; \
	  $(CROSS) offset --corner $(CROSSED_HIGH) --at temp=-20,85 --samples 40 --out build/signoff/crossed_offset_high; \
	} 2>&1 | tee build/records/crossed_sweeps.log

clean:
	rm -rf build
