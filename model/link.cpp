// Link model: chain pulse, slicers, ring and reference stamp

#include "link.hpp"

#include "source/prbs.h"

#include <algorithm>
#include <cmath>

namespace model {

unsigned reference_stamp(double phi)
{
    double steps = std::floor(8.0 * phi);
    long count = long(std::fmod(steps, 2048.0));
    if (count < 0)
        count += 2048;
    return gray_encode(unsigned(count));
}

double ring_frequency_hz(const Params &params, int band, int fine)
{
    const auto &codes = params.ring_fine_codes;
    const auto &hz = params.ring_band_hz[std::clamp(band, 0, BANDS - 1)];
    fine = std::clamp(fine, 0, FINE_MAX);
    // Above the last characterised code the last pair's power goes on.
    std::size_t upper = std::upper_bound(codes.begin(), codes.end(), fine) - codes.begin();
    upper = std::min(upper, codes.size() - 1);
    std::size_t lower = upper - 1;

    // f = f_lower (I / I_lower)^alpha in the summing current I = B + fine
    double base = params.ring_base_lsb;
    double current_lower = base + codes[lower];
    double current_upper = base + codes[upper];
    double alpha = std::log(hz[upper] / hz[lower]) / std::log(current_upper / current_lower);
    return hz[lower] * std::pow((base + fine) / current_lower, alpha);
}

double dco_frequency_hz(const Params &params, int band, int fine, int prop_up, int prop_dn, int prop_big,
                        double offset_ppm, double drift_ppm)
{
    double step_ppm = prop_big ? params.ring_prop_big_ppm : params.ring_prop_small_ppm;
    double prop = 1.0 + step_ppm * 1e-6 * double((prop_up ? 1 : 0) - (prop_dn ? 1 : 0));
    return ring_frequency_hz(params, band, fine) * prop * (1.0 + offset_ppm * 1e-6) * (1.0 + drift_ppm * 1e-6);
}

bool DcoDrift::valid() const
{
    if (!std::isfinite(ppm) || !std::isfinite(rate_ppm_per_us))
        return false;
    if (ppm == 0.0 && rate_ppm_per_us == 0.0)
        return true;
    return ppm * rate_ppm_per_us > 0.0;
}

double DcoDrift::ramp_us() const { return ppm == 0.0 ? 0.0 : ppm / rate_ppm_per_us; }

double DcoDrift::at(double us) const
{
    if (ppm == 0.0 || us <= 0.0)
        return 0.0;
    double ramp = rate_ppm_per_us * us;
    return ppm > 0.0 ? std::min(ramp, ppm) : std::max(ramp, ppm);
}

std::vector<double> filtered_pulse(const std::vector<double> &mv, const Fir &fir)
{
    long size = long(mv.size());
    std::vector<double> out(mv.size(), 0.0);
    for (long n = 0; n < size; ++n) {
        double sum = 0.0;
        for (long k = 0; k < long(fir.taps.size()); ++k) {
            long source = n - fir.first - k;
            if (source >= 0 && source < size)
                sum += fir.taps[std::size_t(k)] * mv[std::size_t(source)];
        }
        out[std::size_t(n)] = sum;
    }
    return out;
}

Chain::Chain(const Params &params, int peak_code, int gain, bool cal_mode)
    : pulse_(params.chain_pulse[std::clamp(gain, 0, GAIN_CODES - 1)]), dt_ps_(params.chain_dt_ps),
      compression_(params.chain_compression[std::clamp(gain, 0, GAIN_CODES - 1)]),
      even_order_(params.chain_even_order[std::clamp(gain, 0, GAIN_CODES - 1)])
{
    // Pulse at this peaking code
    peak_code = std::clamp(peak_code, 0, PEAK_CODES - 1);
    if (peak_code != params.chain_peak)
        pulse_.mv = filtered_pulse(pulse_.mv, params.chain_peaking_fir[std::size_t(peak_code)]);
    if (cal_mode)
        pulse_.mv = filtered_pulse(pulse_.mv, params.chain_cal_fir);

    // Cursor at the largest sample
    std::size_t peak = 0;
    for (std::size_t i = 1; i < pulse_.mv.size(); ++i)
        if (std::fabs(pulse_.mv[i]) > std::fabs(pulse_.mv[peak]))
            peak = i;
    peak_time_ps_ = pulse_.t0_ps + dt_ps_ * double(peak);

    // Settled outer level, a long run of +3 sampled at the cursor
    double sum = 0.0;
    for (double t = peak_time_ps_; t >= span_begin_ps(); t -= UI_PS)
        sum += pulse(t);
    for (double t = peak_time_ps_ + UI_PS; t <= span_end_ps(); t += UI_PS)
        sum += pulse(t);
    outer_mv_ = 3.0 * sum;
}

double Chain::pulse(double t_ps) const
{
    double x = (t_ps - pulse_.t0_ps) / dt_ps_;
    if (x < 0.0)
        return 0.0;
    std::size_t i = std::size_t(x);
    if (i + 1 >= pulse_.mv.size())
        return i + 1 == pulse_.mv.size() && x == double(i) ? pulse_.mv[i] : 0.0;
    double share = x - double(i);
    return pulse_.mv[i] + share * (pulse_.mv[i + 1] - pulse_.mv[i]);
}

double Chain::compress(double v_mv) const
{
    if (outer_mv_ <= 0.0)
        return v_mv;
    double ratio = v_mv / outer_mv_;
    return v_mv * (1.0 - compression_ * ratio * ratio) + even_order_ * outer_mv_ * ratio * ratio;
}

double slicer_threshold_mv(int index, double delta_mv, int mon_level, bool cal_mode)
{
    if (cal_mode)
        return 0.0;
    switch (slicer_kind(index)) {
    case LO: return -2.0 * delta_mv;
    case HI: return 2.0 * delta_mv;
    case MON: return 2.0 * delta_mv + double(mon_level) * delta_mv / 16.0;
    default: return 0.0;
    }
}

double trim_shift_mv(const Params &params, int code)
{
    double lsb = params.slicer_trim_lsb_mv;
    if (std::abs(code) <= TRIM_LSB_CODE)
        return code * lsb;
    if (code > 0)
        return TRIM_LSB_CODE * lsb + (code - TRIM_LSB_CODE) * (params.slicer_trim_top_mv - TRIM_LSB_CODE * lsb) /
                                         (TRIM_TOP - TRIM_LSB_CODE);
    return -TRIM_LSB_CODE * lsb + (code + TRIM_LSB_CODE) *
                                      (params.slicer_trim_bottom_mv + TRIM_LSB_CODE * lsb) / (TRIM_BOTTOM + TRIM_LSB_CODE);
}

int slicer_pair(int index)
{
    switch (slicer_kind(index)) {
    case LO: return 0;
    case HI:
    case MON: return 2;
    default: return 1;
    }
}

double slicer_sample_gain(const Params &params, int index)
{
    return params.slicer_sample_gain[std::size_t(slicer_pair(index))];
}

PairValues pair_values(const Chain &chain, const Params &params, double now_mv, double earlier_mv)
{
    PairValues v;
    for (std::size_t k = 0; k < 3; ++k)
        v[k] = chain.compress(now_mv + params.slicer_pair_post_cursor[k] * earlier_mv);
    return v;
}

std::vector<int> prbs7_levels(unsigned seed)
{
    source::Prbs7 prbs(seed);
    std::vector<int> levels;
    for (int k = 0; k < 127; ++k) {
        int msb = prbs.next();
        int lsb = prbs.next();
        levels.push_back(source::gray_level(msb, lsb));
    }
    return levels;
}

double EyeHeights::smallest() const { return std::min({lo, mid, hi}); }

void EyeAccumulator::add(int level, const PairValues &v_mv)
{
    int slot = (level + 3) / 2;
    if (slot < 0 || slot > 3)
        return;
    for (std::size_t pair = 0; pair < 3; ++pair) {
        low_[pair][slot] = std::min(low_[pair][slot], v_mv[pair]);
        high_[pair][slot] = std::max(high_[pair][slot], v_mv[pair]);
    }
    ++count_[slot];
    ++samples_;
}

EyeHeights EyeAccumulator::heights(const PairGains &gains) const
{
    EyeHeights eye;
    double *opening[3] = {&eye.lo, &eye.mid, &eye.hi};
    eye.valid = true;
    for (int boundary = 1; boundary <= 3; ++boundary) {
        double above = 1e300, below = -1e300;
        const std::size_t pair = std::size_t(boundary - 1);
        for (int slot = boundary; slot < 4; ++slot)
            if (count_[slot])
                above = std::min(above, low_[pair][slot]);
        for (int slot = 0; slot < boundary; ++slot)
            if (count_[slot])
                below = std::max(below, high_[pair][slot]);
        if (above > 1e299 || below < -1e299)
            eye.valid = false;
        *opening[boundary - 1] = gains[std::size_t(boundary - 1)] * (above - below);
    }
    return eye;
}

} // namespace model
