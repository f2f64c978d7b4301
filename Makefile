# Emetra build and test

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := rtl/emetra_map.sv rtl/emetra_handover.sv rtl/emetra_cal.sv

.PHONY: all build rtl test unit signoff loop loop-converged clean

all: build

# Build the logic
build: rtl

rtl: build/rtl/cal_ring_tb.vvp build/rtl/emetra_loop_cosim.vvp build/rtl/emetra_map_window_cosim.vvp
	yosys -q -p "read_slang $(RTL) --top emetra_cal; synth -top emetra_cal" -l build/rtl/synth.log

build/rtl/cal_ring_tb.vvp: $(RTL) tb/cal_ring_tb.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ -s cal_ring_tb $^

build/rtl/emetra_loop_cosim.vvp: rtl/emetra_map.sv rtl/emetra_handover.sv tb/emetra_loop_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ -s emetra_loop_cosim $^

build/rtl/emetra_map_window_cosim.vvp: rtl/emetra_map.sv tb/emetra_map_window_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ -s emetra_map_window_cosim $^

# Run the tests: measurement code, then every sign-off configuration
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

# At most six runs at a time, and no more than the machine's cores: eight loop runs side by side
# on eight cores took 19.5 to 24.3 CPU minutes each
SIGNOFF_JOBS ?= $(shell n=$$(nproc); if [ $$n -lt 6 ]; then echo $$n; else echo 6; fi)

signoff:
	@for config in $(CONFIGS); do \
		echo "signoff run -j $(SIGNOFF_JOBS) $$config"; \
		signoff run -j $(SIGNOFF_JOBS) $$config || exit 1; \
	done

# Run the loop at typical and print the skew it reads
loop:
	signoff sim signoff/emetra.toml loop_p300 --corner tt --samples 0

# Run CI's eight loop runs at the converged step control, outside CI, and keep what they print
loop-converged:
	mkdir -p build
	EMETRA_LOOP_STEP=converged signoff sim -j $(SIGNOFF_JOBS) signoff/emetra.toml loop_p300 loop_m300 \
		--out build/converged > build/converged.txt 2>&1; status=$$?; cat build/converged.txt; exit $$status

clean:
	rm -rf build spec
