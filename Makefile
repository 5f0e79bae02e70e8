CONFIG := signoff/bunsen_clock.toml
CORNER ?= tt
BENCHES := clock trim trimsweep supply startup reg_start reg_loop tpc_loop replica_loop

.PHONY: all build sim test check pending $(BENCHES)

all: build

build: spice/tpc_string.spice

spice/tpc_string.spice: spice/tpc_string.tcl
	tclsh spice/tpc_string.tcl > $@

# the main job: the whole circuit at code 32, typical corner
sim: build
	signoff sim $(CONFIG) clock --corner tt

test:
	tclsh tests/run.tcl

# what CI runs
check: build test
	git diff --exit-code spice/tpc_string.spice
	signoff run $(CONFIG)
	@$(MAKE) --no-print-directory pending

pending:
	@echo "open items (signoff/pending):"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$'

# one bench at one corner: make trim CORNER=slow
$(BENCHES): build
	signoff sim $(CONFIG) $@ --corner $(CORNER)
