# JALIR build: the sequencer compiled for ngspice's d_cosim (Icarus)

IVERILOG ?= iverilog
RTL_DIR := build/rtl
SEQUENCER := rtl/jalir_sequencer.sv bench/cosim/jalir_sequencer_cosim.sv
COSIM_TOP := jalir_sequencer_cosim

.PHONY: all clean test frame settle-sweep bias-corners plots layout layout-gds layout-plot crossings saturation logic flow flow-plot lag model-fit model-sweep model-lag lowflux-split lowflux-mismatch sequencer-power

all: $(RTL_DIR)/jalir_sequencer.vvp $(RTL_DIR)/jalir_wake.vvp $(RTL_DIR)/jalir_select.vvp layout

$(RTL_DIR)/jalir_sequencer.vvp: $(SEQUENCER) | $(RTL_DIR)
	$(IVERILOG) -g2012 -s $(COSIM_TOP) -o $@ $(SEQUENCER)

# the wake-up bench's product and short frames in one Icarus run
$(RTL_DIR)/jalir_wake.vvp: rtl/jalir_sequencer.sv bench/cosim/jalir_wake_cosim.sv | $(RTL_DIR)
	$(IVERILOG) -g2012 -s jalir_wake_cosim -o $@ $^

# the select and CDS benches: two columns on one bus, 2-cycle slots, cds from the bench
SELECT := rtl/jalir_sequencer.sv bench/cosim/jalir_select_cosim.sv

$(RTL_DIR)/jalir_select.vvp: $(SELECT) | $(RTL_DIR)
	$(IVERILOG) -g2012 -s jalir_select_cosim -o $@ $(SELECT)

# the last two columns of a longer bus, e.g. build/rtl/jalir_select_n64.vvp
$(RTL_DIR)/jalir_select_n%.vvp: $(SELECT) | $(RTL_DIR)
	$(IVERILOG) -g2012 -s jalir_select_cosim -P jalir_select_cosim.N_COLUMNS=$* -o $@ $(SELECT)

# another settle length, e.g. build/rtl/jalir_sequencer_settle100.vvp
$(RTL_DIR)/jalir_sequencer_settle%.vvp: $(SEQUENCER) | $(RTL_DIR)
	$(IVERILOG) -g2012 -s $(COSIM_TOP) -P $(COSIM_TOP).SETTLE_CYCLES=$* -o $@ $(SEQUENCER)

# the main job: one frame at the typical corner
frame: all
	signoff sim signoff/jalir.toml frame --corner tt

# efficiency against settle length, recorded in doc/records
settle-sweep: all
	python3 tools/settle_sweep.py

# each block's shortest bench at the corner crossings, recorded in doc/records
crossings: all
	python3 tools/crossings.py

# 5 and 20 pA efficiency on the input stage's schematic, its extraction and edited extractions, recorded in doc/records
lowflux-split: all
	python3 tools/lowflux_split.py build/extracted/jalir_input_stage.spice

# 5 and 20 pA efficiency against each column's own dark frame, and the dark signal, over 20 mismatch samples at tt, recorded in doc/records
lowflux-mismatch: all
	python3 tools/lowflux_mismatch.py

# devices near the edge of saturation at every corner and crossing, recorded in doc/records
saturation:
	python3 tools/saturation_record.py

# bias error with mismatch at ss_cold and ff_hot, recorded in doc/records
bias-corners: all
	python3 tools/bias_corners.py

# a dark frame after a 1.6 nA frame on transistors and on the model fitted in the same run, recorded in doc/records
lag: all
	signoff sim signoff/jalir.toml model_lag --corner tt --out build/lag

# the model bench at tt, whose fitted parameters the long model runs read
MODEL_FIT := build/model_fit
model-fit: all
	rm -rf $(MODEL_FIT)
	-signoff sim signoff/jalir.toml model --corner tt --out $(MODEL_FIT)

# long model runs at tt, recorded in doc/records
model-sweep: model-fit
	python3 tools/model_records.py sweep $(MODEL_FIT)/spec/model/tt

model-lag: model-fit
	python3 tools/model_records.py lag $(MODEL_FIT)/spec/model/tt

# the datasheet's plots: the frame and noise runs and the model bench at tt, the model sweep record and both layouts
plots: frame model-fit layout-plot flow-plot
	signoff sim signoff/jalir.toml noise --corner tt
	python3 tools/plot_frame.py
	python3 tools/plot_noise.py
	python3 tools/plot_model.py

# the drawn blocks, one Magic script each, their extractions and the couplings against the layout budgets
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
LAYOUT_SCRIPTS := $(filter-out layout/jalir_draw.tcl,$(wildcard layout/jalir_*.tcl))
DRAWN := $(patsubst layout/%.tcl,%,$(LAYOUT_SCRIPTS))
COUPLED := jalir_input_stage jalir_sample_hold

layout-gds:
	for script in $(LAYOUT_SCRIPTS); do \
	    magic -dnull -noconsole -rcfile $(MAGIC_RC) $$script || exit 1; \
	done

layout: layout-gds
	for block in $(DRAWN); do signoff extract signoff/$$block.toml || exit 1; done
	python3 tools/couplings.py $(COUPLED:%=build/extracted/%.spice)

# the README's pictures of the drawn blocks
layout-plot: layout-gds
	for block in $(DRAWN); do \
	    $(PYTHON_EXE) tools/plot_layout.py build/layout/$$block.gds doc/$$block.png || exit 1; \
	done

# the sequencer's self-checking testbench and reset test in Icarus
logic:
	python3 tools/logic_bench.py build/logic

# the sequencer through the stock OpenROAD flow, its slack and its power-down current
flow:
	python3 tools/flow.py build/flow

# the datasheet's picture of the routed sequencer, from the last flow run
FLOW_GDS := build/flow/work/results/sky130hd/jalir_sequencer/base/6_final.gds
FLOW_NETLIST := build/flow/work/results/sky130hd/jalir_sequencer/base/6_final.v

$(FLOW_GDS): rtl/jalir_sequencer.sv $(wildcard flow/*) tools/flow.py
	python3 tools/flow.py build/flow

flow-plot: $(FLOW_GDS)
	$(PYTHON_EXE) tools/plot_layout.py --width 560 --height 560 $(FLOW_GDS) doc/jalir_sequencer.png

# the routed sequencer's power-down current on its transistors, recorded in doc/records
# (the frame's run lasts about an hour)
sequencer-power: $(FLOW_GDS)
	python3 tools/sequencer_power.py $(FLOW_NETLIST) build/sequencer_power --record doc/records/sequencer_power.csv

# measurement tests
test:
	python3 -m pytest -q tests

$(RTL_DIR):
	mkdir -p $@

clean:
	rm -rf $(RTL_DIR) build/settle build/lowflux_split build/lowflux_mismatch build/bias_corners build/layout build/extracted build/logic build/flow
