// PAM4 sub-eye measurement
#pragma once

#include "meas/waveform.hpp"

#include <vector>

namespace meas {

// Symbol k leaves the source at start + k*ui and is sampled at start + (k + 0.5)*ui + delay
struct SymbolTiming {
    double start_ps = 0;
    double ui_ps = 0;
    std::size_t first = 0;
    std::size_t count = 0;
};

struct DelayScan {
    double min_ps = 0;
    double max_ps = 0;
    double step_ps = 0.25;
    bool fixed = false;
};

// Extremes of the two symbol classes at one delay
struct EyeSamples {
    double lowest_above = 0;
    double highest_below = 0;
    std::size_t above = 0;
    std::size_t below = 0;

    double opening() const { return lowest_above - highest_below; }
    double margin(double threshold) const;
};

struct EyeFigures {
    double height_v = 0;
    double width_ui = 0;
    double best_delay_ps = 0;
    double margin_v = 0;
    double threshold_width_ui = 0;
    std::size_t above = 0;
    std::size_t below = 0;
};

class Eye {
public:
    Eye(const Trace& signal, const std::vector<int>& levels, int eye, const SymbolTiming& timing);

    EyeSamples samples(double delay_ps) const;
    bool covers(double delay_ps) const;
    EyeFigures measure(const DelayScan& scan, double threshold_v) const;
    double sample_delay(double sample_time_ps, double near_delay_ps) const;

private:
    double open_span_ps(double delay_ps, double step_ps, bool at_threshold, double threshold_v) const;

    const Trace& signal_;
    std::vector<int> levels_;
    int eye_;
    SymbolTiming timing_;
};

bool is_above(int level, int eye);

}
