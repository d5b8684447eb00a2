// Clock frequency, crossing phase and bus capture
#pragma once

#include "meas/eye.hpp"
#include "meas/waveform.hpp"

#include <string>
#include <vector>

namespace meas {

struct Frequency {
    double period_ps = 0;
    double freq_ghz = 0;
    int cycles = 0;
};

Frequency measure_frequency(const Trace& signal, double level, int cycles);

// Data crossings of the symmetric transitions (+3 <-> -3, +1 <-> -1) near their expected time
std::vector<double> symmetric_crossings(const std::vector<double>& crossings, const std::vector<int>& levels,
                                        const SymbolTiming& timing, double delay_ps);

// Channel delay that puts the symmetric crossings on the symbol boundaries
double crossing_delay(const std::vector<double>& crossings, const std::vector<int>& levels,
                      const SymbolTiming& timing, double min_ps, double max_ps);

struct CrossingPhase {
    double mean = 0;
    double first = 0;
    double last = 0;
    double spread = 0;
    double first_edge_ps = 0;
    std::size_t count = 0;
};

// Phase of each crossing after the last clock edge before it, folded into slots per clock period
CrossingPhase crossing_phase(const std::vector<double>& crossings, const std::vector<double>& clock_edges,
                             int slots);

struct Capture {
    std::vector<std::string> words;
    std::vector<double> edges;
    bool has_setup = false;
    bool has_hold = false;
    double setup_ps = 0;
    double hold_ps = 0;
    int setup_bit = -1;
    int hold_bit = -1;
    double setup_edge_ps = 0;
    double hold_edge_ps = 0;
};

Capture capture_bus(const std::vector<Trace>& bits, const std::vector<double>& edges, double level);

}
