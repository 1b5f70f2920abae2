#=======================================================================
# Makefile  KITED design verbs
#=======================================================================
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH   ?= law
CORNER  ?= tt
JOBS    ?= $(shell nproc)

.PHONY: sim trim test signoff check crossings clean

# One bench at one corner while designing
sim:
	signoff sim signoff/kited.toml $(BENCH) --corner $(CORNER)

# Trimmed sweep at typical, output against power
trim:
	signoff sim signoff/kited.toml law --corner tt

test:
	tclsh tests/all.tcl

# Shortest benches at the process, passive and supply crossings, outside CI
crossings:
	tclsh crossings/run.tcl

signoff:
	@set -e; for config in $(CONFIGS); do signoff run $$config; done
	@echo "--- signoff/pending"
	@cat signoff/pending

check: test signoff

clean:
	rm -rf build
