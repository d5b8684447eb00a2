# Channel and far-end source

CHANNEL_DIR := build/channel
CHANNEL_TRACE := $(CHANNEL_DIR)/channel_trace.sp
CHANNEL_LOSS := $(CHANNEL_DIR)/channel_loss.csv
CHANNEL_HEADERS := src/channel/line_model.h
SOURCE_HEADERS := src/source/prbs.h

TOOLS += $(BIN)/channel_gen $(BIN)/channel_check $(BIN)/prbs_source
UNIT_TESTS += $(BIN)/test_channel $(BIN)/test_source
CHECKS += check-channel

.PHONY: channel check-channel plot-channel

$(BIN)/channel_gen: src/channel/channel_gen.cpp $(CHANNEL_HEADERS) | $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $<

$(BIN)/channel_check: src/channel/channel_check.cpp $(CHANNEL_HEADERS) | $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $< -lfftw3

$(BIN)/prbs_source: src/source/prbs_source.cpp $(SOURCE_HEADERS) | $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $<

# The tests call the tools, so they depend on them.
$(BIN)/test_channel: tests/unit/test_channel.cpp build/unit/tool_run.o $(CHANNEL_HEADERS) | $(BIN) $(BIN)/channel_gen $(BIN)/channel_check
	$(CXX) $(CXXFLAGS) -Isrc $< build/unit/tool_run.o $(GTEST_LIBS) -o $@

$(BIN)/test_source: tests/unit/test_source.cpp build/unit/tool_run.o $(SOURCE_HEADERS) | $(BIN) $(BIN)/prbs_source
	$(CXX) $(CXXFLAGS) -Isrc $< build/unit/tool_run.o $(GTEST_LIBS) -o $@

# Ladder subcircuit and loss table
$(CHANNEL_TRACE) $(CHANNEL_LOSS) &: $(BIN)/channel_gen
	mkdir -p $(CHANNEL_DIR)
	$(BIN)/channel_gen --out $(CHANNEL_TRACE) --csv $(CHANNEL_LOSS)

channel: $(CHANNEL_TRACE)

check-channel: $(CHANNEL_TRACE) $(BIN)/channel_check
	$(BIN)/channel_check --trace $(CHANNEL_TRACE) --work $(CHANNEL_DIR)/check

plot-channel: $(CHANNEL_LOSS)
	$(PYTHON) scripts/plot_channel.py $(CHANNEL_LOSS) doc/img/channel_loss.png

plots: plot-channel
