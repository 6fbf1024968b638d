LOGIC_BUILD   := build/rtl
LOGIC_SOURCES := rtl/trim_search.sv
LOGIC_IMAGE   := $(LOGIC_BUILD)/trim_search_cosim.vvp
LOGIC_TESTBENCH_IMAGE := $(LOGIC_BUILD)/trim_search_tb.vvp
IVERILOG ?= iverilog
VVP ?= vvp

.PHONY: logic logic-test

logic: $(LOGIC_IMAGE)

$(LOGIC_IMAGE): $(LOGIC_SOURCES) rtl/trim_search_cosim.sv
	mkdir -p $(LOGIC_BUILD)
	$(IVERILOG) -g2012 -Wall -s trim_search_cosim -o $@ $^

$(LOGIC_TESTBENCH_IMAGE): $(LOGIC_SOURCES) tests/logic/trim_search_tb.sv
	mkdir -p $(LOGIC_BUILD)
	$(IVERILOG) -g2012 -Wall -s trim_search_tb -o $@ $^

LOGIC_RESET_IMAGE := $(LOGIC_BUILD)/reset_tb.vvp

$(LOGIC_RESET_IMAGE): $(LOGIC_SOURCES) tests/logic/reset_tb.sv
	mkdir -p $(LOGIC_BUILD)
	$(IVERILOG) -g2012 -Wall -s reset_tb -o $@ $^

logic-test: $(LOGIC_TESTBENCH_IMAGE) $(LOGIC_RESET_IMAGE)
	$(VVP) -n $(LOGIC_TESTBENCH_IMAGE)
	$(VVP) -n $(LOGIC_RESET_IMAGE)
