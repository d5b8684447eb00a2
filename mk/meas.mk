# Measurement library, tools and unit test

MEAS_SOURCES := $(wildcard src/meas/*.cpp)
MEAS_HEADERS := $(wildcard src/meas/*.hpp)
MEAS_OBJECTS := $(patsubst src/meas/%.cpp,build/meas/%.o,$(MEAS_SOURCES))
MEAS_LIBRARY := build/meas/libmeas.a
MEAS_TOOLS := $(addprefix $(BIN)/,eye_meas crossing_phase freq_meas energy_meas dout_capture prbs_check)

TOOLS += $(MEAS_TOOLS)
UNIT_TESTS += $(BIN)/test_meas

build/meas:
	mkdir -p $@

build/meas/%.o: src/meas/%.cpp $(MEAS_HEADERS) | build/meas
	$(CXX) $(CXXFLAGS) -Isrc -c $< -o $@

$(MEAS_LIBRARY): $(MEAS_OBJECTS)
	rm -f $@
	ar rcs $@ $^

$(MEAS_TOOLS): $(BIN)/%: src/meas/tools/%.cpp $(MEAS_LIBRARY) $(MEAS_HEADERS) | $(BIN)
	$(CXX) $(CXXFLAGS) -Isrc $< $(MEAS_LIBRARY) -o $@

# the test runs the tool binaries too, so they are built first
$(BIN)/test_meas: tests/unit/test_meas.cpp $(MEAS_LIBRARY) $(MEAS_HEADERS) | $(BIN) $(MEAS_TOOLS)
	$(CXX) $(CXXFLAGS) -Isrc $< $(MEAS_LIBRARY) -o $@
