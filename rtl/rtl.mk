# RTL build

IVERILOG ?= iverilog
RTL_BUILD := build/rtl
RTL_SOURCES := rtl/trng_ctrl.sv rtl/trng_ctrl_cosim.sv

.PHONY: rtl
rtl: $(RTL_BUILD)/trng_ctrl_cosim.vvp

# Compile the d_cosim model
# Keep trng_ctrl_cosim the only root, because ivlng takes the first top module.
$(RTL_BUILD)/trng_ctrl_cosim.vvp: $(RTL_SOURCES) rtl/rtl.mk
	mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s trng_ctrl_cosim -o $@ $(RTL_SOURCES)
