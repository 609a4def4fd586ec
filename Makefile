# Leaquad

SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL := tt_1v80_27C

# leaquad_ctrl with the reader's frames, for the channel-change bench (channel_switch)
SWITCH_VVP := build/logic/reader_switch.vvp

.PHONY: run check test signoff pending clean layout gds layout-png plots logic-sim logic-flow logic-cosim

# The drawn leaves are simulated from their layout, so the main command builds it first
run: layout
	signoff sim signoff/leaquad.toml channel_admittance --corner $(TYPICAL) --samples 0

check: test pending layout logic-cosim signoff

test:
	tclsh tests/run.tcl

signoff: layout $(SWITCH_VVP)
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

# Control logic (logic/): the self-checking bench on the RTL and on the
# sky130hd netlist from Yosys, and the OpenROAD flow with OpenSTA into
# build/logic/orfs. signoff/leaquad.toml runs the same scripts as its benches
# logic_bench and logic_flow.
logic-sim:
	tclsh logic/bench.tcl

logic-flow:
	tclsh logic/flow.tcl

# d_cosim smoke deck: leaquad_ctrl in ngspice through Icarus, one frame
# writing SEL = 5 (benches/blocks/ctrl_cosim.sp, run from the project's root)
LOGIC_RTL := logic/leaquad_spi.sv logic/leaquad_seq.sv logic/leaquad_ctrl.sv
COSIM_VVP := build/logic/ctrl_cosim.vvp

$(COSIM_VVP): $(LOGIC_RTL) logic/leaquad_ctrl_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ -s leaquad_ctrl_cosim $^

$(SWITCH_VVP): $(LOGIC_RTL) benches/stimulus/reader_switch.sv
	@mkdir -p build/logic
	iverilog -g2012 -o $@ -s reader_switch $^

logic-cosim: $(COSIM_VVP)
	@ngspice -b benches/blocks/ctrl_cosim.sp >build/logic/ctrl_cosim.log 2>&1 || \
	    { tail -20 build/logic/ctrl_cosim.log >&2; echo "ctrl_cosim: ngspice failed, see build/logic/ctrl_cosim.log" >&2; exit 1; }
	@grep -E '^[a-z0-9_]+ = ' build/logic/ctrl_cosim.log
	@grep -q '^cosim_ok = 1$$' build/logic/ctrl_cosim.log || \
	    { echo "ctrl_cosim: SW5 did not switch as it should, see build/logic/ctrl_cosim.log" >&2; exit 1; }

# Drawn leaves: each script calls the kit's device generators in Magic and
# writes build/gds/CELL.gds. Magic carries on past a Tcl error, so a missing
# GDS is what tells a failed script.
LEAVES := tia_cg boost_ota tia_core bias
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# tia_core places the leaves from their GDS and their port places
build/gds/tia_core.gds: build/gds/tia_cg.gds build/gds/boost_ota.gds

# The leaquad benches simulate the extracted core and bias with their exactly
# parallel fingers written once (scripts/merge_parallel.tcl): the same devices,
# capacitances and mismatch, in about a third of the device evaluations.
# signoff/tia_core.toml judges Magic's own extraction as it is.
MERGED := build/merged/tia_core.spice build/merged/bias.spice

layout: gds $(MERGED)

# The drawn leaves alone, for a planted fault that LVS must refuse before any
# netlist is extracted
gds: $(LEAVES:%=build/gds/%.gds)

build/merged/%.spice: build/gds/%.gds signoff/tia_core.toml scripts/merge_parallel.tcl lib/parallel.tcl
	@mkdir -p build/merged
	@signoff extract signoff/tia_core.toml $* >build/merged/$*.log 2>&1 || \
	    { cat build/merged/$*.log >&2; echo "signoff extract failed for $*" >&2; exit 1; }
	@tclsh scripts/merge_parallel.tcl build/extracted/$*.spice $@

build/gds/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p build/gds
	@rm -f $@
	@magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/gds/$*.log 2>&1 || true
	@if [ ! -s $@ ] || grep -q -e "^Error" -e "must be at least" build/gds/$*.log; then \
	    grep -i -e "error" -e "must be at least" build/gds/$*.log >&2; \
	    echo "$<: no layout written, see build/gds/$*.log" >&2; \
	    rm -f $@; exit 1; \
	fi
	@echo "wrote $@"

# Pictures of the drawn leaves for the documents, made from the built GDS
layout-png: $(LEAVES:%=doc/%_layout.png)

doc/%_layout.png: build/gds/%.gds scripts/layout_png.py
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE must name a Python with the klayout module" >&2; exit 1; }
	$(PYTHON_EXE) scripts/layout_png.py $< $@

# Model sweep of both Randles states at typical, with the transistor channel at
# 10 kHz and 100 kHz, outside CI. The model bench also leaves the TIA's AC and
# noise tables that the plots use.
SWEEP_OUT := build/sweep
SWEEP_MODEL := $(SWEEP_OUT)/model/spec/model/$(TYPICAL)
SWEEP_RANGE := $(SWEEP_OUT)/range/spec/tia_range/$(TYPICAL)/post.log
SWEEP_CHECKS := 10e3 $(SWEEP_OUT)/r10k/spec/randles_10k/$(TYPICAL)/post.log \
    100e3 $(SWEEP_OUT)/r100k/spec/randles_100k/$(TYPICAL)/post.log

.PHONY: sweep
sweep: layout
	@rm -rf $(SWEEP_OUT) && mkdir -p $(SWEEP_OUT)
	signoff sim signoff/leaquad.toml model --corner $(TYPICAL) --out $(SWEEP_OUT)/model & \
	signoff sim benches/sweep/sweep.toml tia_range --corner $(TYPICAL) --out $(SWEEP_OUT)/range & \
	signoff sim benches/sweep/sweep.toml randles_10k --corner $(TYPICAL) --out $(SWEEP_OUT)/r10k & \
	signoff sim benches/sweep/sweep.toml randles_100k --corner $(TYPICAL) --out $(SWEEP_OUT)/r100k & \
	wait
	tclsh model/sweep.tcl $(SWEEP_MODEL) $(SWEEP_RANGE) $(SWEEP_OUT)
	tclsh model/compare.tcl $(SWEEP_OUT)/sweep.txt $(SWEEP_CHECKS) | tee $(SWEEP_OUT)/check.txt

# Input range at 1 dB of TIA compression on the drawn leaves, at the three corners
RANGE_OUT := build/range

.PHONY: range
range: layout
	@for corner in $(BLOCK_CORNERS); do \
	    signoff sim benches/sweep/sweep.toml tia_range --corner $$corner -j $(BLOCK_JOBS) --out $(RANGE_OUT)/$$corner; \
	done

# Datasheet plots from the sweep's folders (needs gnuplot)
PLOT_TIA_LABEL ?= extracted TIA leaves, tt_1v80_27C, make sweep
PLOT_SWEEP_LABEL ?= model, tt_1v80_27C, make sweep

plots:
	tclsh scripts/plots.tcl --run $(SWEEP_MODEL) --sweep $(SWEEP_OUT) --out doc/plots \
	    --tia-label "$(PLOT_TIA_LABEL)" --sweep-label "$(PLOT_SWEEP_LABEL)"

# Block benches at the three corners, for design work outside CI
BLOCK_BENCHES := tia_op ota_offset mixer_op mixer_lin mixer_lo ref_filter_ac tia_range noise_breakdown lo_buffer_trip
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

# Shortest bench of each block at the crossings of supply, temperature and passives, outside CI
CROSSING_CONFIG := benches/blocks/crossings.toml
CROSSINGS := ss_1v70_0C ss_1v70_85C ff_1v70_0C ff_1v70_85C ss_1v70_0C_rlow ff_1v90_85C_rhigh tt_1v70_85C tt_1v90_0C
CROSSING_AC := tia_ac tia_noise boost_loop supply_ripple
CROSSING_BLOCKS := tia_op mixer_op ref_filter_ac mixer_lo

.PHONY: crossings
crossings: layout
	@for corner in $(CROSSINGS); do \
	    for bench in $(CROSSING_AC); do \
	        signoff sim $(CROSSING_CONFIG) $$bench --corner $$corner -j $(BLOCK_JOBS); \
	    done; \
	    for bench in $(CROSSING_BLOCKS); do \
	        signoff sim $(CROSSING_CONFIG) $$bench --corner $$corner --schematic -j $(BLOCK_JOBS); \
	    done; \
	done
