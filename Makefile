CELLS   := ota1 ota2 int1_rc int2_rc dac_sw comp rzlogic bias
PYTHON  ?= python3
CONFIG  := signoff/lahmon.toml
NETLIST := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlist sim test signoff clean long-spectrum

all: netlist

netlist: $(NETLIST)

build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc -o $(@D) -N $(@F) $< >$(@D)/$*.xschem.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no subckt in $@"; cat $(@D)/$*.xschem.log; exit 1; }

sim: netlist
	$(PYTHON) -m lahmon.sim

# Hours on one thread, so it stays out of CI and out of signoff/.
CORNER ?= ss_cold
CLOCKS ?= 8192
BIN    ?= 5
LONG   := build/long_spectrum/$(CORNER)-$(shell git rev-parse --short HEAD)

long-spectrum: netlist
	signoff sim benches/long.toml long_sine --corner $(CORNER) --at clocks=$(CLOCKS) --at bin=$(BIN) --out $(LONG)
	cp $(LONG)/spec/long_sine/$(CORNER)*/spectrum.png build/long_spectrum_$(CORNER).png
	@echo "picture build/long_spectrum_$(CORNER).png"

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: netlist
	$(PYTHON) -m pytest -q tests
	for config in $(CONFIGS); do signoff run $$config || exit 1; done
	@echo "--- signoff/pending"; cat signoff/pending

clean:
	rm -rf build
