# benstim: build the logic for d_cosim, run the main job and the tests

RTL := rtl/cal_sar.sv rtl/pulse_seq.sv rtl/benstim_ctrl.sv
COSIM := build/rtl/benstim_cosim.vvp
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl arrays system test test-rtl test-generated test-tools signoff clean

all: rtl

rtl: $(COSIM)

$(COSIM): $(RTL) rtl/benstim_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ -s benstim_cosim $^

# the DAC netlists are typed out by a script
arrays:
	python3 ip/gen_arrays.py

# start-up calibration and one full-scale pulse at typical
system: rtl
	signoff sim signoff/benstim.toml system --corner tt

test: rtl test-generated test-rtl test-tools signoff

test-generated:
	python3 ip/gen_arrays.py --check

test-rtl:
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/tb.vvp -s benstim_ctrl_tb $(RTL) tests/rtl/benstim_ctrl_tb.sv
	vvp -n build/rtl/tb.vvp

test-tools:
	python3 tests/tools/test_tools.py

signoff: rtl
	@set -e; for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config; done

clean:
	rm -rf build
