# Measurement library, tools and unit tests

MEAS_SOURCES := $(wildcard src/meas/*.cpp)
MEAS_HEADERS := $(wildcard src/meas/*.hpp) src/source/prbs.h
MEAS_OBJECTS := $(patsubst src/meas/%.cpp,build/meas/%.o,$(MEAS_SOURCES))
MEAS_LIBRARY := build/meas/libmeas.a
MEAS_TOOLS := $(addprefix $(BIN)/,eye_meas slicer_eye crossing_phase freq_meas energy_meas dout_capture prbs_check)

# GoogleTest with its own main
GTEST_LIBS := -lgtest_main -lgtest -lpthread
UNIT_HELPER := build/unit/tool_run.o
UNIT_HELPER_HEADER := tests/unit/tool_run.hpp

TOOLS += $(MEAS_TOOLS)
UNIT_TESTS += $(BIN)/test_meas

build/meas build/unit:
	mkdir -p $@

build/meas/%.o: src/meas/%.cpp $(MEAS_HEADERS) | build/meas
	$(CXX) $(CXXFLAGS) -Isrc -c $< -o $@

$(MEAS_LIBRARY): $(MEAS_OBJECTS)
	rm -f $@
	ar rcs $@ $^

$(MEAS_TOOLS): $(BIN)/%: src/meas/tools/%.cpp $(MEAS_LIBRARY) $(MEAS_HEADERS) | $(BIN)
	$(CXX) $(CXXFLAGS) -Isrc $< $(MEAS_LIBRARY) -o $@

$(UNIT_HELPER): tests/unit/tool_run.cpp $(UNIT_HELPER_HEADER) | build/unit
	$(CXX) $(CXXFLAGS) -c $< -o $@

# the tests run the tool binaries too, so they are built first
TEST_MEAS_SOURCES := tests/unit/test_meas.cpp tests/unit/test_slicer_eye.cpp tests/unit/synthetic_waves.hpp

$(BIN)/test_meas: $(TEST_MEAS_SOURCES) $(UNIT_HELPER) $(MEAS_LIBRARY) $(MEAS_HEADERS) | $(BIN) $(MEAS_TOOLS)
	$(CXX) $(CXXFLAGS) -Isrc -Itests/unit $(filter %.cpp,$^) $(UNIT_HELPER) $(MEAS_LIBRARY) $(GTEST_LIBS) -o $@
