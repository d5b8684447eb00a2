// Sub-eyes at the slicers' sampling instants
#pragma once

#include "meas/eye.hpp"
#include "meas/waveform.hpp"

#include <array>
#include <vector>

namespace meas {

constexpr int data_phases = 4;

// Symbol n is taken by one rising edge of the clock of data phase p, plus the aperture offset
struct SamplingInstant {
    std::size_t symbol = 0;
    int phase = 0;
    double edge_ps = 0;
    double time_ps = 0;
};

// The rising clock edge nearest each symbol's delayed centre, start + (n + 0.5)*ui + delay
std::vector<SamplingInstant> sampling_instants(const std::array<std::vector<double>, data_phases>& rising_edges,
                                               const SymbolTiming& timing, double delay_ps, double aperture_ps);

struct InstantEye {
    double height_v = 0;
    double margin_v = 0;
    double width_ui = 0;
    std::size_t wrong = 0;
    std::size_t above = 0;
    std::size_t below = 0;
};

// One sub-eye on its own slicer pair, sampled at the instants moved by a common offset
class InstantEyeMeter {
public:
    InstantEyeMeter(const Trace& pair, const std::vector<int>& levels, int eye,
                    const std::vector<SamplingInstant>& instants, double threshold_v, double ui_ps);

    EyeSamples samples(double offset_ps) const;
    bool covers(double offset_ps) const;
    InstantEye measure(double step_ps) const;

private:
    const Trace& pair_;
    const std::vector<int>& levels_;
    int eye_;
    const std::vector<SamplingInstant>& instants_;
    double threshold_v_;
    double ui_ps_;
};

struct SlicerEyes {
    std::vector<SamplingInstant> instants;
    std::array<InstantEye, 3> eyes;
    std::array<double, data_phases> phase_ui{};
    std::array<std::size_t, data_phases> phase_symbols{};
    double sub_eye_height_v = 0;
    double sub_eye_width_ui = 0;
    double threshold_margin_v = 0;
    std::size_t wrong_decisions = 0;
};

// Pairs in eye order (lower, middle, upper), clocks in data-phase order
SlicerEyes measure_slicer_eyes(const std::array<Trace, 3>& pairs, const std::array<Trace, data_phases>& clocks,
                               double clock_level, const std::vector<int>& levels, const SymbolTiming& timing,
                               double delay_ps, double aperture_ps, double threshold_v, double step_ps);

}
