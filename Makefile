PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sequencer layout layout-png eye plots test pytest signoff clean

all: sequencer layout

sequencer: build/sequencer.vvp

build/sequencer.vvp: rtl/sequencer.sv tb/sequencer_cosim.sv
	@mkdir -p build
	iverilog -g2012 -Wall -o $@ -s sequencer_cosim $^

layout: build/gds/core.gds

build/gds/core.gds: layout/core.py cells/tia_half.sp cells/balance_gm.sp
	$(LAYOUT_PYTHON) layout/core.py

layout-png: build/gds/core.gds layout/png.py
	klayout -zz -r layout/png.py -rd gds=build/gds/core.gds -rd png=doc/core_layout.png

benches/eye_light.sp: benches/prbs.py
	$(PYTHON) benches/prbs.py > $@

eye: all
	signoff sim signoff/basepeak.toml eye --corner typical

plots: all
	signoff sim signoff/basepeak.toml eye --corner typical
	signoff sim signoff/basepeak.toml ac --corner typical
	$(PYTHON) doc/plots.py

pytest: all
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit $$?; \
	done

test: pytest signoff

clean:
	rm -rf build
