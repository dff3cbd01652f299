# JALIR build: the sequencer compiled for ngspice's d_cosim (Icarus)

IVERILOG ?= iverilog
RTL_DIR := build/rtl
SEQUENCER := rtl/jalir_sequencer.sv bench/cosim/jalir_sequencer_cosim.sv
COSIM_TOP := jalir_sequencer_cosim

.PHONY: all clean test frame settle-sweep bias-corners plots

all: $(RTL_DIR)/jalir_sequencer.vvp $(RTL_DIR)/jalir_wake.vvp

$(RTL_DIR)/jalir_sequencer.vvp: $(SEQUENCER) | $(RTL_DIR)
	$(IVERILOG) -g2012 -s $(COSIM_TOP) -o $@ $(SEQUENCER)

# the wake-up bench's product and short frames in one Icarus run
$(RTL_DIR)/jalir_wake.vvp: rtl/jalir_sequencer.sv bench/cosim/jalir_wake_cosim.sv | $(RTL_DIR)
	$(IVERILOG) -g2012 -s jalir_wake_cosim -o $@ $^

# another settle length, e.g. build/rtl/jalir_sequencer_settle100.vvp
$(RTL_DIR)/jalir_sequencer_settle%.vvp: $(SEQUENCER) | $(RTL_DIR)
	$(IVERILOG) -g2012 -s $(COSIM_TOP) -P $(COSIM_TOP).SETTLE_CYCLES=$* -o $@ $(SEQUENCER)

# the main job: one frame at the typical corner
frame: all
	signoff sim signoff/jalir.toml frame --corner tt

# efficiency against settle length, recorded in doc/records
settle-sweep: all
	python3 tools/settle_sweep.py

# bias error with mismatch at ss_cold and ff_hot, recorded in doc/records
bias-corners: all
	python3 tools/bias_corners.py

# the README's frame plot, from the frame run
plots: frame
	python3 tools/plot_frame.py

# measurement tests
test:
	python3 -m pytest -q tests

$(RTL_DIR):
	mkdir -p $@

clean:
	rm -rf $(RTL_DIR) build/settle build/bias_corners
