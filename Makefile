PYTHON ?= python3
CONFIG := signoff/anktune.toml

.PHONY: test unit signoff loop loop-behavioural model noise logic pending

# CI entry point: measurement tests, then the whole sign-off
test: unit signoff pending

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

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
