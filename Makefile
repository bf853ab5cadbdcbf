# make: the full-IP impulse response at the typical corner and its plot
# make test: tcltest, the logic netlist check, then signoff on every configuration
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
IR_RUN := build/signoff/bielet.sim.ir10k/spec/ir10k/tt

.PHONY: all ir10k test tcltest signoff abc ir-mismatch crossings ctrl-flow model-yield datasheet-plots

all: doc/ir10k_tt.png

# signoff sim exits 1 on a missed row as well as on a run that gave no figure: the plot
# follows a run that printed its IR error, whatever rows it missed
IR_VALUES := build/signoff/bielet.sim.ir10k/spec/values.csv
# the filter simulates the drawn cores' extraction, so their layouts come first
ir10k $(IR_RUN)/ir10k.txt: | layout
	@status=0; $(SIGNOFF) sim signoff/bielet.toml ir10k --corner tt || status=$$?; \
	if [ $$status -ne 0 ]; then \
		grep -Eq '^ir_error_typ,tt,[-+0-9.eE]+,' $(IR_VALUES) || \
			{ echo "make: ir10k gave no IR error (signoff sim exit $$status)" >&2; exit 1; }; \
		echo "make: signoff sim exit $$status on a missed row (table above); the run gave its figures"; \
	fi

doc/ir10k_tt.png: $(IR_RUN)/ir10k.txt meas/plot_ir.tcl
	mkdir -p build/plot
	tclsh meas/plot_ir.tcl -file $(IR_RUN)/ir10k.txt -timing $(IR_RUN)/timing.txt \
		-out build/plot/ir10k_tt.dat
	gnuplot -e "data='build/plot/ir10k_tt.dat'; out='$@'" doc/ir_plot.gp

abc:
	tclsh design/abc.tcl

# IR error over 8 fixed mismatch seeds of the whole IP at tt; not part of CI
# (IR_JOBS runs at once, one ngspice thread each)
MISMATCH_RUN := build/signoff/bielet.sim.ir10k/spec/ir10k
IR_JOBS ?= 8
# signoff sim exits 1 on a row missed by a draw as well as on a failed run: the record keeps
# the misses, and meas/mismatch.tcl fails on any draw without its figures
ir-mismatch:
	-$(SIGNOFF) sim signoff/bielet.toml ir10k --corner tt --samples 8 -j $(IR_JOBS)
	tclsh meas/mismatch.tcl -dir $(MISMATCH_RUN) -samples 8 \
		-figure err_pct,cmp_peak,cmp_twin_high,idle_peak,idle_dc,power_uw \
		-title "IR error over mismatch" \
		-run "make ir-mismatch (signoff sim signoff/bielet.toml ir10k --corner tt --samples 8, pulse run and its twin on the same draw) on $$(git rev-parse --short HEAD), $$(date -u +%Y-%m-%d)" \
		-out doc/mismatch.md

# the model's IR-error yield and idle offset over mismatch at tt, doc/model_yield.md; not part
# of CI. Nominal parameters from the block benches at tt (droop at 27 C); sigmas from the gain
# bench (cell gain 1.00%, and from its 30 draws' i_pos + i_neg a core offset of 1.6% of its
# bias), loop4 (0.063%) and the taps bench over 8 seeds (3.0% a tap); the in-cell and out-cell
# take the cell's sigma. signoff sim exits 1 on a missed row as well (loop4 at tt), so the runs
# go on, and run_model.tcl fails on any figure missing from their logs
MODEL_RUNS := build/signoff
YIELD_DRAWS ?= 1000
YIELD_SEED ?= 1
model-yield:
	-for bench in pedestal gain loop4 taps; do \
		$(SIGNOFF) sim signoff/bielet.toml $$bench --corner tt --samples 0 -j 1; done
	-$(SIGNOFF) sim signoff/bielet.toml droop --corner tt --at temp=27 -j 1
	tclsh model/run_model.tcl -pedestal $(MODEL_RUNS)/bielet.sim.pedestal/spec/pedestal/tt/run.log \
		-droop $(MODEL_RUNS)/bielet.sim.droop/spec/droop/tt_temp_27.0/run.log \
		-gain $(MODEL_RUNS)/bielet.sim.gain/spec/gain/tt/run.log \
		-loop4 $(MODEL_RUNS)/bielet.sim.loop4/spec/loop4/tt/run.log \
		-ratios $(MODEL_RUNS)/bielet.sim.taps/spec/taps/tt/ratios.txt -dir build/model/tt
	tclsh model/yield.tcl -params build/model/tt/model.par -draws $(YIELD_DRAWS) -seed $(YIELD_SEED) \
		-cell_sigma 0.0100 -loop_sigma 0.00063 -tap_sigma 0.030 -io_sigma 0.0100 \
		-offset_sigma 0.016 -mismatch doc/mismatch.md -dir build/model/yield \
		-run "make model-yield ($(YIELD_DRAWS) draws, seed $(YIELD_SEED)) on $$(git rev-parse --short HEAD), $$(date -u +%Y-%m-%d)" \
		-out doc/model_yield.md

# the datasheet's curves from a signoff run's folder; DATASHEET_ARGS names single benches' folders
# instead, e.g. -ir10k build/signoff/bielet.sim.ir10k/spec/ir10k
DATASHEET_RUN ?= build/signoff/bielet
DATASHEET_ARGS ?=
datasheet-plots:
	tclsh meas/datasheet.tcl -run $(DATASHEET_RUN) $(DATASHEET_ARGS)

# each block's shortest bench at the crossings of the ranges, and the whole IP at the skewed
# processes at 1.62 V and 70 C; not part of CI (CROSSING_JOBS runs at once, one thread each)
CROSSING_JOBS ?= 4
crossings: layout
	tclsh flow/crossings.tcl -j $(CROSSING_JOBS)

# the control logic through the stock OpenROAD flow into build/ctrl_flow; prints its figures
ctrl-flow:
	tclsh flow/ctrl_flow.tcl

test: tcltest ctrl-check signoff

tcltest:
	tclsh tests/all.tcl

signoff: layout
	@set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config; done
	@echo "signoff/pending:"
	@cat signoff/pending

include flow/ctrl.mk
include layout/layout.mk
