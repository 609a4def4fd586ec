# Leaquad: make runs the channel at typical, make check is the project's test command

SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL := tt_1v80_27C

.PHONY: run check test signoff pending clean

run:
	signoff sim signoff/leaquad.toml channel_admittance --corner $(TYPICAL)

check: test pending signoff

test:
	tclsh tests/run.tcl

signoff:
	@status=0; \
	for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; \
	exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
