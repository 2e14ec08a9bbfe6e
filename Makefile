PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIG := signoff/anktune.toml

.PHONY: test unit signoff cpu loop loop-behavioural model noise logic flow flow-plot pending crossings mismatch wires

# CI entry point: measurement tests, the whole sign-off, the CPU of each of its bench runs, then the pending list
test: unit signoff cpu pending

unit:
	$(PYTHON) -m pytest -q tests

# Half again as many bench runs as cores, so that the loop's three corners, the longest runs, start in the first
# batch beside the block benches rather than behind them (signoff starts the runs in the order of the rows)
JOBS ?= $(shell echo $$(( $$(nproc) * 3 / 2 )))

signoff:
	signoff run $(CONFIG) -j $(JOBS)

cpu:
	@echo "== CPU of each bench run of the sign-off =="
	@$(PYTHON) -m bench.cpu_table build/signoff/anktune

pending:
	@echo "== signoff/pending =="
	@cat signoff/pending

# Main job: the whole loop on transistors at the typical corner
loop:
	signoff sim $(CONFIG) loop --corner tt

# The same loop with a behavioural oscillator and dividers fitted to the ring at tt
loop-behavioural:
	signoff sim $(CONFIG) loop_behavioural --corner tt

# Block measurements, noise budget and loop model at the jitter row's corner
model:
	signoff sim $(CONFIG) model --corner slow

# Phase noise sources of the ring and the other blocks, as the budget reads them
noise:
	signoff sim $(CONFIG) noise --corner tt

# Logic bench around the loop model, and the reset test
logic:
	bash tb/build.sh logic

# The logic through the stock ORFS flow as the sign-off runs it, and the picture of its routing from that run
flow:
	signoff sim $(CONFIG) flow --out build/flow

flow-plot:
	$(PYTHON_EXE) flow/plot.py build/flow/spec/flow/tt doc/plots/flow_routed.png

# Block benches at the corner crossings, outside CI, with tt beside them for reference
crossing_tt := --corner tt
crossing_slow_cold := --corner slow --at temp=-40
crossing_fast_hot_low_supply := --corner fast --at vdd=0.665 --at temp=125
crossing_slow_fast_passives := --corner slow --at res_scale=0.8 --at cap_scale=0.8
crossing_fast_slow_passives := --corner fast --at res_scale=1.2 --at cap_scale=1.2

# A missed row also ends signoff sim with status 1, so the status is ignored here, and
# bench/crossings.py fails on any bench that was not measured. One crossing at a time
# keeps to three ngspice runs at once.
define crossing
-signoff sim $(CONFIG) vco div pump $(crossing_$(1)) -j 3 --out build/crossings/$(1) > build/crossings/$(1).log 2>&1
endef

crossings:
	mkdir -p build/crossings
	git describe --always --dirty > build/crossings/commit
	$(call crossing,slow_fast_passives)
	$(call crossing,slow_cold)
	$(call crossing,fast_hot_low_supply)
	$(call crossing,fast_slow_passives)
	$(call crossing,tt)
	$(PYTHON) -m bench.crossings build/crossings doc/crossings.md

# 64 mismatch seeds of the pump bench and of the dividers at the ring's highest frequency, at tt and at slow,
# outside CI. The benches run one after the other with MISMATCH_WORKERS ngspice runs each (two unless given),
# tt first. bench/mismatch.py then writes doc/mismatch.md from both corners.
MISMATCH_WORKERS ?= 2
mismatch_run = ANKTUNE_SEEDS=64 ANKTUNE_WORKERS=$(MISMATCH_WORKERS) ANKTUNE_SEED_CURRENTS=1 signoff sim signoff/mismatch.toml pump_mismatch div_mismatch --corner $(1) -j 1 --out build/mismatch/$(1)

mismatch:
	mkdir -p build/mismatch
	git describe --always --dirty > build/mismatch/commit
	echo '$(call mismatch_run,tt)' > build/mismatch/command
	echo '$(call mismatch_run,slow)' >> build/mismatch/command
	$(call mismatch_run,tt) > build/mismatch/tt.log 2>&1
	$(call mismatch_run,slow) > build/mismatch/slow.log 2>&1
	$(PYTHON) -m bench.mismatch build/mismatch doc/mismatch.md

# The sign-off's rows with the wire load as it stands and with every wire load doubled. The two runs go side by
# side, each with WIRES_JOBS bench runs at once (eight cores hold both at the default). Only the spec check runs
# (--only spec, a PARTIAL verdict): the faults judge the benches' power to catch a planted error, not a margin,
# and they cost about a fifth of a whole run's CPU.
WIRES_JOBS ?= 4
wires_base := signoff run $(CONFIG) -j $(WIRES_JOBS) --only spec --out build/wires/base
wires_doubled := signoff run $(CONFIG) -j $(WIRES_JOBS) --only spec -D wire_scale=2 --out build/wires/doubled

# A missed row ends signoff run with status 1, so the status is ignored here (wait with no job named returns 0),
# and bench/wires.py fails on a run that left no report or whose decks do not load the wires as the run claims.
# The same step writes the datasheet's short table of the two runs into its marked part.
wires:
	mkdir -p build/wires
	git describe --always --dirty > build/wires/base.commit
	git describe --always --dirty > build/wires/doubled.commit
	echo '$(wires_base)' > build/wires/base.command
	echo '$(wires_doubled)' > build/wires/doubled.command
	$(wires_base) > build/wires/base.log 2>&1 & $(wires_doubled) > build/wires/doubled.log 2>&1 & wait
	$(PYTHON) -m bench.wires build/wires doc/wires.md doc/datasheet.md
