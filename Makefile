# wakeful-dq build and test

SHELL := /bin/bash
PYTHON ?= python3
XSCHEM_FLAGS := -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)


.PHONY: all netlists lane plots model-plots check test signoff pending runtimes energy pick-arrivals crossed rtl-test logic-binaries clean

all: netlists

netlists: $(NETLISTS)

build/netlist/%.spice: cells/%.sch xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem $(XSCHEM_FLAGS) -o $(@D) $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }

clean:
	rm -rf build

# LOGIC
# module benches in Icarus, each printing failures and cases
RTL_BENCHES := phase_pick_tb prbs7_tb gear_tb frame_tb det_cal_tb zq_cal_tb h1_search_tb edge_trim_tb dq_train_tb dq_regs_tb dq_top_reset_tb

build/rtl/phase_pick_tb: rtl/dq_handover_pkg.sv rtl/phase_pick.sv
build/rtl/prbs7_tb: rtl/prbs7.sv
build/rtl/gear_tb: rtl/tx_gear.sv rtl/rx_gear.sv
build/rtl/frame_tb: rtl/dq_handover_pkg.sv rtl/rx_gear.sv rtl/frame_align.sv rtl/prbs7.sv
build/rtl/det_cal_tb: rtl/det_cal.sv
build/rtl/zq_cal_tb: rtl/zq_cal.sv
build/rtl/h1_search_tb: rtl/h1_search.sv
build/rtl/edge_trim_tb: rtl/edge_trim.sv
build/rtl/dq_train_tb: rtl/dq_train.sv rtl/det_cal.sv
build/rtl/dq_regs_tb: rtl/dq_regs.sv
build/rtl/dq_top_reset_tb: $(wildcard rtl/*.sv)

build/rtl/%_tb: tb/%_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $(filter %_pkg.sv,$^) $(filter-out %_pkg.sv,$(filter %.sv,$^))

rtl-test: $(RTL_BENCHES:%=build/rtl/%)
	@status=0; for bench in $(RTL_BENCHES); do \
	  vvp -n build/rtl/$$bench > build/rtl/$$bench.log 2>&1 || status=1; \
	  grep -q '^failures = 0$$' build/rtl/$$bench.log || { echo "$$bench failed, see build/rtl/$$bench.log"; status=1; }; \
	  echo "$$bench: $$(grep -E '^(failures|cases|unknown_outputs) = ' build/rtl/$$bench.log | tr '\n' ' ')"; \
	done; exit $$status

# MODEL AND LOGIC BINARIES
# Verilator builds of the model's benches and of the logic around the model, which the sign-off
# benches run from build/model. Verilator unrolls and inlines the model's per-lane loops into one
# huge function unless unrolling is capped.
VERILATOR := verilator --binary --timing -j 2 -Wno-fatal -Wno-lint -Wno-style
MODEL_BINARIES := model_tb matched_tb pick_tb zq_tb logic_model_tb
RTL_SOURCES := $(sort $(wildcard rtl/*.sv))

build/model/model_tb: model/dq_model.sv model/model_tb.sv $(RTL_SOURCES)
build/model/matched_tb: model/dq_model.sv model/matched_tb.sv
build/model/pick_tb: model/dq_model.sv model/pick_tb.sv rtl/dq_handover_pkg.sv rtl/phase_pick.sv
build/model/zq_tb: model/dq_model.sv model/zq_tb.sv rtl/zq_cal.sv
build/model/logic_model_tb: VERILATOR_LOOPS :=
build/model/logic_model_tb: $(RTL_SOURCES) model/dq_model.sv tb/logic_model_tb.sv

VERILATOR_LOOPS ?= --unroll-count 4

build/model/%:
	@rm -rf build/model/obj_$* && mkdir -p build/model/obj_$*
	@echo "verilator $*"
	@$(VERILATOR) $(VERILATOR_LOOPS) --top-module $* -o $* --Mdir build/model/obj_$* $(filter %_pkg.sv,$^) $(filter-out %_pkg.sv,$(filter %.sv,$^)) > build/model/$*.log 2>&1 \
	  || { tail -20 build/model/$*.log; echo "verilator could not build $*, see build/model/$*.log"; exit 1; }
	@cp build/model/obj_$*/$* $@.part && mv $@.part $@

logic-binaries: $(MODEL_BINARIES:%=build/model/%) $(RTL_BENCHES:%=build/rtl/%)

# TESTS AND SIGN-OFF
test: netlists rtl-test logic-binaries
	$(PYTHON) -m pytest -q tests

LANE_RUN := build/signoff/wakeful_dq.sim

lane: netlists logic-binaries
	signoff sim signoff/wakeful_dq.toml read --corner tt --at wire_scale=1
	signoff sim signoff/wakeful_dq.toml write --corner tt --at wire_scale=1

# datasheet plots, from the runs that make lane leaves
plots:
	$(PYTHON) benches/plot_lane.py read $(LANE_RUN).read/spec/read/tt_wire_scale_1.0 doc/plots/read_eye.png
	$(PYTHON) benches/plot_lane.py write $(LANE_RUN).write/spec/write/tt_wire_scale_1.0 doc/plots/write_eye.png
	@mkdir -p build/channel
	$(PYTHON) benches/channel_bench.py --plot build/channel

# datasheet plots from the model at tt, outside CI because characterisation takes about three CPU minutes
MODEL_PLOTS := build/model-plots

$(MODEL_PLOTS)/model.params: $(NETLISTS) benches/characterise.py
	tools/blocksim benches/characterise.py tt $(MODEL_PLOTS)

model-plots: $(MODEL_PLOTS)/model.params logic-binaries
	tools/blocksim benches/plot_model.py tt $(MODEL_PLOTS)
	$(PYTHON) benches/plot_model.py $(MODEL_PLOTS) doc/plots

# Every configuration in signoff/ runs whole, the configurations side by side, and every bench point
# of each starts at once: the read lanes are the long ones, and queued behind the short ones they
# would double the wall time.
SIGNOFF_JOBS ?= 24
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CONFIG_NAMES := $(basename $(notdir $(CONFIGS)))

signoff: netlists logic-binaries
	@mkdir -p build
	@status=0; pids=""; \
	for name in $(CONFIG_NAMES); do \
	  signoff run signoff/$$name.toml -j $(SIGNOFF_JOBS) > build/signoff-$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for name in $(CONFIG_NAMES); do echo "== signoff run signoff/$$name.toml"; cat build/signoff-$$name.log; done; \
	$(MAKE) --no-print-directory runtimes || status=1; exit $$status

# CPU seconds of every bench point of every configuration, from the figure that each bench prints
SIGNOFF_SPEC := build/signoff/wakeful_dq/spec

runtimes:
	@mkdir -p build
	@: > build/runtimes.list
	@for name in $(CONFIG_NAMES); do \
	  points=$$(find build/signoff/$$name/spec -name command.log.cmd 2>/dev/null | sort | sed 's|/command.log.cmd$$||'); \
	  test -n "$$points" || { echo "runtimes: no bench points in build/signoff/$$name/spec"; exit 1; }; \
	  echo "$$points" >> build/runtimes.list; \
	done
	@echo "bench CPU seconds:"
	@awk ' \
	  { point = $$0; file = point "/command.log"; seconds = ""; \
	    while ((getline line < file) > 0) if (line ~ /^cpu_seconds = [0-9]+(\.[0-9]*)?$$/) { split(line, word, " = "); seconds = word[2] } \
	    close(file); sub(/^build\/signoff\//, "", point); sub(/\/spec\//, " ", point); \
	    if (seconds == "") { printf "  %-50s no cpu_seconds\n", point; missing = 1 } \
	    else { printf "  %-50s %8.0f\n", point, seconds; total += seconds } } \
	  END { printf "total %.1f CPU minutes\n", total / 60; exit missing }' build/runtimes.list

# energy budget of the plan beside the typical lanes' energies of the locked configuration, after sign-off
energy:
	@read=$$(ls -d $(SIGNOFF_SPEC)/read/tt* 2>/dev/null | grep -v 'wire_scale_2' | head -1); \
	write=$$(ls -d $(SIGNOFF_SPEC)/write/tt* 2>/dev/null | grep -v 'wire_scale_2' | head -1); \
	$(PYTHON) benches/energy_budget.py "$$read/command.log" "$$write/command.log"

# pick offset over arrival at one corner by the reference method, with a pulse run, a slicer run and
# every arrival a preamble run, to check the read bench's own figure outside CI
PICK_CORNER ?= tt
pick-arrivals: netlists logic-binaries
	tools/blocksim benches/pick_arrivals.py $(PICK_CORNER) build/pick/$(PICK_CORNER)

# every block testbench at the crossed corners, one run at a time, outside CI (about three
# CPU hours); the table goes to build/crossed/table.md
# A deck whose rows subtract its tt figures also runs at tt.
# The counters' sweep is judged by measure.counting on its waves, and a failed or missing check
# shows in the table as a miss.
CROSSED_POINTS := ssc ffh ss_lowrc ff_highrc
CROSSED_DECKS := $(basename $(notdir $(wildcard benches/blocks/*_tb.sp)))

crossed: netlists
	@mkdir -p build/crossed
	@referenced=" $$($(PYTHON) tools/crossed_table.py --referenced) "; \
	for deck in $(CROSSED_DECKS); do \
	  points="$(CROSSED_POINTS)"; case $$referenced in *" $$deck "*) points="tt $$points" ;; esac; \
	  for point in $$points; do \
	  run=build/crossed/$${deck}_$$point; rm -rf $$run; mkdir -p $$run; echo "$$deck at $$point"; \
	  status=0; /usr/bin/time -f '%U %S' -o $$run/time tools/blocksim benches/blocks/$$deck.sp $$point $$run > /dev/null 2>&1 || status=$$?; \
	  echo $$status > $$run/status; \
	  if [ $$deck = edgecount_tb ]; then $(PYTHON) -m measure.counting $$run > $$run/check.log 2>&1 || true; fi; \
	done; done
	$(PYTHON) tools/crossed_table.py build/crossed build/crossed/table.md

pending:
	@echo "signoff/pending:"; cat signoff/pending

check: test
	@status=0; $(MAKE) --no-print-directory signoff || status=$$?; $(MAKE) --no-print-directory energy || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status
