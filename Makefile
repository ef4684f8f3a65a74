# birate-ldo build and check targets

BUILD := build
RTL := rtl/ldo_ctrl.sv
COSIM_TOP := rtl/ldo_ctrl_cosim.sv
COSIM_LIB := $(BUILD)/cosim/ldo_ctrl_cosim.so

.PHONY: all cosim layout layout-png logic-tb logic-reset logic-powerup logic-model synth-check flow sim test review plots clean

all: cosim

# Verilated ldo_ctrl for d_cosim
# vlnggen names the library after the first source that ends in .v, so the top is linked in under
# that name. Verilator reads it as SystemVerilog all the same.
cosim: $(COSIM_LIB)

$(COSIM_LIB): $(RTL) $(COSIM_TOP)
	rm -rf $(BUILD)/cosim
	mkdir -p $(BUILD)/cosim
	ln -s $(abspath $(COSIM_TOP)) $(BUILD)/cosim/ldo_ctrl_cosim.v
	cd $(BUILD)/cosim && ngspice vlnggen -- --top-module ldo_ctrl_cosim \
		$(abspath $(RTL)) ldo_ctrl_cosim.v
	test -f $@

# GDS of the drawn blocks, from klayout.db; the kit's standard cells are read from the PDK
PYTHON_EXE ?= python3
layout:
	$(PYTHON_EXE) layout/draw_core.py

# Picture of the drawn core cells, from the GDS of make layout
layout-png: layout
	$(PYTHON_EXE) layout/plot_core.py

# Icarus testbenches: sequences, reset test (prints unknown_outputs) and power-up with random states
logic-tb: TB = ldo_ctrl_tb
logic-reset: TB = ldo_ctrl_reset_tb
logic-powerup: TB = ldo_ctrl_powerup_tb
logic-tb logic-reset logic-powerup:
	mkdir -p $(BUILD)/logic
	iverilog -g2012 -o $(BUILD)/logic/$(TB).vvp tests/$(TB).sv $(RTL)
	vvp -n $(BUILD)/logic/$(TB).vvp

# Icarus testbench of the search logic against the cases that the trim model writes
logic-model:
	mkdir -p $(BUILD)/logic
	python3 -m model.trim cases $(BUILD)/logic/trim_cases.txt
	iverilog -g2012 -o $(BUILD)/logic/ldo_ctrl_model_tb.vvp tests/ldo_ctrl_model_tb.sv $(RTL)
	vvp -n $(BUILD)/logic/ldo_ctrl_model_tb.vvp +cases=$(BUILD)/logic/trim_cases.txt

# Routed logic through the stock OpenROAD flow, timed at the slow and fast corners
flow:
	bash flow/run.sh

synth-check:
	mkdir -p $(BUILD)/synth
	yosys -q -p "read_slang $(RTL); synth -top ldo_ctrl; check -assert; tee -o $(BUILD)/synth/ldo_ctrl_stat.txt stat"
	cat $(BUILD)/synth/ldo_ctrl_stat.txt

# Main job: the whole IP at typical, cold start with calibration and a load ramp
sim: cosim layout
	signoff sim signoff/birate-ldo.toml function --corner tt_27C_1v80

# Tests and the whole sign-off; only its last line SIGNOFF PASS is signed off
test: cosim layout
	python3 -m pytest -q tests
	$(MAKE) -s logic-tb
	$(MAKE) -s logic-powerup
	$(MAKE) -s synth-check
	signoff run signoff/ldo_filter.toml
	signoff run signoff/ldo_trimdac.toml
	signoff run signoff/ldo_a1.toml
	signoff run signoff/ldo_a2.toml
	signoff run signoff/birate-ldo.toml

# Datasheet figures in doc/ from the tt_27C_1v80 runs of loadstep, loop and start (runs in build/plots)
plots: cosim layout
	python3 scripts/plot_datasheet.py

# Runs of the Design review table, logs in build/review
SIM := signoff sim signoff/birate-ldo.toml
TT := --corner tt_27C_1v80
SS := --corner ss_n40C_1v62
CORNERS := tt_27C_1v80 ss_n40C_1v62 ff_105C_1v98
review: cosim layout logic-tb logic-powerup
	mkdir -p $(BUILD)/review
	for load in 1e-9 1e-4 1e-3 2e-3 4e-3 6e-3 1e-2; do \
		$(SIM) loop $(TT) --at iload=$$load; \
		$(SIM) loop $(TT) --at iload=$$load --at a2on=0; \
		$(SIM) loop $(TT) --at iload=$$load --at a1on=0 || true; \
	done 2>&1 | tee $(BUILD)/review/loop.log
	for corner in $(CORNERS); do \
		for load in 1e-9 1e-4 1e-3 1e-2; do $(SIM) loop --corner $$corner --at iload=$$load; done; \
		$(SIM) loadstep --corner $$corner; \
		$(SIM) a2_dc --corner $$corner; \
		$(SIM) a2_ac --corner $$corner; \
		$(SIM) iq --corner $$corner; \
		$(SIM) psrr --corner $$corner --at iload=1e-2; \
		$(SIM) a1_offset --corner $$corner; \
		$(SIM) a1_trim --corner $$corner; \
		for load in 1e-4 1e-2; do $(SIM) start --corner $$corner --at iload=$$load; done; \
	done 2>&1 | tee $(BUILD)/review/corners.log
	$(SIM) loop $(SS) --at iload=1e-9 --samples 8 2>&1 | tee $(BUILD)/review/loop_noload_samples.log
	$(SIM) a2_offset $(TT) 2>&1 | tee $(BUILD)/review/a2_offset.log
	$(SIM) a1_headroom $(SS) 2>&1 | tee $(BUILD)/review/a1_headroom.log
	$(SIM) a1_track $(TT) --schematic 2>&1 | tee $(BUILD)/review/a1_track.log
	$(SIM) a1_cmp $(SS) 2>&1 | tee $(BUILD)/review/a1_cmp.log
	$(SIM) a1_cmp --corner ff_105C_1v98 2>&1 | tee -a $(BUILD)/review/a1_cmp.log
	$(SIM) a1_cmp $(TT) 2>&1 | tee -a $(BUILD)/review/a1_cmp.log
	for corner in $(CORNERS); do $(SIM) function --corner $$corner; done 2>&1 \
		| tee $(BUILD)/review/function.log
	$(SIM) pass_dc $(SS) --at iload=1e-2 2>&1 | tee $(BUILD)/review/pass_dc.log
	$(SIM) pass_dc $(SS) --at iload=1e-2 --at temp=105 2>&1 | tee -a $(BUILD)/review/pass_dc.log
	$(SIM) filter_hold --corner ff_105C_1v98 2>&1 | tee $(BUILD)/review/filter_hold.log
	$(SIM) filter_hold $(TT) 2>&1 | tee -a $(BUILD)/review/filter_hold.log
	$(SIM) wake_step $(TT) 2>&1 | tee $(BUILD)/review/wake_step.log
	for corner in $(CORNERS); do \
		$(SIM) powerup --corner $$corner --at iload=1e-9 --at aon=1; \
	done 2>&1 | tee $(BUILD)/review/powerup.log
	$(SIM) powerup --corner ff_105C_1v98 --at iload=1e-9 --at tramp=1e-4 2>&1 | tee -a $(BUILD)/review/powerup.log
	$(SIM) powerup $(SS) --at iload=1e-9 --at tramp=1e-6 2>&1 | tee -a $(BUILD)/review/powerup.log
	$(SIM) powerup --corner ff_105C_1v98 --at iload=1e-9,1e-4 --at trst=8.2e-6 2>&1 | tee -a $(BUILD)/review/powerup.log

# Block benches at the crossings of the specification's ranges, outside the sign-off (make -j3 crossings)
CROSS := signoff sim crossings/birate-ldo-crossings.toml
CROSS_CORNERS := ss_n40C_1v98 ff_105C_1v62 ss_n40C_1v62_rlow ff_105C_1v98_rhigh
CROSS_BENCHES := bias a1_headroom a1_tail a1_cmp dac_step a2_dc a2_ac filter_tau pass_dc latch start
CROSS_AT_pass_dc := --at iload=1e-2
CROSS_AT_start := --at iload=1e-2 --schematic
CROSS_RUNS := $(foreach corner,$(CROSS_CORNERS),$(foreach bench,$(CROSS_BENCHES),$(BUILD)/crossings/$(bench).$(corner)))

.PHONY: crossings $(CROSS_RUNS)
crossings: $(CROSS_RUNS)

$(CROSS_RUNS): $(BUILD)/crossings/%: cosim layout
	mkdir -p $(BUILD)/crossings
	$(CROSS) $(basename $*) --corner $(patsubst .%,%,$(suffix $*)) --samples 0 \
		$(CROSS_AT_$(basename $*)) --out $@ > $@.log 2>&1; status=$$?; head -1 $@.log; exit $$status

clean:
	rm -rf $(BUILD)
