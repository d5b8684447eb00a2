# Link model around the Verilated logic

VERILATOR ?= verilator
MODEL_DIR := build/model
MODEL_VERILATED := $(MODEL_DIR)/verilated
MODEL_RTL := $(sort $(filter %_pkg.sv,$(wildcard rtl/*.sv))) $(sort $(filter-out %_pkg.sv,$(wildcard rtl/*.sv)))
MODEL_CORE := params link checks simulator pattern_files
MODEL_HEADERS := $(wildcard model/*.hpp) src/source/prbs.h
MODEL_CORE_OBJECTS := $(addprefix $(MODEL_DIR)/,$(addsuffix .o,$(MODEL_CORE)))
MODEL_CXXFLAGS = $(CXXFLAGS) -Isrc -Imodel

TOOLS += $(BIN)/baize_model
UNIT_TESTS += $(BIN)/test_model

.PHONY: model model-jtol-sweep

model: $(BIN)/baize_model $(BIN)/test_model

$(MODEL_DIR):
	mkdir -p $@

$(MODEL_DIR)/%.o: model/%.cpp $(MODEL_HEADERS) | $(MODEL_DIR)
	$(CXX) $(MODEL_CXXFLAGS) -c $< -o $@

# Verilated logic and its runtime, two jobs
$(MODEL_VERILATED)/Vbaize_logic__ALL.a: $(MODEL_RTL) | $(MODEL_DIR)
	rm -rf $(MODEL_VERILATED)
	$(VERILATOR) --cc --build -j 2 -O3 -Wno-fatal --top-module baize_logic -Irtl -Mdir $(MODEL_VERILATED) \
	  -CFLAGS "-O2" $(MODEL_RTL)

$(MODEL_DIR)/logic_verilated.o: model/logic_verilated.cpp model/logic_port.hpp $(MODEL_VERILATED)/Vbaize_logic__ALL.a
	$(CXX) $(MODEL_CXXFLAGS) -isystem $(MODEL_VERILATED) -isystem $$($(VERILATOR) --getenv VERILATOR_ROOT)/include \
	  -isystem $$($(VERILATOR) --getenv VERILATOR_ROOT)/include/vltstd -c $< -o $@

$(BIN)/baize_model: $(MODEL_DIR)/main.o $(MODEL_DIR)/logic_verilated.o $(MODEL_CORE_OBJECTS) | $(BIN)
	$(CXX) $(MODEL_CXXFLAGS) -o $@ $^ $(MODEL_VERILATED)/Vbaize_logic__ALL.a $(MODEL_VERILATED)/libverilated.a -pthread

# GoogleTest of the model, without the logic
$(BIN)/test_model: $(MODEL_DIR)/test_model.o $(MODEL_CORE_OBJECTS) | $(BIN)
	$(CXX) $(MODEL_CXXFLAGS) -o $@ $^ -lgtest -lgtest_main -pthread

# jitter tolerance from 1 to 100 MHz at tt
model-jtol-sweep: $(BIN)/baize_model
	@mkdir -p $(MODEL_DIR)/jtol
	$(BIN)/baize_model jtol --params tests/cases/model_params_tt.txt --sweep --rj-ps 0.5 \
	  | tee $(MODEL_DIR)/jtol/sweep_tt.txt
