// Model parameter file
#pragma once

#include <array>
#include <stdexcept>
#include <string>
#include <vector>

namespace model {

constexpr int BANDS = 16;
constexpr int GAIN_CODES = 32;
constexpr int PEAK_CODES = 8;
constexpr int SLICERS = 20;
constexpr int PHASES = 8;
// signed slicer trim, and the codes either side of 0 that the LSB is measured between
constexpr int TRIM_BITS = 7;
constexpr int TRIM_TOP = (1 << (TRIM_BITS - 1)) - 1;
constexpr int TRIM_BOTTOM = -(1 << (TRIM_BITS - 1));
constexpr int TRIM_LSB_CODE = 8;
constexpr int FINE_MAX = 8191;

struct ParamError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Pulse {
    double t0_ps = 0.0;
    std::vector<double> mv;
};

// Taps on the chain_dt_ps grid, tap k at sample first + k
struct Fir {
    int first = 0;
    std::vector<double> taps;
};

struct Params {
    std::string corner;
    double vdd_v = 0, temp_c = 0, rscale = 0, cscale = 0, wire_scale = 0;

    std::vector<int> ring_fine_codes;
    std::array<std::vector<double>, BANDS> ring_band_hz;
    // base current of the summing node in fine LSB, so that the summing current is ring_base_lsb + fine
    double ring_base_lsb = 0;
    double ring_prop_big_ppm = 0, ring_prop_small_ppm = 0;
    double ring_carry_phase_step_ps = 0;
    std::array<double, PHASES> clock_phase_error_ps{};

    double deser_latency_ps = 0;
    double delta_mv = 0;
    int chain_peak = 0;
    double chain_dt_ps = 0;
    std::array<Pulse, GAIN_CODES> chain_pulse;
    std::array<double, GAIN_CODES> chain_compression{};
    std::array<double, GAIN_CODES> chain_even_order{};
    std::array<Fir, PEAK_CODES> chain_peaking_fir;
    // chain_peak pulse to the calibration-mode pulse, what the line leaves on the (2,2) taps
    Fir chain_cal_fir;

    double slicer_aperture_offset_ps = 0;
    // threshold step at the centre of the trim, and the shifts at the lowest and highest codes
    double slicer_trim_lsb_mv = 0;
    double slicer_trim_bottom_mv = 0;
    double slicer_trim_top_mv = 0;
    std::array<double, SLICERS> slicer_offset_mv{};
    double slicer_noise_mv_rms = 0;
    // lo, mid and hi pair at their slicers' instants over the chain waveform
    std::array<double, 3> slicer_sample_gain{};
    // share of the waveform one UI earlier that each pair adds to the mid pair's waveform
    std::array<double, 3> slicer_pair_post_cursor{};
    double ref_sampler_delay_ps = 0;
};

// Throws ParamError naming the line on a missing, repeated, unknown or garbled key
Params parse_params(const std::string &text, const std::string &origin = "parameters");
Params load_params(const std::string &path);

} // namespace model
