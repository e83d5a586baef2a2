# =============================================================================
# Makefile             control logic tests
# =============================================================================

IVERILOG ?= iverilog
VVP      ?= vvp
BUILD    := ../build/logic
LIBERTY   = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

.PHONY: test counting request cosim netlist

test: counting request

$(BUILD):
	mkdir -p $@

counting: | $(BUILD)
	$(IVERILOG) -g2012 -o $(BUILD)/counting.vvp oneslope_ctrl.sv tb_counting.sv
	$(VVP) -n $(BUILD)/counting.vvp | tee $(BUILD)/counting.txt
	@grep -q "counting: 21 passed, 0 failed" $(BUILD)/counting.txt

request: | $(BUILD)
	$(IVERILOG) -g2012 -o $(BUILD)/request.vvp oneslope_ctrl.sv tb_request.sv
	$(VVP) -n $(BUILD)/request.vvp | tee $(BUILD)/request.txt
	@grep -q "request: 4 passed, 0 failed" $(BUILD)/request.txt

# Compiled RTL for the d_cosim bridge of the whole-circuit benches
cosim: | $(BUILD)
	$(IVERILOG) -g2012 -o $(BUILD)/oneslope_ctrl.vvp oneslope_ctrl.sv

# Gate-level netlist for the supply current bench
netlist: | $(BUILD)
	@[ -n "$(PDK_ROOT)" ] || { echo "PDK_ROOT is not set; point it at the folder that holds sky130A"; exit 1; }
	@[ -f "$(LIBERTY)" ] || { echo "PDK_ROOT is $(PDK_ROOT), which holds no sky130A kit"; exit 1; }
	sed 's|@LIBERTY@|$(LIBERTY)|g' synth.ys > $(BUILD)/synth.ys
	yosys -q -l $(BUILD)/synth.log -s $(BUILD)/synth.ys
	python3 gl_to_spice.py $(BUILD)/oneslope_ctrl_gl.v $(BUILD)/oneslope_ctrl_gl.spice
