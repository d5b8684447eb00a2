// Link model: chain pulse, slicers, ring and reference stamp
#pragma once

#include "params.hpp"

#include <array>
#include <cstdint>
#include <vector>

namespace model {

constexpr double UI_PS = 62.5;
constexpr double REF_PERIOD_PS = 8000.0;
constexpr int STAMP_BITS = 11;

// Slicer index i = 4p + j for data phase p, i = 16 + p for edge slicer p
enum SlicerKind { LO = 0, MID = 1, HI = 2, MON = 3, EDGE = 4 };

inline int slicer_index(int phase, int kind) { return kind == EDGE ? 16 + phase : 4 * phase + kind; }
inline int slicer_kind(int index) { return index >= 16 ? EDGE : index % 4; }

inline unsigned gray_encode(unsigned value) { return value ^ (value >> 1); }

inline unsigned gray_decode(unsigned code)
{
    unsigned value = 0;
    for (; code; code >>= 1)
        value ^= code;
    return value;
}

// Time stamp of the reference phase sampler for ring phase phi (cycles)
unsigned reference_stamp(double phi);

// Ring frequency of a band. Between two characterised fine codes it is a power of the summing current
// ring_base_lsb + fine through the frequencies at both codes.
double ring_frequency_hz(const Params &params, int band, int fine);

// Frequency with the proportional step, a fixed DCO offset and a drift after training
double dco_frequency_hz(const Params &params, int band, int fine, int prop_up, int prop_dn, int prop_big,
                        double offset_ppm, double drift_ppm = 0.0);

// Drift of the DCO at fixed codes from the first entry to LOCKED, as the die warms or cools or the supply
// moves. It ramps from 0 at rate_ppm_per_us until it reaches ppm and then holds.
struct DcoDrift {
    double ppm = 0.0;
    double rate_ppm_per_us = 0.0;

    // both zero, or both of one sign
    bool valid() const;
    double ramp_us() const;
    double at(double us) const;
};

// Pulse at one peaking and gain code, linear between samples and zero outside them. The calibration-mode
// chain takes the pulse through chain_cal_fir as well.
class Chain {
public:
    Chain(const Params &params, int peak, int gain, bool cal_mode = false);

    double pulse(double t_ps) const;
    double peak_time_ps() const { return peak_time_ps_; }
    double outer_level_mv() const { return outer_mv_; }
    double span_begin_ps() const { return pulse_.t0_ps; }
    double span_end_ps() const { return pulse_.t0_ps + dt_ps_ * double(pulse_.mv.size() - 1); }

    // Compression and even order applied to the summed waveform at the slicer inputs
    double compress(double v_mv) const;

    const std::vector<double> &samples_mv() const { return pulse_.mv; }

private:
    Pulse pulse_;
    double dt_ps_;
    double compression_;
    double even_order_;
    double peak_time_ps_ = 0;
    double outer_mv_ = 0;
};

// Samples of a pulse through a filter, on the pulse's own grid
std::vector<double> filtered_pulse(const std::vector<double> &mv, const Fir &fir);

// Slicer threshold before offset and trim, mV
double slicer_threshold_mv(int index, double delta_mv, int mon_level, bool cal_mode);

// Tap pair of a slicer (0 lo, 1 mid, 2 hi) and that pair's gain at its sampling instant. The monitor shares
// the hi pair's taps and the edge slicers sit on the mid pair.
int slicer_pair(int index);
double slicer_sample_gain(const Params &params, int index);

inline int trim_code(std::uint64_t bits7)
{
    int code = int(bits7 & 0x7f);
    return code > TRIM_TOP ? code - (1 << TRIM_BITS) : code;
}

// Threshold shift of a trim code, mV. The LSB holds within +-TRIM_LSB_CODE, and the shift runs
// straight from there to the shifts measured at the end codes.
double trim_shift_mv(const Params &params, int code);

// PRBS7 Gray-mapped symbols of the far-end source, repeating every 127 symbols
std::vector<int> prbs7_levels(unsigned seed);

// Sub-eye heights (lo, mid, hi) from noiseless samples tagged with their sent levels
struct EyeHeights {
    double lo = 0, mid = 0, hi = 0;
    bool valid = false;
    double smallest() const;
};

using PairGains = std::array<double, 3>;
using PairValues = std::array<double, 3>;
constexpr PairGains UNIT_GAINS = {1.0, 1.0, 1.0};

// Lo, mid and hi pair waveforms, compressed, from the summed waveform now and one UI_PS earlier
PairValues pair_values(const Chain &chain, const Params &params, double now_mv, double earlier_mv);

class EyeAccumulator {
public:
    // Each boundary takes the samples of its own pair (lo, mid, hi)
    void add(int level, const PairValues &v_mv);
    void add(int level, double v_mv) { add(level, PairValues{v_mv, v_mv, v_mv}); }
    // Each sub-eye through its own pair's gain
    EyeHeights heights(const PairGains &gains = UNIT_GAINS) const;
    long samples() const { return samples_; }

private:
    double low_[3][4] = {{1e300, 1e300, 1e300, 1e300}, {1e300, 1e300, 1e300, 1e300}, {1e300, 1e300, 1e300, 1e300}};
    double high_[3][4] = {{-1e300, -1e300, -1e300, -1e300}, {-1e300, -1e300, -1e300, -1e300},
                          {-1e300, -1e300, -1e300, -1e300}};
    long count_[4] = {0, 0, 0, 0};
    long samples_ = 0;
};

} // namespace model
