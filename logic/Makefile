# =============================================================================
# Makefile             control logic tests
# =============================================================================

IVERILOG ?= iverilog
VVP      ?= vvp
BUILD    := ../build/logic

.PHONY: test counting

test: counting

$(BUILD):
	mkdir -p $@

counting: | $(BUILD)
	$(IVERILOG) -g2012 -o $(BUILD)/counting.vvp oneslope_ctrl.sv tb_counting.sv
	$(VVP) -n $(BUILD)/counting.vvp | tee $(BUILD)/counting.txt
	@grep -q "counting: 21 passed, 0 failed" $(BUILD)/counting.txt
