#=======================================================================
# Makefile  KITED design verbs
#=======================================================================
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH   ?= law
CORNER  ?= tt
JOBS    ?= $(shell nproc)

.PHONY: sim trim test model signoff check crossings layout extracted layout-plot datasheet-plots clean

PDK_ROOT   ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# Core layout from the kit's device generators; Magic leaves out two
# rhigh layers, which the second step adds
layout:
	mkdir -p build/layout && rm -f build/layout/kited_core.gds build/layout/*.mag
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/kited_core.tcl </dev/null >magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	grep "kited_core:" build/layout/magic.log
	$(PYTHON_EXE) layout/fix_rhigh.py build/layout/kited_core.gds build/layout/kited_core.gds

# Core layout picture in the documents
layout-plot: layout
	$(PYTHON_EXE) layout/plot_layout.py build/layout/kited_core.gds doc/datasheet_layout.png

# Datasheet plots from the last sign-off run; the system Python has
# matplotlib and klayout
datasheet-plots: layout
	/usr/bin/python3 doc/plots.py build/signoff/kited

# Capacitance-only netlist of the drawn core for the benches, with
# parallel fingers folded into m
extracted: layout
	signoff extract signoff/core.toml kited_core
	$(PYTHON_EXE) layout/merge_parallel.py build/extracted/kited_core.spice build/layout/kited_core.spice

# One bench at one corner while designing
sim:
	signoff sim signoff/kited.toml $(BENCH) --corner $(CORNER)

# Trim of the typical part on the transistor circuit, then its sweep
trim: extracted
	tclsh trim/kited_trim.tcl

# Self-checking testbench of the real-number model in Icarus
model:
	mkdir -p build/model
	iverilog -g2012 -Wall -o build/model/kited_tb.vvp model/kited.sv model/kited_tb.sv
	vvp -n build/model/kited_tb.vvp

test:
	tclsh tests/all.tcl

# Shortest benches at the process, passive and supply crossings, outside CI
crossings:
	tclsh crossings/run.tcl

signoff: extracted
	@set -e; for config in $(CONFIGS); do signoff run $$config; done
	@echo "--- signoff/pending"
	@cat signoff/pending

check: test model signoff

clean:
	rm -rf build
