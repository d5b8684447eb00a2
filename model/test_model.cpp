// Link model tests

#include "checks.hpp"
#include "link.hpp"
#include "logic_port.hpp"
#include "params.hpp"
#include "pattern_files.hpp"
#include "simulator.hpp"
#include "state_timer.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <functional>
#include <memory>
#include <sstream>
#include <tuple>

using namespace model;

namespace {

const char *SYNTHETIC = "tests/cases/model_params_synthetic.txt";

std::string synthetic_text()
{
    std::ifstream file(SYNTHETIC);
    std::stringstream text;
    text << file.rdbuf();
    return text.str();
}

Params synthetic() { return load_params(SYNTHETIC); }

// Drop the line that starts with a key, or replace it
std::string without_line(const std::string &text, const std::string &start, const std::string &instead = "")
{
    std::istringstream stream(text);
    std::string line, out;
    bool found = false;
    while (std::getline(stream, line)) {
        if (!found && line.rfind(start, 0) == 0) {
            found = true;
            if (!instead.empty())
                out += instead + "\n";
            continue;
        }
        out += line + "\n";
    }
    EXPECT_TRUE(found) << start;
    return out;
}

// Logic that holds scripted outputs and records what it is given
class ScriptedLogic : public Logic {
public:
    LogicOutputs held;
    std::function<void(const LogicInputs &, double)> watch;

    void eval(const LogicInputs &inputs, double time_ps) override
    {
        if (watch)
            watch(inputs, time_ps);
    }
    LogicOutputs outputs() const override { return held; }
};

RunOptions short_run(double time_ps)
{
    RunOptions run;
    run.max_time_ps = time_ps;
    return run;
}

} // namespace

// Parameter file

TEST(Params, SyntheticFileLoads)
{
    Params params = synthetic();
    EXPECT_EQ(params.corner, "synthetic");
    EXPECT_EQ(params.ring_fine_codes.size(), 3u);
    EXPECT_EQ(params.ring_fine_codes.back(), 8191);
    EXPECT_DOUBLE_EQ(params.ring_base_lsb, 5888.0);
    EXPECT_DOUBLE_EQ(params.ring_band_hz[8][0], 4.0e9);
    EXPECT_DOUBLE_EQ(params.slicer_offset_mv[0], 10.0);
    EXPECT_EQ(params.chain_pulse[1].mv.size(), 5u);
}

TEST(Params, MissingKeyFails)
{
    std::string text = synthetic_text();
    EXPECT_THROW(parse_params(without_line(text, "delta_mv")), ParamError);
    EXPECT_THROW(parse_params(without_line(text, "ring_band 7 ")), ParamError);
    EXPECT_THROW(parse_params(without_line(text, "ring_base_lsb")), ParamError);
    EXPECT_THROW(parse_params(without_line(text, "chain_pulse 31 ")), ParamError);
    EXPECT_THROW(parse_params(without_line(text, "chain_compression 0 ")), ParamError);
    EXPECT_THROW(parse_params(without_line(text, "corner")), ParamError);
    EXPECT_THROW(parse_params(without_line(text, "slicer_sample_gain")), ParamError);
    EXPECT_THROW(parse_params(without_line(text, "slicer_pair_post_cursor")), ParamError);
    EXPECT_THROW(parse_params(without_line(text, "chain_even_order 31 ")), ParamError);
    EXPECT_THROW(parse_params(without_line(text, "slicer_trim_top_mv")), ParamError);
    EXPECT_THROW(parse_params(without_line(text, "slicer_trim_bottom_mv")), ParamError);
}

TEST(Params, TrimEndsFollowTheLsb)
{
    std::string text = synthetic_text();
    auto ends = [&](const std::string &lsb, const std::string &bottom, const std::string &top) {
        std::string edited = without_line(text, "slicer_trim_lsb_mv", "slicer_trim_lsb_mv " + lsb);
        edited = without_line(edited, "slicer_trim_bottom_mv", "slicer_trim_bottom_mv " + bottom);
        return without_line(edited, "slicer_trim_top_mv", "slicer_trim_top_mv " + top);
    };
    EXPECT_NO_THROW(parse_params(ends("2.5", "-140", "150")));
    EXPECT_NO_THROW(parse_params(ends("-2.5", "140", "-150")));
    EXPECT_THROW(parse_params(ends("2.5", "140", "-150")), ParamError);
    EXPECT_THROW(parse_params(ends("2.5", "-140", "-150")), ParamError);
    EXPECT_THROW(parse_params(ends("2.5", "-140", "15")), ParamError);
    EXPECT_THROW(parse_params(ends("2.5", "-15", "150")), ParamError);
    EXPECT_THROW(parse_params(ends("2.5", "-140", "x")), ParamError);
}

TEST(Params, GarbledKeyFails)
{
    std::string text = synthetic_text();
    EXPECT_THROW(parse_params(without_line(text, "delta_mv", "delta_mv 5o")), ParamError);
    EXPECT_THROW(parse_params(without_line(text, "delta_mv", "delta_mv")), ParamError);
    EXPECT_THROW(parse_params(without_line(text, "delta_mv", "delta_mv 50 51")), ParamError);
    EXPECT_THROW(parse_params(without_line(text, "delta_mv", "delta_mv nan")), ParamError);
    EXPECT_THROW(parse_params(without_line(text, "clock_phase_error_ps", "clock_phase_error_ps 0 0 0")), ParamError);
    EXPECT_THROW(parse_params(without_line(text, "ring_band 3 ", "ring_band 3 2e9 2.1e9")), ParamError);
    EXPECT_THROW(parse_params(without_line(text, "ring_fine_codes", "ring_fine_codes 0 600 512 8191")), ParamError);
    EXPECT_THROW(parse_params(without_line(text, "ring_fine_codes", "ring_fine_codes 512 1023 8191")), ParamError);
    EXPECT_THROW(parse_params(without_line(text, "ring_fine_codes", "ring_fine_codes 0")), ParamError);
    EXPECT_THROW(parse_params(without_line(text, "ring_fine_codes", "ring_fine_codes 0 5888 8192")), ParamError);
    EXPECT_THROW(parse_params(without_line(text, "ring_base_lsb", "ring_base_lsb 58B8")), ParamError);
    EXPECT_THROW(parse_params(without_line(text, "ring_base_lsb", "ring_base_lsb")), ParamError);
    EXPECT_THROW(parse_params(without_line(text, "ring_base_lsb", "ring_base_lsb 5888 7552")), ParamError);
    EXPECT_THROW(parse_params(without_line(text, "ring_base_lsb", "ring_base_lsb 0")), ParamError);
    EXPECT_THROW(parse_params(without_line(text, "ring_base_lsb", "ring_base_lsb -5888")), ParamError);
    EXPECT_THROW(parse_params(text + "ring_base_lsb 5888\n"), ParamError);
    EXPECT_THROW(parse_params(text + "delta_mv 50\n"), ParamError);
    EXPECT_THROW(parse_params(text + "delta_volts 0.05\n"), ParamError);
    EXPECT_THROW(parse_params(text + "ring_band 2 2e9 2.1e9 2.2e9\n"), ParamError);
    EXPECT_THROW(parse_params(without_line(text, "slicer_sample_gain", "slicer_sample_gain 0.9 0.9")), ParamError);
    EXPECT_THROW(parse_params(without_line(text, "chain_even_order 4 ", "chain_even_order 4 0.01 0.02")), ParamError);
    EXPECT_THROW(parse_params(text + "chain_even_order 4 0.01\n"), ParamError);
    EXPECT_THROW(parse_params(without_line(text, "slicer_sample_gain", "slicer_sample_gain 0.9 0 0.9")), ParamError);
    EXPECT_THROW(parse_params(without_line(text, "slicer_sample_gain", "slicer_sample_gain 0.9 0.9 -0.9")), ParamError);
    EXPECT_THROW(parse_params(without_line(text, "slicer_sample_gain", "slicer_sample_gain 0.9 x 0.9")), ParamError);
    EXPECT_THROW(parse_params(without_line(text, "slicer_pair_post_cursor", "slicer_pair_post_cursor 0 0")),
                 ParamError);
    EXPECT_THROW(parse_params(without_line(text, "slicer_pair_post_cursor", "slicer_pair_post_cursor 0 0 0.6")),
                 ParamError);
    EXPECT_THROW(parse_params(without_line(text, "slicer_pair_post_cursor", "slicer_pair_post_cursor -0.5 0 0")),
                 ParamError);
    EXPECT_NO_THROW(parse_params(text + "# a comment line\n"));
}

TEST(Params, PeakingFilters)
{
    std::string text = synthetic_text();
    Params params = parse_params(text);
    EXPECT_EQ(params.chain_peaking_fir[7].first, -1);
    ASSERT_EQ(params.chain_peaking_fir[7].taps.size(), 2u);
    EXPECT_DOUBLE_EQ(params.chain_peaking_fir[7].taps[1], -0.25);

    // Missing, repeated, garbled and out of range
    EXPECT_THROW(parse_params(without_line(text, "chain_peaking_fir 3 ")), ParamError);
    EXPECT_THROW(parse_params(without_line(text, "chain_peaking_fir 0 ")), ParamError);
    EXPECT_THROW(parse_params(text + "chain_peaking_fir 3 0 1\n"), ParamError);
    EXPECT_THROW(parse_params(without_line(text, "chain_peaking_fir 3 ", "chain_peaking_fir 3 0 l")), ParamError);
    EXPECT_THROW(parse_params(without_line(text, "chain_peaking_fir 3 ", "chain_peaking_fir 3 0.5 1")), ParamError);
    EXPECT_THROW(parse_params(without_line(text, "chain_peaking_fir 3 ", "chain_peaking_fir 3 0")), ParamError);
    EXPECT_THROW(parse_params(without_line(text, "chain_peaking_fir 3 ", "chain_peaking_fir 3 0 inf")), ParamError);
    EXPECT_THROW(parse_params(without_line(text, "chain_peaking_fir 3 ", "chain_peaking_fir 8 0 1")), ParamError);
    EXPECT_THROW(parse_params(without_line(text, "chain_peaking_fir 3 ", "chain_peaking_fir -1 0 1")), ParamError);

    // The line of chain_peak passes the pulses unchanged
    EXPECT_THROW(parse_params(without_line(text, "chain_peaking_fir 5 ", "chain_peaking_fir 5 0 1.1")), ParamError);
    EXPECT_THROW(parse_params(without_line(text, "chain_peaking_fir 5 ", "chain_peaking_fir 5 1 1")), ParamError);
    EXPECT_THROW(parse_params(without_line(text, "chain_peaking_fir 5 ", "chain_peaking_fir 5 0 1 0")), ParamError);

    // The error names the line
    try {
        parse_params(without_line(text, "chain_peaking_fir 3 ", "chain_peaking_fir 3 0 x"), "case");
        FAIL() << "no error";
    } catch (const ParamError &error) {
        EXPECT_NE(std::string(error.what()).find("case:"), std::string::npos) << error.what();
        EXPECT_NE(std::string(error.what()).find("'x'"), std::string::npos) << error.what();
    }
}

TEST(Params, CalibrationFilter)
{
    std::string text = synthetic_text();
    Params params = parse_params(text);
    EXPECT_EQ(params.chain_cal_fir.first, 0);
    ASSERT_EQ(params.chain_cal_fir.taps.size(), 1u);
    EXPECT_DOUBLE_EQ(params.chain_cal_fir.taps[0], 0.0);
    Params lead = parse_params(without_line(text, "chain_cal_fir", "chain_cal_fir -2 0.01 -0.02 0.5"));
    EXPECT_EQ(lead.chain_cal_fir.first, -2);
    ASSERT_EQ(lead.chain_cal_fir.taps.size(), 3u);
    EXPECT_DOUBLE_EQ(lead.chain_cal_fir.taps[1], -0.02);
    EXPECT_NO_THROW(parse_params(without_line(text, "chain_cal_fir", "chain_cal_fir 0 2 -2")));

    // Missing, repeated, garbled and passing more than the chain
    EXPECT_THROW(parse_params(without_line(text, "chain_cal_fir")), ParamError);
    EXPECT_THROW(parse_params(text + "chain_cal_fir 0 0\n"), ParamError);
    EXPECT_THROW(parse_params(without_line(text, "chain_cal_fir", "chain_cal_fir 0")), ParamError);
    EXPECT_THROW(parse_params(without_line(text, "chain_cal_fir", "chain_cal_fir 0 x")), ParamError);
    EXPECT_THROW(parse_params(without_line(text, "chain_cal_fir", "chain_cal_fir 0.5 0.01")), ParamError);
    EXPECT_THROW(parse_params(without_line(text, "chain_cal_fir", "chain_cal_fir 0 nan")), ParamError);
    EXPECT_THROW(parse_params(without_line(text, "chain_cal_fir", "chain_cal_fir 0 2 -2.01")), ParamError);
    EXPECT_THROW(parse_params(without_line(text, "chain_cal_fir", "chain_cal_fir 0 -4.01")), ParamError);
}

TEST(Params, MissingFileFails) { EXPECT_THROW(load_params("tests/cases/no_such_file.txt"), ParamError); }

// Waveform

TEST(Waveform, SingleSymbolIsThePulse)
{
    Params params = synthetic();
    Chain chain(params, 5, 0);
    std::vector<SymbolAt> one = {{1, 100.0}};
    for (double t : {20.0, 30.0, 35.0, 40.0, 47.5, 60.0, 70.0})
        EXPECT_DOUBLE_EQ(pattern_waveform(chain, one, 100.0 + t), chain.pulse(t)) << t;
    EXPECT_DOUBLE_EQ(chain.pulse(40.0), 40.0);
    EXPECT_DOUBLE_EQ(chain.pulse(35.0), 25.0);
    EXPECT_DOUBLE_EQ(chain.pulse(10.0), 0.0);
    EXPECT_DOUBLE_EQ(chain.peak_time_ps(), 40.0);

    // Level and sign scale it
    std::vector<SymbolAt> low = {{-3, 100.0}};
    EXPECT_DOUBLE_EQ(pattern_waveform(chain, low, 140.0), -120.0);

    // Gain code 1 has twice the pulse
    Chain doubled(params, 5, 1);
    EXPECT_DOUBLE_EQ(pattern_waveform(doubled, one, 140.0), 80.0);
}

TEST(Waveform, PulseAtEachPeakingCode)
{
    // Pulse 0 10 40 10 0 from 20 ps, 10 ps a sample
    Params params = synthetic();
    Chain own(params, 5, 0), half(params, 0, 0), later(params, 6, 0), sharper(params, 7, 0);
    for (double t : {30.0, 35.0, 40.0, 50.0})
        EXPECT_DOUBLE_EQ(half.pulse(t), 0.5 * own.pulse(t)) << t;
    EXPECT_DOUBLE_EQ(later.pulse(50.0), 40.0);
    EXPECT_DOUBLE_EQ(later.peak_time_ps(), 50.0);

    // h[n] = p[n + 1] - p[n] / 4 is 10 37.5 0 -2.5 0 on the same grid
    EXPECT_DOUBLE_EQ(sharper.pulse(20.0), 10.0);
    EXPECT_DOUBLE_EQ(sharper.pulse(30.0), 37.5);
    EXPECT_DOUBLE_EQ(sharper.pulse(40.0), 0.0);
    EXPECT_DOUBLE_EQ(sharper.pulse(50.0), -2.5);
    EXPECT_DOUBLE_EQ(sharper.peak_time_ps(), 30.0);

    // A longer filter is cut to the pulse's span
    Fir smooth{-2, {0.25, 0.5, 0.25, 0.0, 1.0}};
    std::vector<double> out = filtered_pulse({0.0, 4.0, 8.0, 4.0, 0.0}, smooth);
    std::vector<double> expected = {4.0, 6.0, 4.0, 5.0, 8.0};
    ASSERT_EQ(out.size(), expected.size());
    for (std::size_t n = 0; n < out.size(); ++n)
        EXPECT_DOUBLE_EQ(out[n], expected[n]) << n;
}

TEST(Waveform, CalibrationModeChain)
{
    // Pulse 0 10 40 10 0 from 20 ps through half a sample later, or a quarter with its sign flipped
    Params params = synthetic();
    params.chain_cal_fir = Fir{1, {0.5}};
    Chain cal(params, 5, 0, true);
    EXPECT_DOUBLE_EQ(cal.pulse(40.0), 5.0);
    EXPECT_DOUBLE_EQ(cal.pulse(50.0), 20.0);
    EXPECT_DOUBLE_EQ(cal.pulse(45.0), 12.5);
    EXPECT_DOUBLE_EQ(Chain(params, 5, 0).pulse(50.0), 10.0);
    params.chain_cal_fir = Fir{0, {-0.25}};
    EXPECT_DOUBLE_EQ(Chain(params, 5, 0, true).pulse(40.0), -10.0);
    EXPECT_DOUBLE_EQ(Chain(params, 5, 1, true).pulse(40.0), -20.0);

    // The peaking code acts first: code 0 halves the pulse
    EXPECT_DOUBLE_EQ(Chain(params, 0, 0, true).pulse(40.0), -5.0);

    // The synthetic file's isolation is perfect
    Params perfect = synthetic();
    for (double t : {30.0, 40.0, 50.0})
        EXPECT_DOUBLE_EQ(Chain(perfect, 5, 0, true).pulse(t), 0.0) << t;
}

TEST(Waveform, SymbolsAddAtTheirOwnTimes)
{
    Params params = synthetic();
    Chain chain(params, 5, 0);
    std::vector<SymbolAt> two = {{1, 0.0}, {3, 15.0}};
    EXPECT_DOUBLE_EQ(pattern_waveform(chain, two, 40.0), 40.0 + 3.0 * 5.0);
    EXPECT_DOUBLE_EQ(pattern_waveform(chain, two, 55.0), 5.0 + 3.0 * 40.0);
}

TEST(Waveform, CompressionAtTheOuterLevel)
{
    Params params = synthetic();
    Chain chain(params, 5, 2);
    EXPECT_DOUBLE_EQ(chain.outer_level_mv(), 120.0);
    EXPECT_NEAR(chain.compress(120.0), 114.0, 1e-9);
    EXPECT_NEAR(chain.compress(-120.0), -114.0, 1e-9);
    EXPECT_NEAR(chain.compress(40.0), 40.0 * (1.0 - 0.05 / 9.0), 1e-9);

    // even order of 2% lifts both outer levels by 2.4 mV and each inner one by a ninth of that
    Chain even(params, 5, 3);
    EXPECT_DOUBLE_EQ(even.outer_level_mv(), 120.0);
    EXPECT_NEAR(even.compress(120.0), 122.4, 1e-9);
    EXPECT_NEAR(even.compress(-120.0), -117.6, 1e-9);
    EXPECT_NEAR(even.compress(-40.0), -40.0 + 2.4 / 9.0, 1e-9);
}

TEST(Waveform, EyeHeightsOfAKnownPattern)
{
    EyeAccumulator eye;
    eye.add(-3, -150.0);
    eye.add(-3, -140.0);
    eye.add(-1, -60.0);
    eye.add(1, 45.0);
    eye.add(1, 55.0);
    eye.add(3, 130.0);
    EyeHeights heights = eye.heights();
    ASSERT_TRUE(heights.valid);
    EXPECT_DOUBLE_EQ(heights.lo, 80.0);
    EXPECT_DOUBLE_EQ(heights.mid, 105.0);
    EXPECT_DOUBLE_EQ(heights.hi, 75.0);
    EXPECT_DOUBLE_EQ(heights.smallest(), 75.0);

    EyeAccumulator partial;
    partial.add(-3, -150.0);
    partial.add(-1, -50.0);
    EXPECT_FALSE(partial.heights().valid);
}

// Eye command files

std::string scratch_file(const std::string &name, const std::string &text)
{
    auto path = std::filesystem::temp_directory_path() / ("baize_model_test_" + name);
    std::ofstream(path) << text;
    return path.string();
}

const char *FOUR_LEVELS = "# symbol level start_s centre_s\n"
                          "0 -3 1e-09 1.04e-09\n"
                          "1 -1 1.0625e-09 1.1e-09\n"
                          "2 1 1.125e-09 1.16e-09\n"
                          "3 3 1.1875e-09 1.23e-09\n";

TEST(EyeFiles, KnownHeightsAtListedInstants)
{
    // Pulse 0 10 40 10 0 from 20 ps, so symbols 62.5 ps apart do not overlap
    Params params = synthetic();
    auto symbols = read_levels(scratch_file("levels.txt", FOUR_LEVELS), 62.5);
    auto samples = read_samples(scratch_file("samples.txt", "0 40\n1 35  # comment\n\n2 40\n3 30\n"));
    ASSERT_EQ(symbols.size(), 4u);
    ASSERT_EQ(samples.size(), 4u);
    EXPECT_DOUBLE_EQ(symbols[2].start_ps, 1125.0);

    EyeHeights heights = pattern_eye(params, 5, 0, symbols, samples);
    ASSERT_TRUE(heights.valid);
    EXPECT_NEAR(heights.lo, -25.0 + 120.0, 1e-9);
    EXPECT_NEAR(heights.mid, 30.0 + 25.0, 1e-9);
    EXPECT_NEAR(heights.hi, 30.0 - 40.0, 1e-9);
    EXPECT_NEAR(heights.smallest(), -10.0, 1e-9);

    // each sub-eye through its own pair's gain
    params.slicer_sample_gain = {0.5, 2.0, 0.8};
    EyeHeights scaled = pattern_eye(params, 5, 0, symbols, samples);
    ASSERT_TRUE(scaled.valid);
    EXPECT_NEAR(scaled.lo, 0.5 * 95.0, 1e-9);
    EXPECT_NEAR(scaled.mid, 2.0 * 55.0, 1e-9);
    EXPECT_NEAR(scaled.hi, 0.8 * -10.0, 1e-9);
}

TEST(EyeFiles, GarbledOrMissingFilesFail)
{
    EXPECT_THROW(read_levels("tests/cases/no_such_levels.txt", 62.5), std::runtime_error);
    EXPECT_THROW(read_samples("tests/cases/no_such_samples.txt"), std::runtime_error);
    EXPECT_THROW(read_levels(scratch_file("bad1.txt", "0 3 abc 1e-9\n"), 62.5), std::runtime_error);
    EXPECT_THROW(read_levels(scratch_file("bad2.txt", "0 2 1e-9 1e-9\n"), 62.5), std::runtime_error);
    EXPECT_THROW(read_levels(scratch_file("bad3.txt", "0 3 1e-9 1e-9\n1 3 1.1e-9 1.1e-9\n"), 62.5),
                 std::runtime_error);
    EXPECT_THROW(read_levels(scratch_file("bad4.txt", "# header only\n"), 62.5), std::runtime_error);
    EXPECT_THROW(read_samples(scratch_file("bad5.txt", "5 x\n")), std::runtime_error);
    EXPECT_THROW(read_samples(scratch_file("bad6.txt", "5 10 11\n")), std::runtime_error);
    EXPECT_THROW(read_samples(scratch_file("bad7.txt", "5\n")), std::runtime_error);

    Params params = synthetic();
    auto symbols = read_levels(scratch_file("levels.txt", FOUR_LEVELS), 62.5);
    EXPECT_THROW(pattern_eye(params, 5, 0, symbols, {{4, 40.0}}), std::runtime_error);
}

// Reference stamp

TEST(Stamp, GrayCode)
{
    EXPECT_EQ(gray_encode(0), 0u);
    EXPECT_EQ(gray_encode(1), 1u);
    EXPECT_EQ(gray_encode(2), 3u);
    EXPECT_EQ(gray_encode(3), 2u);
    EXPECT_EQ(gray_encode(2047), 1024u);
    for (unsigned value = 0; value < 2048; ++value) {
        EXPECT_EQ(gray_decode(gray_encode(value)), value);
        unsigned next = (value + 1) % 2048;
        EXPECT_EQ(__builtin_popcount(gray_encode(value) ^ gray_encode(next)), 1) << value;
    }
}

TEST(Stamp, CountsEighthsOfARingCycle)
{
    EXPECT_EQ(reference_stamp(0.0), gray_encode(0));
    EXPECT_EQ(reference_stamp(0.124), gray_encode(0));
    EXPECT_EQ(reference_stamp(0.126), gray_encode(1));
    EXPECT_EQ(reference_stamp(1.0), gray_encode(8));
    EXPECT_EQ(reference_stamp(32.0), gray_encode(256));
    EXPECT_EQ(reference_stamp(255.99), gray_encode(2047));
    EXPECT_EQ(reference_stamp(256.0), gray_encode(0));
    EXPECT_EQ(reference_stamp(300.5), gray_encode(356));
}

// Ring

TEST(Ring, FrequencyIsAPowerOfTheSummingCurrent)
{
    // Band 8 runs as the square root of 5888 + fine, from 4 GHz at fine 0
    Params params = synthetic();
    EXPECT_DOUBLE_EQ(ring_frequency_hz(params, 8, 0), 4.0e9);
    EXPECT_NEAR(ring_frequency_hz(params, 8, 2944), 4.0e9 * std::sqrt(1.5), 10.0);
    EXPECT_NEAR(ring_frequency_hz(params, 8, 5888), 4.0e9 * std::sqrt(2.0), 10.0);
    EXPECT_NEAR(ring_frequency_hz(params, 8, 7000), 4.0e9 * std::sqrt(12888.0 / 5888.0), 10.0);
    EXPECT_NEAR(ring_frequency_hz(params, 8, 8191), 4.0e9 * std::sqrt(14079.0 / 5888.0), 10.0);
    EXPECT_DOUBLE_EQ(ring_frequency_hz(params, 8, 9000), ring_frequency_hz(params, 8, 8191));
    EXPECT_DOUBLE_EQ(ring_frequency_hz(params, 8, -1), 4.0e9);

    // Codes characterised up to the band search code only, the power of their pair goes on above it
    std::string text = without_line(synthetic_text(), "ring_fine_codes", "ring_fine_codes 0 5888");
    for (int band = 0; band < BANDS; ++band)
        text = without_line(text, "ring_band " + std::to_string(band) + " ",
                            "ring_band " + std::to_string(band) + " 4e9 " + std::to_string(4.0e9 * std::sqrt(2.0)));
    Params short_table = parse_params(text);
    EXPECT_NEAR(ring_frequency_hz(short_table, 8, 2944), 4.0e9 * std::sqrt(1.5), 10.0);
    EXPECT_NEAR(ring_frequency_hz(short_table, 8, 8191), 4.0e9 * std::sqrt(14079.0 / 5888.0), 10.0);
    EXPECT_GT(ring_frequency_hz(short_table, 8, 8191), ring_frequency_hz(short_table, 8, 5888) * 1.01);

    // A straight line between the codes either side would be 1.4% low at 2944
    double line = 0.5 * (4.0e9 + params.ring_band_hz[8][1]);
    EXPECT_GT(ring_frequency_hz(params, 8, 2944) - line, 0.01 * line);
}

TEST(Ring, EachPairOfCodesHasItsOwnPower)
{
    // Square of the current up to fine 5888 and flat above it
    Params kinked = parse_params(without_line(synthetic_text(), "ring_band 8 ", "ring_band 8 4e9 16e9 16e9"));
    EXPECT_NEAR(ring_frequency_hz(kinked, 8, 2944), 9.0e9, 1e-3);
    EXPECT_NEAR(ring_frequency_hz(kinked, 8, 5888), 16.0e9, 1e-3);
    EXPECT_NEAR(ring_frequency_hz(kinked, 8, 7000), 16.0e9, 1e-3);

    // Two codes, the square of the current over the whole band
    std::string text = without_line(synthetic_text(), "ring_fine_codes", "ring_fine_codes 0 8191");
    for (int band = 0; band < BANDS; ++band) {
        double top = 1e9 * std::pow(14079.0 / 5888.0, 2.0);
        text = without_line(text, "ring_band " + std::to_string(band) + " ",
                            "ring_band " + std::to_string(band) + " 1e9 " + std::to_string(top));
    }
    Params two = parse_params(text);
    EXPECT_NEAR(ring_frequency_hz(two, 8, 2944), 2.25e9, 10.0);
    EXPECT_NEAR(ring_frequency_hz(two, 8, 5888), 4.0e9, 10.0);
}

TEST(Ring, ProportionalStepOffsetAndDrift)
{
    Params params = synthetic();
    EXPECT_NEAR(dco_frequency_hz(params, 8, 0, 1, 0, 1, 0.0), 4.004e9, 1.0);
    EXPECT_NEAR(dco_frequency_hz(params, 8, 0, 0, 1, 0, 0.0), 3.999e9, 1.0);
    EXPECT_NEAR(dco_frequency_hz(params, 8, 0, 0, 0, 0, 1000.0), 4.004e9, 1.0);
    EXPECT_NEAR(dco_frequency_hz(params, 8, 0, 0, 0, 0, 1000.0, -500.0), 4.0e9 * 1.001 * 0.9995, 1.0);
    EXPECT_NEAR(dco_frequency_hz(params, 8, 0, 0, 0, 0, 0.0, 200000.0), 4.8e9, 1.0);
}

TEST(Ring, DriftRampsAndHolds)
{
    DcoDrift up{200000.0, 250.0};
    EXPECT_DOUBLE_EQ(up.ramp_us(), 800.0);
    EXPECT_DOUBLE_EQ(up.at(-1.0), 0.0);
    EXPECT_DOUBLE_EQ(up.at(0.0), 0.0);
    EXPECT_DOUBLE_EQ(up.at(40.0), 10000.0);
    EXPECT_DOUBLE_EQ(up.at(800.0), 200000.0);
    EXPECT_DOUBLE_EQ(up.at(1000.0), 200000.0);

    DcoDrift down{-200000.0, -250.0};
    EXPECT_DOUBLE_EQ(down.ramp_us(), 800.0);
    EXPECT_DOUBLE_EQ(down.at(40.0), -10000.0);
    EXPECT_DOUBLE_EQ(down.at(1000.0), -200000.0);

    EXPECT_DOUBLE_EQ(DcoDrift{}.at(100.0), 0.0);
    EXPECT_DOUBLE_EQ(DcoDrift{}.ramp_us(), 0.0);
}

TEST(Ring, DriftOfMixedSignsIsRefused)
{
    EXPECT_TRUE((DcoDrift{}).valid());
    EXPECT_TRUE((DcoDrift{20.0, 250.0}).valid());
    EXPECT_TRUE((DcoDrift{-20.0, -250.0}).valid());
    EXPECT_FALSE((DcoDrift{20.0, -250.0}).valid());
    EXPECT_FALSE((DcoDrift{-20.0, 250.0}).valid());
    EXPECT_FALSE((DcoDrift{20.0, 0.0}).valid());
    EXPECT_FALSE((DcoDrift{0.0, 250.0}).valid());
    EXPECT_FALSE((DcoDrift{std::nan(""), 250.0}).valid());
}

TEST(Ring, DriftWordsCoverTheRampAndHold)
{
    RunOptions run;
    EXPECT_EQ(drift_words(run), 0);
    run.dco_drift = {200000.0, 250.0};
    EXPECT_EQ(drift_words(run), 410000);
    run.dco_drift = {-200000.0, -250.0};
    EXPECT_EQ(drift_words(run), 410000);

    // fast data takes the word clock with it, so more words pass in the same time
    run.ppm = -300.0;
    EXPECT_NEAR(double(drift_words(run)), 409877.0, 1.0);
    run.ppm = 300.0;
    EXPECT_NEAR(double(drift_words(run)), 410123.0, 1.0);
}

// The word clock follows the drift from the first entry to LOCKED, and never without it
TEST(Ring, WordClockFollowsTheDrift)
{
    Params params = synthetic();
    const int locked_state = 9;
    for (auto [drift, state, reached] : {std::tuple<double, int, double>{1000.0, locked_state, 1000.0},
                                         {-1000.0, locked_state, -1000.0},
                                         {1000.0, locked_state - 1, 0.0}}) {
        ScriptedLogic logic;
        logic.held.dco_en = true;
        logic.held.div_rst = false;
        logic.held.band = 8;
        logic.held.state = state;
        std::vector<double> rises;
        bool last = false;
        logic.watch = [&](const LogicInputs &inputs, double time_ps) {
            if (inputs.clk_word && !last)
                rises.push_back(time_ps);
            last = inputs.clk_word;
        };
        RunOptions run = short_run(100000.0);
        // reached within 10 ns
        run.dco_drift = {drift, 100.0 * drift};
        RunResult result = run_link(params, run, logic, StateCodes{-1, locked_state, -1});
        ASSERT_GT(rises.size(), 40u);
        EXPECT_NEAR(rises[40] - rises[39], 2000.0 / (1.0 + reached * 1e-6), 1e-6) << drift << " in state " << state;
        EXPECT_DOUBLE_EQ(result.dco_drift_ppm, reached);
    }
}

TEST(Ring, PhaseAfterAKnownTime)
{
    // Ring at 4.9 GHz (band 8 at fine 2944), enabled at time 0 and started 100 ps later
    Params params = synthetic();
    ScriptedLogic logic;
    logic.held.dco_en = true;
    logic.held.div_rst = true;
    logic.held.band = 8;
    logic.held.fine = 2944;

    // Read each stamp on the falling reference edge, 4 ns after the rising edge that took it
    std::vector<std::pair<double, unsigned>> stamps;
    bool reference_high = false;
    logic.watch = [&](const LogicInputs &inputs, double time_ps) {
        if (reference_high && !inputs.ref_clk)
            stamps.push_back({time_ps - 4000.0, inputs.ref_phase});
        reference_high = inputs.ref_clk;
    };
    RunOptions run = short_run(200000.0);
    run.ring_start_ps = 100.0;
    run_link(params, run, logic, StateCodes{});

    ASSERT_GT(stamps.size(), 20u);
    for (const auto &[edge_ps, stamp] : stamps) {
        double phi = 4.0e9 * std::sqrt(1.5) * 1e-12 * (edge_ps - 100.0);
        long expected = long(std::floor(8.0 * phi)) % 2048;
        EXPECT_EQ(gray_decode(stamp), unsigned(expected)) << edge_ps;
    }
}

// A restart out of FLL is no exit of the frequency loop, so the residual comes from the later exit
TEST(Ring, RestartOutOfFllIsNoExit)
{
    Params params = synthetic();
    const int fll = 2, after_fll = 3, reset = 0, next_state = 4;
    for (bool restart : {false, true}) {
        ScriptedLogic logic;
        logic.held.dco_en = true;
        logic.held.div_rst = false;
        logic.held.band = 8;
        logic.held.fine = 256;
        logic.held.state = fll;
        logic.watch = [&](const LogicInputs &, double time_ps) {
            if (time_ps >= 100000.0) {
                logic.held.state = next_state;
            } else if (time_ps >= 60000.0) {
                logic.held.state = after_fll;
                logic.held.band = 8;
            } else if (restart && time_ps >= 20000.0 && time_ps < 40000.0) {
                logic.held.state = reset;
                logic.held.band = 0;
            } else if (time_ps >= 40000.0) {
                logic.held.state = fll;
                logic.held.band = 8;
            }
        };
        RunResult result = run_link(params, short_run(150000.0), logic, StateCodes{fll, 9, after_fll});
        ASSERT_TRUE(result.fll_residual_ppm.has_value()) << restart;
        double expected = (dco_frequency_hz(params, 8, 256, 0, 0, 0, 0.0) / (32.0 * 125e6) - 1.0) * 1e6;
        EXPECT_NEAR(*result.fll_residual_ppm, expected, 1.0) << restart;
    }
}

TEST(Ring, WordClockIsAnEighthOfTheRing)
{
    Params params = synthetic();
    ScriptedLogic logic;
    logic.held.dco_en = true;
    logic.held.div_rst = false;
    logic.held.band = 8;
    logic.held.fine = 0;
    std::vector<double> rises;
    bool last = false;
    logic.watch = [&](const LogicInputs &inputs, double time_ps) {
        if (inputs.clk_word && !last)
            rises.push_back(time_ps);
        last = inputs.clk_word;
    };
    RunResult result = run_link(params, short_run(100000.0), logic, StateCodes{});
    ASSERT_GT(rises.size(), 10u);
    EXPECT_NEAR(rises[5] - rises[4], 2000.0, 1e-6);
    EXPECT_NEAR(result.word_clock_min_mhz, 500.0, 1e-6);
    EXPECT_NEAR(result.word_clock_max_mhz, 500.0, 1e-6);
}

// Slicers

TEST(Slicer, Thresholds)
{
    const double delta = 50.0;
    EXPECT_DOUBLE_EQ(slicer_threshold_mv(slicer_index(0, LO), delta, 16, false), -100.0);
    EXPECT_DOUBLE_EQ(slicer_threshold_mv(slicer_index(1, MID), delta, 16, false), 0.0);
    EXPECT_DOUBLE_EQ(slicer_threshold_mv(slicer_index(2, HI), delta, 16, false), 100.0);
    EXPECT_DOUBLE_EQ(slicer_threshold_mv(slicer_index(3, MON), delta, 16, false), 150.0);
    EXPECT_DOUBLE_EQ(slicer_threshold_mv(slicer_index(3, MON), delta, 0, false), 100.0);
    EXPECT_DOUBLE_EQ(slicer_threshold_mv(slicer_index(3, MON), delta, 31, false), 100.0 + 31 * 50.0 / 16);
    EXPECT_DOUBLE_EQ(slicer_threshold_mv(slicer_index(2, EDGE), delta, 16, false), 0.0);
    EXPECT_DOUBLE_EQ(slicer_threshold_mv(slicer_index(2, HI), delta, 16, true), 0.0);
    EXPECT_EQ(slicer_index(3, EDGE), 19);
    EXPECT_EQ(slicer_index(2, MON), 11);
    EXPECT_EQ(trim_code(0x7f), -1);
    EXPECT_EQ(trim_code(0x40), -64);
    EXPECT_EQ(trim_code(0x3f), 63);
    EXPECT_EQ(trim_code(0x20), 32);
    EXPECT_EQ(trim_code(0xc1), -63);
}

TEST(Slicer, TrimShiftFollowsTheLsbThenRunsToTheEnds)
{
    Params params = synthetic();
    EXPECT_DOUBLE_EQ(trim_shift_mv(params, 63), 157.5);
    EXPECT_DOUBLE_EQ(trim_shift_mv(params, -64), -160.0);
    EXPECT_DOUBLE_EQ(trim_shift_mv(params, -8), -20.0);

    // compressed ends, unequal so that swapped ends show
    params.slicer_trim_top_mv = 130.0;
    params.slicer_trim_bottom_mv = -100.0;
    EXPECT_DOUBLE_EQ(trim_shift_mv(params, 8), 20.0);
    EXPECT_DOUBLE_EQ(trim_shift_mv(params, 35), 74.0);
    EXPECT_DOUBLE_EQ(trim_shift_mv(params, 63), 130.0);
    EXPECT_DOUBLE_EQ(trim_shift_mv(params, -36), -60.0);
    EXPECT_DOUBLE_EQ(trim_shift_mv(params, -64), -100.0);

    // a trim that lowers the threshold, as measured
    params.slicer_trim_lsb_mv = -2.5;
    params.slicer_trim_top_mv = -100.0;
    params.slicer_trim_bottom_mv = 130.0;
    EXPECT_DOUBLE_EQ(trim_shift_mv(params, 1), -2.5);
    EXPECT_DOUBLE_EQ(trim_shift_mv(params, 63), -100.0);
    EXPECT_DOUBLE_EQ(trim_shift_mv(params, -64), 130.0);
}

TEST(Slicer, EachBoundaryTakesItsOwnPair)
{
    EyeAccumulator eye;
    eye.add(-3, PairValues{-140.0, -150.0, -170.0});
    eye.add(-1, PairValues{-45.0, -50.0, -60.0});
    eye.add(1, PairValues{60.0, 52.0, 40.0});
    eye.add(3, PairValues{160.0, 150.0, 130.0});
    EyeHeights heights = eye.heights({1.0, 1.0, 0.5});
    ASSERT_TRUE(heights.valid);
    EXPECT_DOUBLE_EQ(heights.lo, 95.0);
    EXPECT_DOUBLE_EQ(heights.mid, 102.0);
    EXPECT_DOUBLE_EQ(heights.hi, 45.0);
}

TEST(Slicer, PairPostCursorAddsTheEarlierWaveform)
{
    Params params = synthetic();
    params.slicer_pair_post_cursor = {-0.1, 0.0, 0.2};
    Chain chain(params, 5, 0);
    PairValues v = pair_values(chain, params, 40.0, 10.0);
    EXPECT_DOUBLE_EQ(v[0], 39.0);
    EXPECT_DOUBLE_EQ(v[1], 40.0);
    EXPECT_DOUBLE_EQ(v[2], 42.0);
    EXPECT_EQ(slicer_pair(slicer_index(1, LO)), 0);
    EXPECT_EQ(slicer_pair(slicer_index(1, MON)), 2);
    EXPECT_EQ(slicer_pair(slicer_index(1, EDGE)), 1);
}

TEST(Slicer, EachKindTakesItsOwnPairsGain)
{
    Params params = synthetic();
    EXPECT_DOUBLE_EQ(params.slicer_sample_gain[0], 1.0);
    params.slicer_sample_gain = {0.9, 0.8, 0.7};
    for (int phase = 0; phase < 4; ++phase) {
        EXPECT_DOUBLE_EQ(slicer_sample_gain(params, slicer_index(phase, LO)), 0.9);
        EXPECT_DOUBLE_EQ(slicer_sample_gain(params, slicer_index(phase, MID)), 0.8);
        EXPECT_DOUBLE_EQ(slicer_sample_gain(params, slicer_index(phase, HI)), 0.7);
        EXPECT_DOUBLE_EQ(slicer_sample_gain(params, slicer_index(phase, MON)), 0.7);
        EXPECT_DOUBLE_EQ(slicer_sample_gain(params, slicer_index(phase, EDGE)), 0.8);
    }
}

int dout_bit(const LogicInputs &inputs, int bit) { return (inputs.dout[std::size_t(bit / 32)] >> (bit % 32)) & 1u; }

// In calibration mode slicer 0 (10 mV offset, 2.5 mV a trim step) decides v > 10 + 2.5 trim, where v is
// the data through chain_cal_fir or 0 with cal_input_zero
int calibration_decision(int trim, const Fir &cal_fir = Fir{0, {0.0}}, bool zero = false, double residual_mv = 0.0)
{
    Params params = synthetic();
    params.chain_cal_fir = cal_fir;
    ScriptedLogic logic;
    logic.held.dco_en = true;
    logic.held.div_rst = false;
    logic.held.band = 8;
    logic.held.cal_mode = true;
    logic.held.trim[0] = trim;
    int ones = 0, words = 0;
    logic.watch = [&](const LogicInputs &inputs, double time_ps) {
        if (time_ps < 60000.0)
            return;
        ++words;
        for (int symbol = 0; symbol < 16; symbol += 4)
            ones += dout_bit(inputs, 5 * symbol);
    };
    RunOptions run = short_run(100000.0);
    run.cal_input_zero = zero;
    run.residual_offset_mv[0] = residual_mv;
    // samples 40 ps into each symbol, on the pulse's largest sample
    run.ring_start_ps = 35.0;
    run_link(params, run, logic, StateCodes{});
    EXPECT_GT(words, 10);
    return ones == 4 * words ? 1 : ones == 0 ? 0 : -1;
}

TEST(Slicer, TrimMovesTheDecisionAtTheRightCode)
{
    EXPECT_EQ(calibration_decision(-5), 1);
    EXPECT_EQ(calibration_decision(-4), 0);
    EXPECT_EQ(calibration_decision(-3), 0);
    EXPECT_EQ(calibration_decision(0), 0);
    EXPECT_EQ(calibration_decision(-31), 1);
    EXPECT_EQ(calibration_decision(-64), 1);
    EXPECT_EQ(calibration_decision(63), 0);
}

TEST(Slicer, ResidualOffsetIsHiddenFromCalibration)
{
    // 20 mV of either sign left after trim moves no calibration decision
    EXPECT_EQ(calibration_decision(-4, Fir{0, {0.0}}, false, 20.0), 0);
    EXPECT_EQ(calibration_decision(-5, Fir{0, {0.0}}, false, 20.0), 1);
    EXPECT_EQ(calibration_decision(-4, Fir{0, {0.0}}, false, -20.0), 0);
    EXPECT_EQ(calibration_decision(-5, Fir{0, {0.0}}, false, -20.0), 1);
}

TEST(Slicer, CalibrationModeSeesTheResidualData)
{
    // Half the data (up to 45 mV at peaking code 0) against a 0 mV threshold decides both ways, and a 10 mV
    // offset trimmed to 0 with no input decides 0 throughout
    EXPECT_EQ(calibration_decision(-4, Fir{0, {0.5}}), -1);
    EXPECT_EQ(calibration_decision(-4, Fir{0, {-0.5}}), -1);
    EXPECT_EQ(calibration_decision(-4, Fir{0, {0.5}}, true), 0);
    EXPECT_EQ(calibration_decision(-4, Fir{0, {0.0}}), 0);

    // A residual of 1% (at most 0.9 mV) moves no decision 5 mV from its threshold
    EXPECT_EQ(calibration_decision(-2, Fir{0, {0.01}}), 0);
    EXPECT_EQ(calibration_decision(-6, Fir{0, {0.01}}), 1);
    EXPECT_EQ(calibration_decision(-2, Fir{0, {0.5}}), -1);
}

TEST(Deserialiser, EachSlicerLandsOnItsOwnBits)
{
    Params params = synthetic();
    for (int slicer = 0; slicer < SLICERS; ++slicer) {
        ScriptedLogic logic;
        logic.held.dco_en = true;
        logic.held.div_rst = false;
        logic.held.band = 8;
        logic.held.cal_mode = true;
        logic.held.trim.fill(31);
        logic.held.trim[std::size_t(slicer)] = -31;
        std::array<std::uint32_t, 3> seen{};
        logic.watch = [&](const LogicInputs &inputs, double time_ps) {
            if (time_ps > 60000.0)
                for (int i = 0; i < 3; ++i)
                    seen[std::size_t(i)] |= inputs.dout[std::size_t(i)];
        };
        run_link(params, short_run(80000.0), logic, StateCodes{});

        int phase = slicer < 16 ? slicer / 4 : slicer - 16;
        int kind = slicer < 16 ? slicer % 4 : 4;
        for (int bit = 0; bit < 80; ++bit) {
            bool set = (seen[std::size_t(bit / 32)] >> (bit % 32)) & 1u;
            int symbol = bit / 5;
            bool expected = (bit % 5) == kind && symbol % 4 == phase;
            EXPECT_EQ(set, expected) << "slicer " << slicer << " bit " << bit;
        }
    }
}

// Figures after lock

// Locked from the start, with the ring at 4 GHz so that every data phase samples 20 ps after its symbol's
// start, on a pulse of cursor 40 mV at 20 ps and -4 mV one UI later
RunResult locked_run(int peak, std::vector<double> pulse_mv = {0, 20, 40, 20, 0, 0, -4, -4, -4, -4, 0},
                     std::array<double, SLICERS> residual_mv = {})
{
    Params params = synthetic();
    params.chain_pulse[0] = {0.0, pulse_mv};
    ScriptedLogic logic;
    logic.held.dco_en = true;
    logic.held.div_rst = false;
    logic.held.band = 8;
    logic.held.locked = true;
    logic.held.peak = peak;
    RunOptions run = short_run(200000.0);
    run.ring_start_ps = 15.0;
    run.residual_offset_mv = residual_mv;
    return run_link(params, run, logic, StateCodes{});
}

TEST(AfterLock, ResidualOffsetTakesThresholdMargin)
{
    RunResult clean = locked_run(5);
    std::array<double, SLICERS> residual{};
    for (int phase = 0; phase < 4; ++phase)
        residual[std::size_t(slicer_index(phase, LO))] = 7.0;
    RunResult raised = locked_run(5, {0, 20, 40, 20, 0, 0, -4, -4, -4, -4, 0}, residual);
    for (int phase = 0; phase < 4; ++phase)
        residual[std::size_t(slicer_index(phase, LO))] = -3.0;
    RunResult lowered = locked_run(5, {0, 20, 40, 20, 0, 0, -4, -4, -4, -4, 0}, residual);

    // The lo threshold's smallest margin lies on the -3 side (8 mV), at least 22 mV from the other side, so
    // lowering the threshold takes margin and raising it gives margin; the other slicers keep theirs
    EXPECT_NEAR(clean.threshold_margin_mv[LO], 8.0, 1e-3);
    EXPECT_NEAR(lowered.threshold_margin_mv[LO], 5.0, 1e-3);
    EXPECT_NEAR(raised.threshold_margin_mv[LO], 15.0, 1e-3);
    EXPECT_DOUBLE_EQ(raised.threshold_margin_mv[MID], clean.threshold_margin_mv[MID]);
    EXPECT_DOUBLE_EQ(raised.threshold_margin_mv[HI], clean.threshold_margin_mv[HI]);
}

TEST(AfterLock, PulseAtTheLoopsInstants)
{
    RunResult own = locked_run(5);
    ASSERT_TRUE(own.data_phase0_ps && own.h1_pct && own.monitor_fraction && own.best_delay_height_mv);
    EXPECT_NEAR(*own.data_phase0_ps, 20.0, 1e-6);
    EXPECT_NEAR(*own.h1_pct, -10.0, 1e-6);

    // At the best fixed delay v = 40 a[k] - 4 a[k-1], so every sub-eye is 2 (40 - 12)
    EXPECT_NEAR(*own.best_delay_height_mv, 56.0, 1e-6);
    EXPECT_NEAR(*own.best_delay_ps, 20.0, 1e-6);
    EXPECT_NEAR(own.eye.smallest(), 56.0, 1e-6);

    // A positive post-cursor gives a positive h1
    RunResult positive = locked_run(5, {0, 20, 40, 20, 0, 0, 6, 6, 6, 6, 0});
    ASSERT_TRUE(positive.h1_pct);
    EXPECT_NEAR(*positive.h1_pct, 15.0, 1e-6);

    // Every +3 symbol clears the 100 mV monitor threshold (mon 0)
    std::vector<int> levels = prbs7_levels(0x55);
    double threes = double(std::count(levels.begin(), levels.end(), 3)) / double(levels.size());
    EXPECT_NEAR(*own.monitor_fraction, threes, 0.01);
    EXPECT_GT(*own.monitor_fraction, 0.2);

    // Peaking code 0 halves the pulse, so no symbol reaches the monitor threshold
    RunResult half = locked_run(0);
    ASSERT_TRUE(half.monitor_fraction && half.h1_pct && half.best_delay_height_mv);
    EXPECT_DOUBLE_EQ(*half.monitor_fraction, 0.0);
    EXPECT_NEAR(*half.h1_pct, -10.0, 1e-6);
    EXPECT_NEAR(*half.best_delay_height_mv, 28.0, 1e-6);
    EXPECT_NEAR(half.eye.smallest(), 28.0, 1e-6);
}

TEST(AfterLock, BestDelayOfAKnownPulse)
{
    std::vector<int> levels = prbs7_levels(0x55);
    Params params = synthetic();

    // A post-cursor of -20 mV at 90 ps moves the best delay 2.5 ps before the pulse's largest sample
    params.chain_pulse[0] = {0.0, {0, 30, 40, 30, 0, 0, 0, 0, 0, -20, 0}};
    FixedDelayEye early = best_delay_eye(Chain(params, 5, 0), levels, UI_PS, 1.25);
    ASSERT_TRUE(early.valid);
    EXPECT_NEAR(early.delay_ps, 17.5, 1e-9);
    EXPECT_NEAR(early.height_mv, 75.0, 1e-9);

    // A pre-cursor of -20 mV at 10 ps moves it 2.5 ps after
    params.chain_pulse[0] = {0.0, {0, -20, 0, 0, 0, 0, 0, 30, 40, 30, 0}};
    FixedDelayEye late = best_delay_eye(Chain(params, 5, 0), levels, UI_PS, 1.25);
    ASSERT_TRUE(late.valid);
    EXPECT_NEAR(late.delay_ps, 82.5, 1e-9);
    EXPECT_NEAR(late.height_mv, 75.0, 1e-9);

    EXPECT_FALSE(best_delay_eye(Chain(params, 5, 0), {}, UI_PS, 1.25).valid);
}

// Word checks and lock time

std::vector<std::uint64_t> prbs_words(int count)
{
    unsigned state = 0x55;
    std::vector<std::uint64_t> words;
    for (int w = 0; w < count; ++w) {
        std::uint64_t word = 0;
        for (int i = 0; i < 64; ++i) {
            unsigned out = (state >> 6) & 1u;
            unsigned feedback = ((state >> 6) ^ (state >> 5)) & 1u;
            state = ((state << 1) | feedback) & 0x7f;
            word = (word << 1) | out;
        }
        words.push_back(word);
    }
    return words;
}

TEST(Checks, RecurrenceFindsAFlippedBit)
{
    auto words = prbs_words(6);
    RecurrenceCheck check;
    EXPECT_FALSE(check.word(words[0]));
    EXPECT_TRUE(check.word(words[1]));
    EXPECT_FALSE(check.word(words[2] ^ (1ull << 2)));
    EXPECT_FALSE(check.word(words[3]));
    EXPECT_TRUE(check.word(words[4]));
}

TEST(Checks, SequenceCountsEachError)
{
    auto words = prbs_words(5);
    SequenceCheck check;
    check.word(words[0]);
    check.word(words[1] ^ 0x5ull);
    check.word(words[2]);
    EXPECT_EQ(check.errors(), 2);
    EXPECT_EQ(check.bits(), 3 * 64 - 7);
}

LockEvidence evidence(double locked_ps, std::vector<WordRecord> words)
{
    LockEvidence result;
    result.locked_rise_ps = locked_ps;
    result.locked_to_end = true;
    result.fail_low_to_end = true;
    result.words = std::move(words);
    return result;
}

TEST(Checks, TrimsApartByMoreThanOneCode)
{
    std::array<int, 20> reference{}, found{};
    reference[3] = -7;
    found[3] = -7;
    EXPECT_EQ(trims_apart(found, reference, 1), "");
    found[3] = -6;
    found[12] = 1;
    EXPECT_EQ(trims_apart(found, reference, 1), "");
    EXPECT_EQ(trims_apart(reference, found, 1), "");
    found[12] = 2;
    EXPECT_EQ(trims_apart(found, reference, 1), "slicer 12 trimmed to 2 against 0");
    EXPECT_EQ(trims_apart(reference, found, 1), "slicer 12 trimmed to 0 against 2");
    found[12] = -2;
    EXPECT_EQ(trims_apart(found, reference, 1), "slicer 12 trimmed to -2 against 0");
    EXPECT_EQ(trims_apart(found, reference, 2), "");
}

TEST(LockTime, LaterOfLockedAndTheLastCleanRun)
{
    std::vector<WordRecord> words = {{1000, false}, {3000, true}, {5000, false}, {7000, true}, {9000, true}};
    EXPECT_DOUBLE_EQ(*lock_time_ps(evidence(4000, words)), 7000.0);
    EXPECT_DOUBLE_EQ(*lock_time_ps(evidence(8000, words)), 8000.0);

    std::vector<WordRecord> clean = {{1000, true}, {3000, true}};
    EXPECT_DOUBLE_EQ(*lock_time_ps(evidence(2000, clean)), 2000.0);
    EXPECT_DOUBLE_EQ(*lock_time_ps(evidence(500, clean)), 1000.0);
}

TEST(LockTime, NoLockWithoutALastingRun)
{
    std::vector<WordRecord> truncated = {{1000, true}, {3000, true}, {5000, false}};
    EXPECT_FALSE(lock_time_ps(evidence(2000, truncated)));
    EXPECT_FALSE(lock_time_ps(evidence(2000, {})));

    LockEvidence never = evidence(2000, {{1000, true}});
    never.locked_rise_ps.reset();
    EXPECT_FALSE(lock_time_ps(never));

    LockEvidence dropped = evidence(2000, {{1000, true}});
    dropped.locked_to_end = false;
    EXPECT_FALSE(lock_time_ps(dropped));

    LockEvidence failed = evidence(2000, {{1000, true}});
    failed.fail_low_to_end = false;
    EXPECT_FALSE(lock_time_ps(failed));
}

// Time in a state

namespace {

// Word clock of 2 ns evaluated every 1 ns, with the state scripted by time
double visit(const std::function<int(double)> &state_at, double end_ps, long &cycles)
{
    auto scripted = std::make_unique<ScriptedLogic>();
    ScriptedLogic *logic = scripted.get();
    StateTimer timer(std::move(scripted), 5);
    LogicInputs inputs;
    for (long k = 0; k * 1000.0 <= end_ps; ++k) {
        double time_ps = double(k) * 1000.0;
        inputs.clk_word = k % 2 == 0;
        logic->held.state = state_at(time_ps);
        timer.eval(inputs, time_ps);
        EXPECT_EQ(timer.outputs().state, logic->held.state);
    }
    cycles = timer.cycles();
    return timer.span_ps().value_or(-1.0);
}

} // namespace

TEST(StateTimer, LastVisitOnly)
{
    long cycles = 0;
    double span = visit(
        [](double t) { return t >= 10000.0 && t < 30000.0 ? 5 : t >= 50000.0 && t < 60000.0 ? 5 : 6; }, 80000.0,
        cycles);
    EXPECT_DOUBLE_EQ(span, 10000.0);
    EXPECT_EQ(cycles, 5);
}

TEST(StateTimer, VisitThatLastsToTheEnd)
{
    long cycles = 0;
    double span = visit([](double t) { return t >= 21000.0 ? 5 : 4; }, 40000.0, cycles);
    EXPECT_DOUBLE_EQ(span, 19000.0);
    EXPECT_EQ(cycles, 10);
}

TEST(StateTimer, NoVisit)
{
    long cycles = 0;
    EXPECT_DOUBLE_EQ(visit([](double) { return 4; }, 40000.0, cycles), -1.0);
    EXPECT_EQ(cycles, 0);
}
