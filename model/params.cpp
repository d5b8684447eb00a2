// Model parameter file reader

#include "params.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <map>
#include <set>
#include <sstream>

namespace model {

namespace {

// a filter offset beyond the longest pulse span a file holds is garbled
constexpr int MAX_FIR_OFFSET = 100000;

// sum of the magnitudes of the calibration-mode taps
constexpr double MAX_CAL_FIR_MAGNITUDE = 4.0;

struct Line {
    int number;
    std::vector<std::string> fields;
};

class Reader {
public:
    Reader(const std::string &origin) : origin_(origin) {}

    [[noreturn]] void fail(const Line &line, const std::string &message) const
    {
        throw ParamError(origin_ + ":" + std::to_string(line.number) + ": " + message);
    }

    [[noreturn]] void fail(const std::string &message) const { throw ParamError(origin_ + ": " + message); }

    double number(const Line &line, std::size_t index) const
    {
        if (index >= line.fields.size())
            fail(line, line.fields[0] + " has too few values");
        const std::string &text = line.fields[index];
        char *end = nullptr;
        errno = 0;
        double value = std::strtod(text.c_str(), &end);
        if (end == text.c_str() || *end != '\0' || errno != 0 || !std::isfinite(value))
            fail(line, "'" + text + "' is not a number");
        return value;
    }

    int integer(const Line &line, std::size_t index, int low, int high) const
    {
        double value = number(line, index);
        if (value != std::floor(value) || value < low || value > high)
            fail(line, "'" + line.fields[index] + "' is not an integer in " + std::to_string(low) + ".." +
                           std::to_string(high));
        return int(value);
    }

    void count(const Line &line, std::size_t values) const
    {
        if (line.fields.size() != values + 1)
            fail(line, line.fields[0] + " takes " + std::to_string(values) + " value(s), not " +
                           std::to_string(line.fields.size() - 1));
    }

private:
    std::string origin_;
};

} // namespace

Params parse_params(const std::string &text, const std::string &origin)
{
    Reader reader(origin);
    Params params;

    // Split into lines of fields
    std::vector<Line> lines;
    std::istringstream stream(text);
    std::string raw;
    int number = 0;
    while (std::getline(stream, raw)) {
        ++number;
        auto hash = raw.find('#');
        if (hash != std::string::npos)
            raw.erase(hash);
        std::istringstream fields(raw);
        Line line{number, {}};
        std::string field;
        while (fields >> field)
            line.fields.push_back(field);
        if (!line.fields.empty())
            lines.push_back(line);
    }

    // Scalar keys
    std::map<std::string, double *> scalars = {
        {"vdd_v", &params.vdd_v},
        {"temp_c", &params.temp_c},
        {"rscale", &params.rscale},
        {"cscale", &params.cscale},
        {"wire_scale", &params.wire_scale},
        {"ring_base_lsb", &params.ring_base_lsb},
        {"ring_prop_big_ppm", &params.ring_prop_big_ppm},
        {"ring_prop_small_ppm", &params.ring_prop_small_ppm},
        {"ring_carry_phase_step_ps", &params.ring_carry_phase_step_ps},
        {"deser_latency_ps", &params.deser_latency_ps},
        {"delta_mv", &params.delta_mv},
        {"chain_dt_ps", &params.chain_dt_ps},
        {"slicer_aperture_offset_ps", &params.slicer_aperture_offset_ps},
        {"slicer_trim_lsb_mv", &params.slicer_trim_lsb_mv},
        {"slicer_trim_bottom_mv", &params.slicer_trim_bottom_mv},
        {"slicer_trim_top_mv", &params.slicer_trim_top_mv},
        {"slicer_noise_mv_rms", &params.slicer_noise_mv_rms},
        {"ref_sampler_delay_ps", &params.ref_sampler_delay_ps},
    };

    std::set<std::string> seen;
    std::map<int, Line> peaking_lines;
    std::set<int> bands, pulses, compressions, evens, peakings;

    for (const Line &line : lines) {
        const std::string &key = line.fields[0];
        bool indexed = key == "ring_band" || key == "chain_pulse" || key == "chain_compression" ||
                       key == "chain_even_order" || key == "chain_peaking_fir";
        if (!indexed && !seen.insert(key).second)
            reader.fail(line, key + " is given twice");

        if (auto found = scalars.find(key); found != scalars.end()) {
            reader.count(line, 1);
            *found->second = reader.number(line, 1);
        } else if (key == "corner") {
            reader.count(line, 1);
            params.corner = line.fields[1];
        } else if (key == "chain_peak") {
            reader.count(line, 1);
            params.chain_peak = reader.integer(line, 1, 0, 7);
        } else if (key == "ring_fine_codes") {
            if (line.fields.size() < 3)
                reader.fail(line, "ring_fine_codes needs at least two codes");
            for (std::size_t i = 1; i < line.fields.size(); ++i) {
                int code = reader.integer(line, i, 0, FINE_MAX);
                if (!params.ring_fine_codes.empty() && code <= params.ring_fine_codes.back())
                    reader.fail(line, "ring_fine_codes must ascend");
                params.ring_fine_codes.push_back(code);
            }
            if (params.ring_fine_codes.front() != 0)
                reader.fail(line, "ring_fine_codes must start at 0");
        } else if (key == "ring_band") {
            int band = reader.integer(line, 1, 0, BANDS - 1);
            if (!bands.insert(band).second)
                reader.fail(line, "ring_band " + std::to_string(band) + " is given twice");
            if (line.fields.size() < 4)
                reader.fail(line, "ring_band needs a frequency at each fine code");
            for (std::size_t i = 2; i < line.fields.size(); ++i) {
                double hz = reader.number(line, i);
                if (hz <= 0)
                    reader.fail(line, "ring frequencies must be positive");
                params.ring_band_hz[band].push_back(hz);
            }
        } else if (key == "clock_phase_error_ps") {
            reader.count(line, PHASES);
            for (int k = 0; k < PHASES; ++k)
                params.clock_phase_error_ps[k] = reader.number(line, k + 1);
        } else if (key == "slicer_offset_mv") {
            reader.count(line, SLICERS);
            for (int i = 0; i < SLICERS; ++i)
                params.slicer_offset_mv[i] = reader.number(line, i + 1);
        } else if (key == "slicer_sample_gain") {
            reader.count(line, 3);
            for (int i = 0; i < 3; ++i) {
                params.slicer_sample_gain[std::size_t(i)] = reader.number(line, i + 1);
                if (params.slicer_sample_gain[std::size_t(i)] <= 0)
                    reader.fail(line, "slicer_sample_gain must be positive");
            }
        } else if (key == "slicer_pair_post_cursor") {
            reader.count(line, 3);
            for (int i = 0; i < 3; ++i) {
                params.slicer_pair_post_cursor[std::size_t(i)] = reader.number(line, i + 1);
                if (std::fabs(params.slicer_pair_post_cursor[std::size_t(i)]) >= 0.5)
                    reader.fail(line, "slicer_pair_post_cursor must lie within +-0.5");
            }
        } else if (key == "chain_pulse") {
            int gain = reader.integer(line, 1, 0, GAIN_CODES - 1);
            if (!pulses.insert(gain).second)
                reader.fail(line, "chain_pulse " + std::to_string(gain) + " is given twice");
            if (line.fields.size() < 5)
                reader.fail(line, "chain_pulse needs t0_ps and at least two samples");
            Pulse &pulse = params.chain_pulse[gain];
            pulse.t0_ps = reader.number(line, 2);
            for (std::size_t i = 3; i < line.fields.size(); ++i)
                pulse.mv.push_back(reader.number(line, i));
        } else if (key == "chain_compression") {
            reader.count(line, 2);
            int gain = reader.integer(line, 1, 0, GAIN_CODES - 1);
            if (!compressions.insert(gain).second)
                reader.fail(line, "chain_compression " + std::to_string(gain) + " is given twice");
            params.chain_compression[gain] = reader.number(line, 2);
        } else if (key == "chain_even_order") {
            reader.count(line, 2);
            int gain = reader.integer(line, 1, 0, GAIN_CODES - 1);
            if (!evens.insert(gain).second)
                reader.fail(line, "chain_even_order " + std::to_string(gain) + " is given twice");
            params.chain_even_order[gain] = reader.number(line, 2);
        } else if (key == "chain_peaking_fir") {
            int peak = reader.integer(line, 1, 0, PEAK_CODES - 1);
            if (!peakings.insert(peak).second)
                reader.fail(line, "chain_peaking_fir " + std::to_string(peak) + " is given twice");
            if (line.fields.size() < 4)
                reader.fail(line, "chain_peaking_fir needs K0 and at least one tap");
            Fir &fir = params.chain_peaking_fir[peak];
            fir.first = reader.integer(line, 2, -MAX_FIR_OFFSET, MAX_FIR_OFFSET);
            for (std::size_t i = 3; i < line.fields.size(); ++i)
                fir.taps.push_back(reader.number(line, i));
            peaking_lines[peak] = line;
        } else if (key == "chain_cal_fir") {
            if (line.fields.size() < 3)
                reader.fail(line, "chain_cal_fir needs K0 and at least one tap");
            Fir &fir = params.chain_cal_fir;
            fir.first = reader.integer(line, 1, -MAX_FIR_OFFSET, MAX_FIR_OFFSET);
            double magnitude = 0.0;
            for (std::size_t i = 2; i < line.fields.size(); ++i) {
                fir.taps.push_back(reader.number(line, i));
                magnitude += std::fabs(fir.taps.back());
            }
            // The shunted input of the earlier front end came to 2.4 here, and a filter in percent would pass
            // far more.
            if (magnitude > MAX_CAL_FIR_MAGNITUDE)
                reader.fail(line, "chain_cal_fir passes more than the chain itself (sum of |taps| " +
                                      std::to_string(magnitude) + ")");
        } else {
            reader.fail(line, "unknown key " + key);
        }
    }

    // Every key present
    for (const auto &entry : scalars)
        if (!seen.count(entry.first))
            reader.fail("missing key " + entry.first);
    for (const char *key : {"corner", "chain_peak", "chain_cal_fir", "ring_fine_codes", "clock_phase_error_ps",
                            "slicer_offset_mv", "slicer_sample_gain", "slicer_pair_post_cursor"})
        if (!seen.count(key))
            reader.fail(std::string("missing key ") + key);
    for (int band = 0; band < BANDS; ++band) {
        if (!bands.count(band))
            reader.fail("missing ring_band " + std::to_string(band));
        if (params.ring_band_hz[band].size() != params.ring_fine_codes.size())
            reader.fail("ring_band " + std::to_string(band) + " has " +
                        std::to_string(params.ring_band_hz[band].size()) + " frequencies for " +
                        std::to_string(params.ring_fine_codes.size()) + " fine codes");
    }
    for (int peak = 0; peak < PEAK_CODES; ++peak)
        if (!peakings.count(peak))
            reader.fail("missing chain_peaking_fir " + std::to_string(peak));
    for (int gain = 0; gain < GAIN_CODES; ++gain) {
        if (!pulses.count(gain))
            reader.fail("missing chain_pulse " + std::to_string(gain));
        if (!compressions.count(gain))
            reader.fail("missing chain_compression " + std::to_string(gain));
        if (!evens.count(gain))
            reader.fail("missing chain_even_order " + std::to_string(gain));
    }

    // The pulses are those of chain_peak, so its own filter passes them unchanged
    const Fir &own = params.chain_peaking_fir[params.chain_peak];
    if (own.first != 0 || own.taps.size() != 1 || own.taps[0] != 1.0)
        reader.fail(peaking_lines[params.chain_peak], "chain_peaking_fir " + std::to_string(params.chain_peak) +
                                                          " is the chain_peak code and must be '0 1'");

    // Values that would break the model
    if (params.ring_base_lsb <= 0)
        reader.fail("ring_base_lsb must be positive");
    if (params.chain_dt_ps <= 0)
        reader.fail("chain_dt_ps must be positive");
    if (params.delta_mv <= 0)
        reader.fail("delta_mv must be positive");
    // The sign is the circuit's, so a trim that lowers the threshold is modelled as measured.
    if (params.slicer_trim_lsb_mv == 0)
        reader.fail("slicer_trim_lsb_mv must not be zero");
    if (params.slicer_trim_top_mv * params.slicer_trim_lsb_mv <= 0 ||
        params.slicer_trim_bottom_mv * params.slicer_trim_lsb_mv >= 0)
        reader.fail("slicer_trim_top_mv must have the sign of slicer_trim_lsb_mv and slicer_trim_bottom_mv the other");
    if (std::fabs(params.slicer_trim_top_mv) < TRIM_LSB_CODE * std::fabs(params.slicer_trim_lsb_mv) ||
        std::fabs(params.slicer_trim_bottom_mv) < TRIM_LSB_CODE * std::fabs(params.slicer_trim_lsb_mv))
        reader.fail("the trim ends must lie beyond the codes that give slicer_trim_lsb_mv");
    if (params.deser_latency_ps < 0 || params.ref_sampler_delay_ps < 0 || params.slicer_noise_mv_rms < 0)
        reader.fail("latencies and noise must not be negative");
    if (params.ref_sampler_delay_ps >= 4000)
        reader.fail("ref_sampler_delay_ps must be shorter than half a reference period");
    return params;
}

Params load_params(const std::string &path)
{
    std::ifstream file(path);
    if (!file)
        throw ParamError("cannot read " + path);
    std::stringstream text;
    text << file.rdbuf();
    return parse_params(text.str(), path);
}

} // namespace model
