CONFIG := signoff/bunsen_clock.toml
CORNER ?= tt
BENCHES := clock trim trimsweep model cosim supply brownout startup line reg_start reg_loop tpc_loop replica_loop model_fit logic reset flow
RECORDS := clock_long
export PDK_ROOT ?= /opt/pdk

.PHONY: all setup build layout sim test check pending runtime crossings rating records datasheet model-files $(BENCHES) $(RECORDS)

all: build

setup:
	@bash tools/setup.sh

build: setup spice/tpc_string.spice layout

layout: build/layout/bias_core.gds build/layout/bias_core_extracted.spice

# -zz rather than -b, because -b skips the autorun macros that register the kit's PCell library
build/layout/bias_core.gds: layout/bias_core.py spice/bias_core.spice spice/tpc_bias.spice spice/tpc_string.spice spice/replica_bias.spice
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/bias_core.py

build/layout/bias_core_extracted.spice: build/layout/bias_core.gds layout/lump.tcl
	signoff extract signoff/bias_core.toml bias_core
	tclsh layout/lump.tcl

spice/tpc_string.spice: spice/tpc_string.tcl
	tclsh spice/tpc_string.tcl

# the main job: the whole circuit at code 32, typical corner
sim: build
	signoff sim $(CONFIG) clock --corner tt

test: setup
	tclsh tests/run.tcl
	python3 -m unittest discover -s tests -p 'test_*.py'

# what CI runs: every configuration in signoff/, then the times line (the CPU of the sign-off runs),
# the analysis time of each bench and the open items, before the status of the runs is returned
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

check: build test
	git diff --exit-code spice/tpc_string.spice
	bash -c 'status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
		echo "cpu of the sign-off runs, user and system (self, then children):"; times; \
		make --no-print-directory runtime || status=1; make --no-print-directory pending; exit $$status'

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

# the long clock run at every corner, outside the sign-off run
records: build
	signoff sim records/records.toml clock_long --corner tt,slow,fast --samples 0 -j 3 --out build/records/clock_long

# the logic bench's parameter files in tests/cases/ from a model or model_fit run at every corner,
# e.g. make model-files RUN=build/model_fit after signoff sim ... model_fit --out build/model_fit
model-files:
	tclsh tools/commit_model.tcl $(RUN) tt slow fast

# the datasheet's plots in doc/ from the folder of a whole sign-off run of bunsen_clock.toml
RUN ?= build/signoff/bunsen_clock

datasheet:
	tclsh doc/plots.tcl $(RUN)

# one bench at one corner: make trim CORNER=slow
$(BENCHES): build
	signoff sim $(CONFIG) $@ --corner $(CORNER)

$(RECORDS): build
	signoff sim records/records.toml $@ --corner $(CORNER)
