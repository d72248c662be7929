XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all agreement datasheet deps netlists schematics layout models cosim-logic picture unit efficiency logic logic-flow check signoff crossing crossing-blocks crossing-harvester crossing-inside clean

all: netlists layout models cosim-logic

netlists: $(NETLISTS)

# xschem needs its user folder, and a memory undo stack when several run at once
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(dir $@)) -N $(notdir $@) $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

# the bank's leaves are drawn by a script from their sizes; run it after a size change
schematics:
	python3 xschem/draw/gen.py

layout: build/layout/detector_bank.gds

# the averaged model's modules for ngspice
MODELS := $(patsubst model/%.va,build/model/%.osdi,$(wildcard model/*.va))

models: $(MODELS)

build/model/%.osdi: model/%.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

# the calibration logic as Icarus runs it inside ngspice (d_cosim)
cosim-logic: build/logic/cal_logic_cosim.vvp

build/logic/cal_logic_cosim.vvp: rtl/cal_logic.sv rtl/cal_logic_cosim.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -s cal_logic_cosim -o $@ $^

build/layout/detector_bank.gds: layout/detector_bank.tcl
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/detector_bank.tcl

picture: build/layout/detector_bank.gds
	$(PYTHON_EXE) layout/render.py $< layout/detector_bank.png

deps:
	python3 -m pip install -q --disable-pip-version-check -r requirements.txt

unit: deps
	python3 -m pytest -q tests

# the harvester at typical: trim search, then 1 uW into 1.2 V
efficiency: deps netlists
	signoff sim signoff/hiplux.toml efficiency --corner tt

# the calibration logic's Icarus benches, and the stock flow on its own
logic:
	python3 benches/logic.py

logic-flow:
	python3 benches/flow.py

# the datasheet's table and plots from the last sign-off run, which RUN names
datasheet:
	python3 -m hiplux.datasheet build/signoff/hiplux "$(RUN)"

# both configurations run side by side, the bank's filling the cores that the harvester's
# last long runs leave idle; its report is printed after the harvester's, and the worse exit
# code stands
signoff: netlists layout models cosim-logic
	mkdir -p build
	status=0; \
	signoff run signoff/detector_bank.toml > build/signoff-detector_bank.out 2>&1 & bank=$$!; \
	signoff run signoff/hiplux.toml || status=$$?; \
	wait $$bank || { code=$$?; [ $$code -gt $$status ] && status=$$code; }; \
	cat build/signoff-detector_bank.out; \
	exit $$status

# everything CI runs
check: unit signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# crossings of the ranges, outside CI (make -j4 crossing); each run's log lands in build/crossing/
CROSSING_CORNERS := ss_cold_rc_low ff_hot_rc_high ff_hot_low_aux
CROSSING_BENCHES := photodiode alwayson latch vlvh_levels ramp auxstart trim
CROSSING_BLOCKS := $(foreach corner,$(CROSSING_CORNERS),$(CROSSING_BENCHES:%=build/crossing/%.$(corner).log))
CROSSING_HARVESTER := $(foreach corner,tt ss_cold ff_hot,build/crossing/efficiency_range.$(corner).log)
CROSSING_INSIDE := $(foreach corner,tt ss_cold ff_hot,build/crossing/efficiency_inside.$(corner).log)

crossing: crossing-blocks crossing-harvester crossing-inside
crossing-blocks: $(CROSSING_BLOCKS)
crossing-harvester: $(CROSSING_HARVESTER)
crossing-inside: $(CROSSING_INSIDE)

# a run that misses a row still leaves its log, which the README records; each run has its
# own folder, so that make -j can run one bench at several corners. The harvester runs at the
# ends of the maximum-power range and at two points inside it.
build/crossing/efficiency_range.%.log: VMPP := 0.2,0.5
build/crossing/efficiency_inside.%.log: VMPP := 0.28,0.35

build/crossing/efficiency_%.log: netlists
	@mkdir -p $(dir $@)
	-signoff sim crossing/hiplux.toml efficiency --corner $(subst .,,$(suffix $*)) --at vmpp=$(VMPP) \
	  --out $(basename $@) > $@ 2>&1
	@tail -n 12 $@

build/crossing/%.log: netlists
	@mkdir -p $(dir $@)
	-signoff sim crossing/hiplux.toml $(basename $*) --corner $(subst .,,$(suffix $*)) --samples 0 \
	  --out build/crossing/$* > $@ 2>&1
	@tail -n 12 $@

# the model against the transistors at 1 uW, outside CI (make -j3 agreement)
AGREEMENT := $(foreach corner,tt ss_cold ff_hot,build/agreement/$(corner).log)

agreement: $(AGREEMENT)

build/agreement/%.log: netlists layout models
	@mkdir -p $(dir $@)
	-signoff sim crossing/hiplux.toml agreement --corner $* --out build/agreement/$* > $@ 2>&1
	@tail -n 6 $@

clean:
	rm -rf build
