# SHINE energy channel
SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export TMPDIR := /tmp
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(CELLS)))

CORNER ?= typ
CONFIG := signoff/shine.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.PHONY: all netlists test check signoff sim corners mismatch testmode blocks crossed datasheet
all: netlists cosim synth layout extracted logic

test:
	python3 -m pytest -q tests

check: all test signoff

# the channel's sign-off runs beside the cells' own, which take one or two cores at a time; its
# report follows theirs
CELL_CONFIGS := $(filter-out $(CONFIG),$(CONFIGS))
signoff: all
	mkdir -p build
	status=0; signoff run $(CONFIG) > build/signoff.channel.log 2>&1 & channel=$$!; \
	for config in $(CELL_CONFIGS); do signoff run $$config || status=1; done; \
	wait $$channel || status=1; cat build/signoff.channel.log; exit $$status

# ToT against peak current over the amplitude sweep
sim: all
	signoff sim $(CONFIG) transfer --corner $(CORNER)

corners: all
	for corner in typ slow fast; do signoff sim $(CONFIG) transfer --corner $$corner || exit 1; done

mismatch: all
	signoff sim $(CONFIG) transfer --corner typ --samples 8

# the block benches at one corner, and where process, passives, supply and temperature cross
blocks: all
	signoff sim bench/blocks.toml $(BLOCK_BENCHES) --corner $(CORNER) --samples 0 | tee build/blocks.$(CORNER).log

CROSSED := slow_hot,fast_cold_low,fast_hot_low,typ_wcs,typ_bcs
BLOCK_BENCHES := input shaper noise pdh ramp comparator trigger level stability
crossed: all
	signoff sim bench/crossed.toml $(BLOCK_BENCHES) --corner $(CROSSED) --samples 0 --out build/crossed | tee build/crossed.log

testmode: all
	signoff sim $(CONFIG) injection --corner $(CORNER) | tee build/testmode.$(CORNER).log
	python3 bench/testmode.py build/testmode.$(CORNER).log

# the Python model against the transistors at one corner, then the model's long records
.PHONY: model
model: all
	signoff sim $(CONFIG) model --corner $(CORNER) --samples 0 -j 1 --out build/model/runs
	python3 model/shine_model.py build/model/runs/spec/model/$(CORNER)/model_parameters.json build/model

# the datasheet from the last sign-off run and the model that its model bench fitted; a clone
# without a run signs off first. RUN_NAME names the run in the datasheet.
datasheet: build/signoff/shine/spec/values.csv
	python3 tools/datasheet.py $(if $(RUN_NAME),--run-name "$(RUN_NAME)")

build/signoff/shine/spec/values.csv:
	$(MAKE) all
	signoff run $(CONFIG)

netlists: $(NETLISTS)

# drawn cells: Magic places the kit's generators, then the GDS gets the layers that Magic leaves out
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := shaper input_stage pdh ramp comparator trigger level_up injector bias
.PHONY: layout
layout: $(addprefix build/layout/,$(addsuffix .gds,$(DRAWN)))

build/layout/%.gds: layout/%.tcl layout/rows.tcl layout/finish_gds.py
	@mkdir -p $(@D) && rm -f $@
	LAYOUT_OUT=$(@D) magic -dnull -noconsole -rcfile $(MAGICRC) $< > $(@D)/$*.magic.log 2>&1 < /dev/null
	@test -s $@ || { tail -20 $(@D)/$*.magic.log; echo "Magic wrote no GDS for $*"; exit 1; }
	$(PYTHON_EXE) layout/finish_gds.py $@
	$(PYTHON_EXE) layout/render.py $@ $(@D)/$*.png

# the input stage takes its sizes from the schematic's netlist, and the ramp, the injector and the bias cell their capacitors
build/layout/input_stage.gds: build/xschem/input_stage.spice
build/layout/ramp.gds: build/xschem/ramp.spice
build/layout/injector.gds: build/xschem/injector.spice
build/layout/bias.gds: build/xschem/bias.spice

# Magic's extraction of each drawn cell, its fingers merged for the channel's runs
.PHONY: extracted
extracted: $(addprefix build/extracted/,$(addsuffix .merged.spice,$(DRAWN)))

build/extracted/%.merged.spice: build/layout/%.gds build/xschem/%.spice tools/merge_parallel.py
	signoff extract layout/extract.toml $*
	python3 tools/merge_parallel.py build/extracted/$*.spice $@

# each drawn cell extracted and signed off alone, its device count against the schematic's,
# then the whole channel's transfer at typical on the extraction
.PHONY: pex
pex: all
	for cell in $(DRAWN); do \
		signoff extract layout/extract.toml $$cell || exit 1; \
		echo "$$cell: $$(grep -ciE '^x' build/extracted/$$cell.spice) devices extracted, $$(grep -ciE '^x' build/xschem/$$cell.spice) in the schematic"; \
		signoff run signoff/$$cell.toml || exit 1; \
	done
	signoff sim $(CONFIG) transfer --corner typ --samples 0

# xschem needs a ~/.xschem folder, and undo in memory when many runs start together
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(@D)) -N $(notdir $@) $< >/dev/null
	@grep -q '^\*\*\.subckt $*' $@ || { echo "xschem wrote no netlist for $*"; rm -f $@; exit 1; }

# FSM for ngspice's d_cosim; vlnggen names the library after the first .v file
.PHONY: cosim
cosim: build/cosim/shine_cosim.so

build/cosim/shine_cosim.so: rtl/shine_cosim.v rtl/shine_fsm.sv
	@rm -rf $(@D) && mkdir -p $(@D)
	cd $(@D) && ngspice vlnggen $(abspath rtl/shine_cosim.v) $(abspath rtl/shine_fsm.sv) > vlnggen.log 2>&1
	@test -f $@ || { cat $(@D)/vlnggen.log; echo "vlnggen built no library"; exit 1; }

# the FSM through the stock ORFS flow, with its slack at slow and fast and the router's violations
.PHONY: flow
flow:
	python3 flow/run_flow.py

# gate-level FSM on the kit's standard cells, for the power bench
.PHONY: synth
synth: build/synth/shine_fsm.spice

build/synth/shine_fsm.v: rtl/shine_fsm.sv synth/fsm.tcl
	@mkdir -p $(@D)
	yosys -q -l build/synth/yosys.log -c synth/fsm.tcl

build/synth/shine_fsm.spice: build/synth/shine_fsm.v tools/netlist_spice.py
	python3 tools/netlist_spice.py $< $(STDCELL_SPICE) $@

# self-checking testbench of the FSM around a model of the channel, and the reset test, in Icarus
.PHONY: logic
LOGIC_BENCH := tb/channel_model.sv tb/shine_tb.sv
LOGIC_INCLUDES := tb/shine_ports.svh
logic: build/logic/shine_tb.vvp build/logic/reset_test.vvp

# the include is a prerequisite but not a source
build/logic/shine_tb.vvp: $(LOGIC_BENCH) rtl/shine_fsm.sv $(LOGIC_INCLUDES)
	@mkdir -p $(@D)
	iverilog -g2012 -I tb -s shine_tb -o $@ $(filter-out %.svh,$^) 2> $(@D)/shine_tb.build.log || { cat $(@D)/shine_tb.build.log; exit 1; }

build/logic/reset_test.vvp: tb/reset_test.sv rtl/shine_fsm.sv $(LOGIC_INCLUDES)
	@mkdir -p $(@D)
	iverilog -g2012 -I tb -s reset_test -o $@ $(filter-out %.svh,$^) 2> $(@D)/reset_test.build.log || { cat $(@D)/reset_test.build.log; exit 1; }
