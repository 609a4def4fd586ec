# Leaquad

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
BLOCK_BENCHES := tia_op ota_offset mixer_op mixer_lin ref_filter_ac tia_range
BLOCK_CORNERS := tt_1v80_27C ss_1v70_0C ff_1v90_85C
BLOCK_JOBS := 2

# The mixer offset is zero without mismatch, so it runs on samples at typical
MIXER_OFFSET_SAMPLES := 20
MIXER_OFFSET_OUT := build/signoff/blocks.mixer_offset

.PHONY: blocks
blocks:
	@for bench in $(BLOCK_BENCHES); do \
	    for corner in $(BLOCK_CORNERS); do \
	        signoff sim benches/blocks/blocks.toml $$bench --corner $$corner --schematic -j $(BLOCK_JOBS); \
	    done; \
	done
	signoff sim benches/blocks/blocks.toml mixer_offset --corner $(TYPICAL) --schematic \
	    --samples $(MIXER_OFFSET_SAMPLES) -j $(BLOCK_JOBS) --out $(MIXER_OFFSET_OUT)
	tclsh benches/post/sample_stats.tcl $(MIXER_OFFSET_OUT)/spec/mixer_offset $(TYPICAL) vos_mv vos_drift_mv
