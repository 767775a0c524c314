PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := rtl/olosh_sequencer.sv
LEAF_CELLS := olosh_input_gate olosh_hold_switch olosh_hold_cap olosh_buffer olosh_bias
LAYOUT_CELLS := $(LEAF_CELLS) olosh_core
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
export TMPDIR ?= /tmp

.PHONY: sim rtl synth tb flow layout lef crossings records plots datasheet pictures setup test pytest signoff clean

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

# sequencer's own bench and reset test in Icarus
tb:
	bash tb/run.sh sequencer_bench
	bash tb/run.sh reset_test

# sequencer through the stock OpenROAD flow, sky130hd, into build/flow
flow:
	bash flow/run.sh

# drawn cells, one Magic script each
layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/paint.tcl
	@mkdir -p $(@D)
	@rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< > $*.log 2>&1 < /dev/null
	@test -s $@ || { echo "$<: no GDS written, see build/layout/$*.log"; exit 1; }

# the core places the leaf cells' own GDS
build/layout/olosh_core.gds: $(LEAF_CELLS:%=build/layout/%.gds)

# the core's abstract for a chip's top level, from its GDS
lef: build/lef/olosh_core.lef

build/lef/olosh_core.lef: build/layout/olosh_core.gds
	@mkdir -p $(@D)
	@rm -f $@
	cd $(@D) && printf '%s\n' 'gds read $(CURDIR)/$<' 'load olosh_core' 'lef write olosh_core -hide' 'quit -noprompt' \
		| magic -dnull -noconsole -rcfile $(MAGICRC) > olosh_core.log 2>&1
	@test -s $@ || { echo "no LEF written, see build/lef/olosh_core.log"; exit 1; }

setup:
	@$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet --no-cache-dir pytest \
		|| $(PYTHON) -m pip install --quiet --no-cache-dir --break-system-packages pytest

test: setup rtl synth layout lef pytest signoff
	@echo "== signoff/pending"
	@cat signoff/pending

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: rtl layout lef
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
	$(PYTHON) doc/values_table.py signoff/crossings/olosh_crossings.toml build/signoff/olosh_crossings/spec/values.csv \
		'signoff run signoff/crossings/olosh_crossings.toml (make crossings)' > doc/crossings_table.rst

# refresh records with the channel model, outside CI; a miss is recorded too
# Nominal devices at every corner, and the ten mismatch samples at fs_hot,
# 1.62 V, where the droop row is worst, untrimmed and trimmed.
RECORD_CORNERS := tt ss_cold ff_hot fs_hot
RECORD_SUPPLIES := 1.62 1.98
RECORD_SAMPLES := 1 2 3 4 5 6 7 8 9 10
JOBS ?= 3

records: layout
	rm -rf build/records && mkdir -p build/records
	for corner in $(RECORD_CORNERS); do for vdd in $(RECORD_SUPPLIES); do echo $$corner $$vdd; done; done \
		| xargs -P $(JOBS) -n 2 sh -c 'signoff sim signoff/olosh.toml model -j 1 --corner $$0 --at vdd=$$1 \
			--out build/records/$$0_$$1 > build/records/$$0_$$1.log 2>&1 || echo "model bench failed at $$0 $$1"'
	signoff sim signoff/olosh.toml model -j $(JOBS) --corner fs_hot --at vdd=1.62 --samples 10 \
		--out build/records/samples > build/records/samples.log 2>&1 || echo "model bench failed on the samples"
	signoff sim signoff/olosh.toml model_trimmed -j $(JOBS) --corner fs_hot --at vdd=1.62 --samples 10 \
		--out build/records/trimmed > build/records/trimmed.log 2>&1 || echo "trimmed model bench failed on the samples"
	JOBS=$(JOBS) $(PYTHON) -m olosh.records doc/records.rst \
		$(foreach corner,$(RECORD_CORNERS),$(foreach vdd,$(RECORD_SUPPLIES),\
			build/records/$(corner)_$(vdd)/spec/model/$(corner)_temp_125_vdd_$(vdd)/model_parameters.json)) \
		$(RECORD_SAMPLES:%=build/records/samples/spec/model/fs_hot_vdd_1.62_sample_%/model_parameters.json) \
		$(RECORD_SAMPLES:%=build/records/trimmed/spec/model_trimmed/fs_hot_vdd_1.62_sample_%/model_parameters.json)

# layout pictures for the docs, from the built GDS
pictures: $(LAYOUT_CELLS:%=doc/layout_%.png)

doc/layout_%.png: build/layout/%.gds layout/render.py
	klayout -zz -r layout/render.py -rd gds=$< -rd png=$@

# datasheet's table of every row at every corner, from the last whole run
datasheet:
	@test -f build/signoff/olosh/spec/values.csv || { echo "run signoff run signoff/olosh.toml first"; exit 1; }
	$(PYTHON) doc/values_table.py signoff/olosh.toml build/signoff/olosh/spec/values.csv \
		'signoff run signoff/olosh.toml' > doc/datasheet_table.rst

# datasheet plots, outside CI; two runs at a time, one core each
PLOT_CORNERS := tt ss_cold ff_hot fs_hot
PLOT_RUNS := $(foreach bench,droop plain_gate switch_leakage acquisition loop startup,$(PLOT_CORNERS:%=$(bench)_%)) system_tt \
	bias_temp_tt trim_curve_fs_hot

plots: rtl layout
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet --no-cache-dir matplotlib \
		|| $(PYTHON) -m pip install --quiet --no-cache-dir --break-system-packages matplotlib
	rm -rf build/plots
	$(MAKE) -j2 -Otarget --no-print-directory $(PLOT_RUNS:%=build/plots/%.log)
	PYTHONPATH=. $(PYTHON) doc/plots.py build/plots doc

# one bench at one corner, its log beside the run's folder
define plot_run
build/plots/$(1)_%.log:
	@mkdir -p $$(@D)
	signoff sim signoff/olosh.toml $(1) -j 1 --corner $$* $(2) --samples 0 --out build/plots/$(1)_$$* > $$@.part 2>&1 \
		|| { cat $$@.part; exit 1; }
	@mv $$@.part $$@
	@sed '/^Not a sign-off/d' $$@
endef
$(foreach bench,droop plain_gate switch_leakage trim_curve,$(eval $(call plot_run,$(bench),--at temp=125 --at vdd=1.62)))
$(foreach bench,acquisition startup system,$(eval $(call plot_run,$(bench),)))
$(eval $(call plot_run,loop,--at vin=1.05))

# the bias's output current from -40 to 125 C at tt
build/plots/bias_temp_tt.log:
	@mkdir -p $(@D)
	signoff sim signoff/olosh.toml startup -j 1 --corner tt --at temp=-40,0,27,85,125 --samples 0 \
		--out build/plots/bias_temp_tt > $@.part 2>&1 || { cat $@.part; exit 1; }
	@mv $@.part $@
	@sed '/^Not a sign-off/d' $@
