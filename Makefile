PYTHON ?= python3
CONFIG := signoff/anktune.toml

.PHONY: test unit signoff loop pending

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
