#=======================================================================
# Makefile  KITED design verbs
#=======================================================================
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH   ?= law
CORNER  ?= tt
JOBS    ?= $(shell nproc)

.PHONY: sim trim test model signoff check crossings records layout extracted layout-plot datasheet-plots clean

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

# Trim of the typical part on the transistor circuit, then its sweep on
# up to JOBS ngspice runs at once (make trim TAP=pa MODE=avg JOBS=3)
trim: TAP  ?= line
trim: MODE ?= fast
trim: extracted
	tclsh trim/kited_trim.tcl --tap $(TAP) --mode $(MODE) --jobs $(JOBS)

# Self-checking testbench of the real-number model in Icarus and in
# Verilator. Each run must exit cleanly and its last summary line must
# count no failure; Verilator prints its own $finish note after it.
# Verilator stops at the third error, one more than the two that the
# unknown-input check provokes.
MODEL_SOURCES := model/kited.sv model/kited_tb.sv
MODEL_SUMMARY = grep -E '^[0-9]+ passed, [0-9]+ failed$$' $(1) | tail -n 1 | grep -Eq ', 0 failed$$'

model:
	mkdir -p build/model
	iverilog -g2012 -Wall -o build/model/kited_tb.vvp $(MODEL_SOURCES)
	vvp -n build/model/kited_tb.vvp >build/model/icarus.log 2>&1; status=$$?; \
	    cat build/model/icarus.log; \
	    [ $$status -eq 0 ] && $(call MODEL_SUMMARY,build/model/icarus.log) || { echo "model: Icarus run failed"; exit 1; }
	rm -rf build/model/verilator
	verilator --binary --timing -Wall -j 2 --top-module kited_tb -Mdir build/model/verilator \
	    $(MODEL_SOURCES) >build/model/verilator_build.log 2>&1 || { cat build/model/verilator_build.log; exit 1; }
	build/model/verilator/Vkited_tb +verilator+error+limit+3 +verilator+quiet >build/model/verilator.log 2>&1; status=$$?; \
	    cat build/model/verilator.log; \
	    [ $$status -eq 0 ] && $(call MODEL_SUMMARY,build/model/verilator.log) || { echo "model: Verilator run failed"; exit 1; }

test: extracted
	tclsh tests/all.tcl

# Shortest benches at the process, passive and supply crossings, outside CI
crossings:
	tclsh crossings/run.tcl

# Averaging-mode and overload RF records at tt, three runs side by side,
# outside CI; doc/records.rst is written from their logs
records: extracted
	tclsh records/records.test
	tclsh records/run.tcl
	tclsh records/summary.tcl

signoff: extracted
	@set -e; for config in $(CONFIGS); do signoff run $$config; done
	@echo "--- signoff/pending"
	@cat signoff/pending

check: test model signoff

clean:
	rm -rf build
