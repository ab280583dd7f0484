PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG ?= signoff/sacram.toml
BENCH ?= pattern
CORNER ?= tt
MARGIN_JOBS ?= 2

GENERATED = build/seq_synth/sacram_seq.v build/sacram_seq.spice spice/sacram_core.spice build/layout/sacram_tile.gds

SEQ_FLOW = rtl/sacram_seq.sv flow/seq/config.mk flow/seq/dont_use.txt flow/seq/constraint.sdc flow/seq/post_cts.tcl \
	scripts/seq_flow.sh
SEQ_ROUTED = build/seq_flow/results/sky130hd/sacram_seq/base/6_final.v

.PHONY: all sim test check stimulus failure margins layout clean characterize

all: $(GENERATED)

build/seq_synth/sacram_seq.v: rtl/sacram_seq.sv flow/seq/dont_use.txt scripts/synth_seq.sh
	bash scripts/synth_seq.sh

# The macro simulates the routed sequencer, so the flow runs here (about a minute on two threads).
$(SEQ_ROUTED): $(SEQ_FLOW)
	bash scripts/seq_flow.sh

# The configuration lists the kit cells that are simulated as extracted, and the netlist must use no other.
build/sacram_seq.spice: $(SEQ_ROUTED) scripts/seq_spice_netlist.sh sacram_tools/netlist_spice.py signoff/sacram.toml
	bash scripts/seq_spice_netlist.sh

spice/sacram_core.spice: spice/sacram_core.py
	$(PYTHON) spice/sacram_core.py $@

layout: build/layout/sacram_tile.gds

build/layout/sacram_tile.gds: layout/sacram_tile.py
	$(PYTHON) layout/sacram_tile.py $@

stimulus:
	$(PYTHON) scripts/gen_stimulus.py benches/stim

sim: all
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

# Bit-failure probability against supply, from the margins in model/margins.csv
failure:
	$(PYTHON) -m model.failure model/margins.csv

doc/plots/failure.png: model/margins.csv model/failure.py scripts/plots.py
	$(PYTHON) scripts/plots.py --failure model/margins.csv

# Margin statistics for the failure model: sample runs of four benches, about 40 minutes with two jobs
margins:
	$(PYTHON) -m model.margins -j $(MARGIN_JOBS)

# Datasheet benches that no row uses, so CI does not run them. The energy and cycle runs hold the
# whole macro at 3.2 GB each, so run at most two of these at once (make -j2).
CHARACTERIZE = setup_hold.ss_cold setup_hold.ff_hot setup_hold.sf_cold setup_hold.fs_hot setup_hold_pd.ss_cold setup_hold_pd.ff_hot energy.tt \
	cycle_30.ss_cold cycle_25.ss_cold cycle_23.ss_cold cycle_22.ss_cold cycle_19.ss_cold \
	wakeup_settle.ss_cold wakeup_settle.ff_hot

characterize: $(addprefix characterize-,$(CHARACTERIZE))

characterize-%: all
	$(SIGNOFF) sim benches/characterize.toml $(basename $*) --corner $(subst .,,$(suffix $*)) --out build/characterize/$*

# Every configuration, then what is still open. The job count comes from the memory available and
# the cores (scripts/jobs.sh) unless JOBS is given.
check: all test
	@jobs=$${JOBS:-$$(bash scripts/jobs.sh)} || exit 1; \
	echo "== $$jobs runs at once: $$(awk '/^MemAvailable:/ {printf "%.1f", $$2 * 1.024e-6}' /proc/meminfo) GB available, $$(nproc) cores, 3.5 GB a whole-macro run and one run spare"; \
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  echo "== $(SIGNOFF) run $$config -j $$jobs"; \
	  $(SIGNOFF) run $$config -j $$jobs || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
