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

# Block benches at the three corners, for design work outside CI
BLOCK_BENCHES := tia_op ota_offset mixer_op mixer_lin mixer_offset mixer_lo ref_filter_ac
BLOCK_CORNERS := tt_1v80_27C ss_1v70_0C ff_1v90_85C

.PHONY: blocks
blocks:
	@for bench in $(BLOCK_BENCHES); do \
	    for corner in $(BLOCK_CORNERS); do \
	        signoff sim benches/blocks/blocks.toml $$bench --corner $$corner --schematic; \
	    done; \
	done
