# Training logic: lint, synthesis check and the Icarus reset test

RTL_SOURCES := $(wildcard rtl/*.sv)
RTL_DIR := build/rtl
IVERILOG ?= iverilog
VVP ?= vvp
VERILATOR ?= verilator
YOSYS ?= yosys

CHECKS += logic-lint logic-reset logic-reset-bad

.PHONY: logic-lint logic-synth logic-reset logic-reset-bad logic-selfcheck

$(RTL_DIR):
	mkdir -p $@

logic-lint:
	$(VERILATOR) --lint-only -Wall --top-module baize_logic $(RTL_SOURCES)
	$(IVERILOG) -g2012 -s baize_logic -o /dev/null $(RTL_SOURCES)
	@echo "logic-lint: Verilator and Icarus accept rtl/"

logic-synth: | $(RTL_DIR)
	$(YOSYS) -q -l $(RTL_DIR)/synth.log -p "read_slang $(RTL_SOURCES) --top baize_logic; synth -top baize_logic; stat"
	@echo "logic-synth: statistics in $(RTL_DIR)/synth.log"

$(RTL_DIR)/reset_test.vvp: $(RTL_SOURCES) tests/logic/reset_test.sv | $(RTL_DIR)
	$(IVERILOG) -g2012 -s reset_test -o $@ $(RTL_SOURCES) tests/logic/reset_test.sv

logic-reset: $(RTL_DIR)/reset_test.vvp
	$(VVP) -n $<

# the reset test must count a flop that has lost its reset
logic-reset-bad: | $(RTL_DIR)
	rm -rf $(RTL_DIR)/reset_bad
	mkdir -p $(RTL_DIR)/reset_bad
	cp -r rtl $(RTL_DIR)/reset_bad/
	patch -s -d $(RTL_DIR)/reset_bad -p1 < tests/logic/reset_bad.patch
	$(IVERILOG) -g2012 -s reset_test -o $(RTL_DIR)/reset_bad/reset_test.vvp \
	  $(RTL_DIR)/reset_bad/rtl/*.sv tests/logic/reset_test.sv
	@if $(VVP) -n $(RTL_DIR)/reset_bad/reset_test.vvp > $(RTL_DIR)/reset_bad/run.log 2>&1; then \
	  cat $(RTL_DIR)/reset_bad/run.log; echo "logic-reset-bad: the flop without reset went unnoticed"; exit 1; fi
	@grep "reset_unknown_outputs" $(RTL_DIR)/reset_bad/run.log
	@echo "logic-reset-bad: the flop without reset was counted"

$(RTL_DIR)/selfcheck.vvp: $(RTL_SOURCES) tests/logic/selfcheck.sv | $(RTL_DIR)
	$(IVERILOG) -g2012 -s selfcheck -o $@ $(RTL_SOURCES) tests/logic/selfcheck.sv

logic-selfcheck: $(RTL_DIR)/selfcheck.vvp
	$(VVP) -n $<
