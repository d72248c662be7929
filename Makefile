XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all deps netlists unit efficiency check signoff clean

all: netlists

netlists: $(NETLISTS)

# xschem needs its user folder, and a memory undo stack when several run at once
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(dir $@)) -N $(notdir $@) $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

deps:
	python3 -m pip install -q --disable-pip-version-check -r requirements.txt

unit: deps
	python3 -m pytest -q tests

# the harvester at typical: trim search, then 1 uW into 1.2 V
efficiency: deps netlists
	signoff sim signoff/hiplux.toml efficiency --corner tt

signoff: netlists
	signoff run signoff/hiplux.toml

# everything CI runs
check: unit signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
