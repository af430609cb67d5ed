RTL_BUILD ?= build/rtl
RTL_DIR ?= rtl
IVERILOG ?= iverilog

RTL_SOURCES := $(RTL_DIR)/dacq_decision_cosim.sv $(RTL_DIR)/dacq_decision.sv

.PHONY: rtl rtl-clean

rtl: $(RTL_BUILD)/dacq_decision_cosim.vvp

# d_cosim drives the first root module it finds, so the wrapper is named as the only root.
# The image must come from the Icarus release that built ngspice's libvvp, which refuses any other.
$(RTL_BUILD)/dacq_decision_cosim.vvp: $(RTL_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s dacq_decision_cosim -o $@ $(RTL_SOURCES)

rtl-clean:
	rm -f $(RTL_BUILD)/dacq_decision_cosim.vvp
