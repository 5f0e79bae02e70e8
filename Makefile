CONFIG := signoff/bunsen_clock.toml
CORNER ?= tt
BENCHES := clock clock_long trim trimsweep supply startup reg_start reg_loop tpc_loop replica_loop
export PDK_ROOT ?= /opt/pdk

.PHONY: all setup build sim test check pending runtime crossings rating $(BENCHES)

all: build

setup:
	@bash tools/setup.sh

build: setup spice/tpc_string.spice

spice/tpc_string.spice: spice/tpc_string.tcl
	tclsh spice/tpc_string.tcl

# the main job: the whole circuit at code 32, typical corner
sim: build
	signoff sim $(CONFIG) clock --corner tt

test: setup
	tclsh tests/run.tcl

# what CI runs; the shell's times line gives the CPU of the whole sign-off run
check: build test
	git diff --exit-code spice/tpc_string.spice
	bash -c 'signoff run $(CONFIG); status=$$?; echo "cpu of signoff run, user and system (self, then children):"; times; exit $$status'
	@$(MAKE) --no-print-directory runtime pending

runtime:
	@echo "ngspice analysis time of each bench in the last sign-off run:"
	@tclsh benches/runtime.tcl build/signoff/bunsen_clock

pending:
	@echo "open items (signoff/pending):"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$'

# outside sign-off: the blocks' shortest benches at the crossings, and the device rating at 3.6 V
crossings: build
	tclsh crossings/run.tcl 3

rating: build
	signoff sim tools/rating.toml rating --corner tt,slow,fast -j 3 --out build/rating

# one bench at one corner: make trim CORNER=slow
$(BENCHES): build
	signoff sim $(CONFIG) $@ --corner $(CORNER)
