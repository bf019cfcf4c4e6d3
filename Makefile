CELLS   := ota1 ota2 int1_rc int2_rc dac_sw comp rzlogic bias
PYTHON  ?= python3
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
CONFIG  := signoff/lahmon.toml
NETLIST := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlist layout merged pictures sim crossings long-spectrum gm-sweep model-curves psrr-curve k2-sweep trim-bench trim-flow test signoff clean runtime

all: netlist

netlist: $(NETLIST)

build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc -o $(@D) -N $(@F) $< >$(@D)/$*.xschem.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no subckt in $@"; cat $(@D)/$*.xschem.log; exit 1; }

LAYOUTS := ota1 ota2 int1_rc int2_rc dac_sw bias comp rzlogic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(LAYOUTS:%=build/layout/%.gds)

# Each script draws its cell and writes the GDS in the same Magic run. Magic exits 0 after an
# error in a script, so the old GDS is removed first and a failed script leaves none.
build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p $(@D) && rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null >$*.magic.log 2>&1 || { tail -20 $*.magic.log; exit 1; }
	@test -s $@ || { echo "no GDS from $<"; tail -20 $(@D)/$*.magic.log; exit 1; }

# Magic's extraction of every drawn cell with transistors and of the macro, through signoff, and the
# same netlist with the parallel fingers of each transistor merged (lahmon/fingers.py), which the rows
# of signoff/lahmon.toml and signoff/macro.toml simulate.
# Each cell is extracted through the configuration of kind analog that holds its layout.
# dac_sw and rzlogic stay with signoff's own extraction, because planted faults redraw them and a
# layout that no longer matches its schematic gets no merged netlist.
MERGED := ota1 ota2 bias comp lahmon
GROUP_ota1 := integ1
GROUP_ota2 := integ2
GROUP_bias := bias
GROUP_comp := quantizer
GROUP_lahmon := macro

# The macro's configuration simulates the merged netlist itself, so its extraction runs without it.
EXTRACT_lahmon := -D merged_netlist=

merged: $(MERGED:%=build/merged/%.spice)

define merge-fingers
	@mkdir -p $(@D)
	signoff extract signoff/$(GROUP_$*).toml $* $(EXTRACT_$*) --out $(@D)/$*.extract >$(@D)/$*.extract.log 2>&1 || { cat $(@D)/$*.extract.log; exit 1; }
	$(PYTHON) -m lahmon.fingers build/extracted/$*.spice $@
endef

build/merged/%.spice: build/layout/%.gds build/netlist/%.spice lahmon/fingers.py
	$(merge-fingers)

build/merged/lahmon.spice: build/merged/%.spice: build/layout/%.gds build/netlist/lahmon_macro.spice lahmon/fingers.py
	$(merge-fingers)

# The layout pictures in doc/ are drawn from the built GDS by layout/picture.py.
pictures: layout
	for cell in $(LAYOUTS); do $(PYTHON_EXE) layout/picture.py build/layout/$$cell.gds doc/$${cell}_layout.png || exit 1; done

sim: netlist layout merged
	$(PYTHON) -m lahmon.sim

# Once, outside CI: every block bench at the crossings of the ranges, into doc/crossings.rst.
crossings: netlist layout merged
	$(PYTHON) -m lahmon.crossings

# Hours on one thread, so it stays out of CI and out of signoff/.
CORNER ?= tt
CLOCKS ?= 8192
BIN    ?= 5
RELTOL ?= 1e-4
LONG   := build/long_spectrum/$(CORNER)-$(RELTOL)-$(shell git rev-parse --short HEAD)

long-spectrum: netlist layout merged
	signoff sim benches/long.toml long_sine --corner $(CORNER) --at clocks=$(CLOCKS) --at bin=$(BIN) --at reltol=$(RELTOL) --out $(LONG)
	cp $(LONG)/spec/long_sine/$(CORNER)*/spectrum.png build/long_spectrum_$(CORNER)_$(RELTOL).png
	@echo "picture build/long_spectrum_$(CORNER)_$(RELTOL).png"

# TRIM LOGIC
TRIM_RTL   := rtl/trim_search.sv
TRIM_BUILD := build/trim
IVERILOG   := iverilog -g2012 -Wall -Wno-timescale

# The testbench goes first on the command line, so that its timescale reaches the RTL.
trim-bench:
	@mkdir -p $(TRIM_BUILD)
	$(IVERILOG) -o $(TRIM_BUILD)/trim_search_tb.vvp tb/trim_search_tb.sv tb/modulator_model.sv $(TRIM_RTL)
	$(IVERILOG) -o $(TRIM_BUILD)/trim_reset_tb.vvp tb/trim_reset_tb.sv $(TRIM_RTL)
	vvp -n $(TRIM_BUILD)/trim_search_tb.vvp
	vvp -n $(TRIM_BUILD)/trim_reset_tb.vvp

trim-flow:
	flow/trim_flow.sh

# OTA1's gm against the loop model's SNDR, into doc/gm_sweep.rst and doc/gm_sweep.png. The block
# figures come from the model bench at GM_CORNER, ss_hot by default for its least gain and bandwidth
# and its hottest resistors, or from any blocks.json given as GM_BLOCKS.
GM_CORNER ?= ss_hot
GM_BLOCKS ?= build/gm_sweep/$(GM_CORNER)/blocks.json

gm-sweep: $(GM_BLOCKS)
	$(PYTHON) -m lahmon.gm_sweep $(GM_BLOCKS) --doc doc

# The datasheet's model curves, from the same block figures.
model-curves: $(GM_BLOCKS)
	$(PYTHON) -m lahmon.curves $(GM_BLOCKS) --doc doc

# Rdac2 against the loop model's SNDR and swings at every corner, into doc/k2_sweep.rst and .png
K2_CORNERS := tt ss_cold ss_hot ff_hot
K2_WORKERS ?= 4

k2-sweep: $(K2_CORNERS:%=build/gm_sweep/%/blocks.json)
	$(PYTHON) -m lahmon.k2_sweep $^ --doc doc --workers $(K2_WORKERS)

# The datasheet's supply rejection curve at tt, drawn integrator 1 without mismatch
psrr-curve: netlist layout merged
	signoff sim $(CONFIG) psrr --corner tt --samples 0 --out build/psrr
	$(PYTHON) -m lahmon.psrr_curve build/psrr/spec/psrr/tt doc/psrr_tt.png \
	  --title "tt, drawn integrator 1, commit $(shell git rev-parse --short HEAD)"

build/gm_sweep/%/blocks.json: | netlist layout merged
	signoff sim $(CONFIG) model --corner $* --out build/gm_sweep/$*/run
	cp build/gm_sweep/$*/run/spec/model/$(*)*/blocks.json $@

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# The unit tests and every configuration run side by side, because the sign-off runs leave cores
# idle in their serial parts (DRC, LVS, extraction). Each log is printed whole when all have ended.
LOGS := build/logs

test: netlist layout merged
	@rm -rf $(LOGS) && mkdir -p $(LOGS)
	@{ $(PYTHON) -m pytest -q tests >$(LOGS)/pytest.log 2>&1; echo $$? >$(LOGS)/pytest.rc; } & \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  { signoff run $$config >$(LOGS)/$$name.log 2>&1; echo $$? >$(LOGS)/$$name.rc; } & \
	done; wait; \
	status=0; for name in pytest $(notdir $(CONFIGS:.toml=)); do \
	  echo "--- $$name"; cat $(LOGS)/$$name.log; \
	  code=$$(cat $(LOGS)/$$name.rc 2>/dev/null || echo missing); echo "--- $$name exit $$code"; \
	  [ "$$code" = 0 ] || status=1; \
	done; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build

# MACRO
# The macro's LVS reference joins the leaves' netlists with the hand-written levels above them.
MACRO_LEAVES := ota1 ota2 int1_rc int2_rc dac_sw comp rzlogic bias
MACRO_LEVELS := spice/integ1.spice spice/integ2.spice spice/lahmon.spice

netlist: build/netlist/lahmon_macro.spice
layout: build/layout/lahmon.gds

build/netlist/lahmon_macro.spice: $(MACRO_LEAVES:%=build/netlist/%.spice) $(MACRO_LEVELS)
	@mkdir -p $(@D)
	{ echo "* Generated by the Makefile's rule for $@, from the leaf netlists and spice/"; \
	  for file in $^; do echo; cat $$file; done; } >$@

# Magic writes lahmon.lef in the same run as the GDS.
build/layout/lahmon.gds: $(MACRO_LEAVES:%=build/layout/%.gds)
build/layout/lahmon.lef: build/layout/lahmon.gds

pictures: doc/lahmon_layout.png

doc/lahmon_layout.png: build/layout/lahmon.gds
	$(PYTHON_EXE) layout/picture.py $< $@

# The macro's pin map for the datasheet, from the LEF that Magic writes.
pictures: doc/macro_pins.rst

doc/macro_pins.rst: build/layout/lahmon.lef lahmon/pinmap.py
	$(PYTHON) -m lahmon.pinmap $< $@

# Where the last sign-off run's time went, into doc/runtime.rst (run after make test).
runtime:
	$(PYTHON) -m lahmon.runtime build/signoff --rst doc/runtime.rst
