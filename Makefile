PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := rtl/olosh_sequencer.sv
LAYOUT_CELLS := olosh_hold_switch olosh_hold_cap olosh_buffer
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
export TMPDIR ?= /tmp

.PHONY: sim rtl synth layout crossings pictures setup test pytest signoff clean

# whole circuit at tt with its sequencer
sim: rtl
	signoff sim signoff/olosh.toml system --corner tt

rtl: build/rtl/olosh_sequencer_cosim.vvp

build/rtl/olosh_sequencer_cosim.vvp: rtl/olosh_sequencer_cosim.sv $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

synth: build/rtl/olosh_sequencer.synth.v

build/rtl/olosh_sequencer.synth.v: $(RTL)
	@mkdir -p $(@D)
	yosys -q -l build/rtl/synth.log -p "read_verilog -sv $(RTL); synth -top olosh_sequencer; check -assert; stat; write_verilog -noattr $@"

# drawn cells, one Magic script each
layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	@rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< > $*.log 2>&1 < /dev/null
	@test -s $@ || { echo "$<: no GDS written, see build/layout/$*.log"; exit 1; }

setup:
	@$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet --no-cache-dir pytest \
		|| $(PYTHON) -m pip install --quiet --no-cache-dir --break-system-packages pytest

test: setup rtl synth layout pytest signoff
	@echo "== signoff/pending"
	@cat signoff/pending

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

clean:
	rm -rf build spec .pytest_cache

# corners' crossings of the specification's ranges, outside CI; a miss is recorded too
crossings: rtl layout
	-signoff run signoff/crossings/olosh_crossings.toml
	$(PYTHON) doc/crossings_table.py build/signoff/olosh_crossings/spec/values.csv > doc/crossings_table.rst

# layout pictures for the docs, from the built GDS
pictures: $(LAYOUT_CELLS:%=doc/layout_%.png)

doc/layout_%.png: build/layout/%.gds layout/render.py
	klayout -zz -r layout/render.py -rd gds=$< -rd png=$@
