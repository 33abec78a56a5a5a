# benstim: build the logic for d_cosim and the source array's layout, run the main job and the tests

RTL := rtl/cal_sar.sv rtl/anodic_trim.sv rtl/pulse_seq.sv rtl/arbiter.sv rtl/benstim_ctrl.sv
COSIM := build/rtl/benstim_cosim.vvp build/rtl/benstim_cosim4.vvp
COUNTS := build/rtl/counts.inc
GDS := build/layout/pdac_array.gds build/layout/ndac_array.gds
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON_EXE ?= python3
CROSSINGS = $(shell sed -n '/^\[\[corner\]\]/{n;s/^name = "\(.*\)"/\1/p}' benches/crossings.toml)
CROSSING_BENCHES := unit bias switching comparator compliance trim startup array sink_array
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all rtl arrays layout system model logic flow crossings mc-balance model-mc four pair-mc crosstalk \
	kit-rules test \
	test-rtl test-generated test-tools test-layout test-kit-rules test-rail-drop test-array-benches test-flow signoff clean

all: rtl layout

rtl: $(COSIM) $(COUNTS)

# the logic for d_cosim: one channel (the single channel's benches) and four
build/rtl/benstim_cosim.vvp: $(RTL) rtl/benstim_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ -s benstim_cosim $^

build/rtl/benstim_cosim4.vvp: $(RTL) rtl/benstim_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -P benstim_cosim.CHANNELS=4 -o $@ -s benstim_cosim $^

# the logic's search and pulse lengths as ngspice parameters: the decks take
# their stim and stop times from them
$(COUNTS): $(RTL) benches/counts.sv
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/counts.vvp -s counts $^
	vvp -n build/rtl/counts.vvp | grep -v '^benches/counts.sv:.*\$$finish' > $@.tmp
	grep -q '^\.param search_cycles=[0-9]' $@.tmp && grep -q '^\.param pulse_cycles=[0-9]' $@.tmp \
	  && grep -q '^\.param short_cycles=[0-9]' $@.tmp && grep -q '^\.param span_cycles=[0-9]' $@.tmp
	mv $@.tmp $@

# the DAC netlists are typed out by a script
arrays:
	python3 ip/gen_arrays.py

# the source and sink arrays, each drawn by Magic from the kit's generator in about a second
layout:
	mkdir -p build/layout
	$(MAGIC) layout/pdac_array.tcl </dev/null
	$(MAGIC) layout/ndac_array.tcl </dev/null

# start-up calibration and one full-scale pulse at typical
system: rtl layout
	signoff sim signoff/benstim.toml system --corner tt

# the real-number model against the transistors at typical (benches/model.py)
model: rtl layout
	signoff sim signoff/benstim.toml model --corner tt

# the logic's self-checking bench around the model and its reset test
logic:
	signoff sim signoff/benstim.toml logic --corner tt

# the logic through the stock OpenROAD flow, about 3 minutes on one thread (build/flow/)
flow:
	bash flow/run_flow.sh

# each block's shortest bench at the crossings of the ranges, outside CI (doc/crossings.md);
# every run is made, and a stopped run or a missed row fails the target at the end
crossings: rtl layout
	@status=0; for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 -j 2 \
	    --out build/crossings/$${bench}_$$corner || status=1; \
	done; done; exit $$status

# 20 whole-circuit calibrations under mismatch at typical, outside CI, and
# their seed-by-seed table (doc/mismatch.md); misses are in the table too
mc-balance: rtl layout
	@status=0; signoff sim benches/mc_balance.toml balance --corner tt --out build/mc-balance || status=$$?; \
	python3 tools/mc_table.py build/mc-balance/spec/values.csv "$$(git rev-parse --short HEAD)" || status=$$?; \
	exit $$status

# the model's block runs and search under mismatch, 20 fixed seeds at each
# corner, outside CI, and the seed-by-seed table against the transistors'
# own figures of make mc-balance (doc/model_mc.md); misses are in the table
model-mc: rtl layout
	@status=0; signoff sim benches/model_mc.toml model_alone --corner tt,ss_cold,ff_hot -j 8 \
	  --out build/model-mc || status=$$?; \
	python3 tools/model_mc_table.py build/model-mc/spec/values.csv doc/mismatch.md \
	  "$$(git rev-parse --short HEAD)" || status=$$?; \
	exit $$status

# the four-channel top at the three corners, outside CI (doc/four.md): each
# run of four is four channels for 320 us, about 67 CPU minutes, and the
# bias's start-up with four channels (startup4) takes 3 to 11 minutes a ramp
four: rtl layout
	signoff sim benches/four.toml four startup4 --corner tt,ss_cold,ff_hot -j 4 --out build/four

# the pair bench over 4 mismatch seeds at typical, channel 0 searching beside
# channel 1 and held off, outside CI (doc/pair_mc.md); misses are in the table
pair-mc: rtl layout
	@status=0; signoff sim benches/pair_mc.toml pair --corner tt -j 8 --out build/pair-mc || status=$$?; \
	python3 tools/pair_mc_table.py build/pair-mc/spec/values.csv "$$(git rev-parse --short HEAD)" || status=$$?; \
	exit $$status

# channel 1's DACs switching inside channel 0's phases, idle and kicked
# runs in one deck, at the three corners outside CI (doc/crosstalk.md);
# the table is printed even when a run stopped, and a stopped run fails
# the target
crosstalk: rtl layout
	@status=0; signoff sim benches/crosstalk.toml crosstalk --corner tt,ss_cold,ff_hot -j 3 \
	  --out build/crosstalk || status=$$?; \
	cat build/crosstalk/spec/table.md || status=1; \
	exit $$status

# the project's own measurement of LU.b and the wide-line spaces
kit-rules: layout
	@set -e; for gds in $(GDS); do $(PYTHON_EXE) tools/kit_rules.py $$gds; done

test: rtl layout test-generated test-rtl test-tools test-layout test-kit-rules test-rail-drop test-array-benches test-flow kit-rules signoff

test-generated:
	python3 ip/gen_arrays.py --check
	python3 benches/gen_cosim.py --check

test-rtl:
	mkdir -p build/rtl
	iverilog -g2012 -I tests/logic -o build/rtl/tb.vvp -s benstim_ctrl_tb $(RTL) tests/rtl/benstim_ctrl_tb.sv
	vvp -n build/rtl/tb.vvp

test-tools:
	python3 tests/tools/test_tools.py
	python3 tests/tools/test_mc_table.py
	python3 tests/tools/test_model_bench.py
	python3 tests/tools/test_model_mc_table.py
	python3 tests/tools/test_plots.py
	python3 tests/tools/test_channels_ctl.py
	python3 tests/tools/test_pair_mc_table.py
	python3 tests/tools/test_crosstalk_ctl.py

# the flow bench's report reader
test-flow:
	python3 tests/flow/test_figures.py

# the placement check of both arrays and the layout scripts' refusal of a failing table
test-layout:
	python3 tests/layout/test_placement.py

test-kit-rules:
	$(PYTHON_EXE) tests/tools/test_kit_rules.py

# the rail-drop deck's reader of the drawn rails
test-rail-drop:
	$(PYTHON_EXE) tests/tools/test_rail_drop.py

# the array benches (source trim steps, sink DNL and INL) on stand-in arrays of known figures
test-array-benches:
	python3 tests/tools/test_array_benches.py

signoff: rtl layout
	@set -e; for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config; done

clean:
	rm -rf build
