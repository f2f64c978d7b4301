# Emetra build and test

PYTHON ?= python3
# KLayout's Python module for the layout script
PYTHON_EXE ?= $(PYTHON)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := rtl/emetra_map.sv rtl/emetra_handover.sv rtl/emetra_cal.sv

.PHONY: all build rtl layout test unit signoff loop loop-converged crossings clean

all: build

# Build the logic and the drawn line
build: rtl layout

# Draw the delay line and its half-cell
layout: build/gds/delay_line.gds

# Check the implants' enclosure of diffusion and taps, which the sign-off's DRC does not report
build/gds/delay_line.gds: layout/delay_line.py layout/implant_check.py cells/delay_line_half.sp
	$(PYTHON_EXE) layout/delay_line.py $@
	$(PYTHON_EXE) layout/implant_check.py $@ build/gds/delay_line_half.gds || { rm -f $@; exit 1; }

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

# Fail unless FILE holds a figure line with skew_ps for each run: $(call readings,FILE,RUNS)
readings = for run in $(2); do \
		grep -q "^$$run .*skew_ps=" $(1) || { echo "make $@: no reading from $$run"; exit 1; }; \
	done; echo "make $@: every run gave its reading; signoff sim exited $$status, 1 where a row above missed"

# Run the loop at typical, print the skew it reads and signoff sim's judgement of each row at tt.
# A missed row is printed and does not fail the target, because the verdict with signoff/pending is
# signoff run's; the target fails only when the bench gave no reading.
loop:
	mkdir -p build
	signoff sim signoff/emetra.toml loop_p300 --corner tt --samples 0 --out build/loop > build/loop.txt 2>&1; \
		status=$$?; cat build/loop.txt; $(call readings,build/loop.txt,"loop_p300 tt:")

# Run CI's eight loop runs with gear integration at reltol 5e-4, outside CI, and keep what they print.
# As in make loop, a missed row does not fail the target; it fails when a run gave no reading.
LOOP_RUNS := "loop_p300 tt:" "loop_m300 tt:" "loop_p300 ss_cold:" "loop_m300 ss_cold:" \
	"loop_p300 ff_hot:" "loop_m300 ff_hot:" "loop_p300 tt mismatch:"
loop-converged:
	mkdir -p build
	EMETRA_LOOP_STEP=converged signoff sim -j $(SIGNOFF_JOBS) signoff/emetra.toml loop_p300 loop_m300 \
		--out build/converged > build/converged.txt 2>&1; \
		status=$$?; cat build/converged.txt; $(call readings,build/converged.txt,$(LOOP_RUNS))

# Run each block's shortest bench at the four crossings, outside CI, nominal devices only
CROSSINGS := ss_cold:-40 ff_hot_low_supply:125 ss_cold_low_passives:-40 ff_hot_high_passives:125
CROSSING_BENCHES := line_add ring_div pfd_reset pump_match pump_zero_trims pump_follower ota_loop bias_startup bias_loop quant_decide
CROSSINGS_JOBS ?= $(SIGNOFF_JOBS)

# Hold each crossing at its own temperature, because the ring_div rows would otherwise sweep -40 and 125 C.
# A missed row makes signoff sim exit 1, so the table script alone decides whether every run gave its figures.
crossings:
	mkdir -p build/crossings
	@for crossing in $(CROSSINGS); do \
		corner=$${crossing%%:*}; temp=$${crossing##*:}; \
		echo "signoff sim -j $(CROSSINGS_JOBS) benches/crossings.toml $(CROSSING_BENCHES) --corner $$corner --at temp=$$temp --samples 0"; \
		signoff sim -j $(CROSSINGS_JOBS) benches/crossings.toml $(CROSSING_BENCHES) --corner $$corner --at temp=$$temp \
			--samples 0 --out build/crossings/$$corner > build/crossings/$$corner.txt 2>&1; \
		cat build/crossings/$$corner.txt; \
	done
	$(PYTHON) -m emetra.crossings build/crossings > build/crossings/table.txt; status=$$?; cat build/crossings/table.txt; exit $$status

clean:
	rm -rf build spec
