// Measurement library tests
#include "meas/cli.hpp"
#include "meas/energy.hpp"
#include "meas/eye.hpp"
#include "meas/prbs.hpp"
#include "meas/timing.hpp"
#include "meas/waveform.hpp"
#include "source/prbs.h"
#include "synthetic_waves.hpp"
#include "tool_run.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

using namespace meas;
using namespace unit;

namespace {

std::string scratch(const std::string& name)
{
    return scratch_dir() + "/" + name;
}

SymbolTiming window_of(const Pam4& wave)
{
    SymbolTiming timing;
    timing.start_ps = wave.start;
    timing.ui_ps = wave.ui;
    timing.first = 2;
    timing.count = 60;
    return timing;
}

std::vector<std::string> eye_arguments(const Pam4& wave, const std::string& file, const std::string& levels)
{
    return {"--file", file, "--levels", levels, "--start", std::to_string(wave.start) + "p",
            "--ui", std::to_string(wave.ui) + "p", "--first", "2", "--count", "60",
            "--delay-min", "40p", "--delay-max", "140p"};
}

std::vector<std::string> plus(std::vector<std::string> list, const std::vector<std::string>& more)
{
    list.insert(list.end(), more.begin(), more.end());
    return list;
}

int level_index(int msb, int lsb)
{
    return (source::gray_level(msb, lsb) + 3) / 2;
}

}

TEST(Wrdata, ReadsAnNgspiceFile)
{
    const Table table = read_wrdata(fixture_dir() + "/wrdata_rc.txt");
    ASSERT_EQ(table.names.size(), 5u);
    EXPECT_EQ(table.names[0], "time");
    EXPECT_EQ(table.rows(), 81u);

    // 0.7 V pulse of 50 ps period, 7 kohm on the supply
    EXPECT_NEAR(measure_frequency(trace(table, "V(A)"), 0.35, 1).period_ps, 50.0, 0.01);
    EXPECT_NEAR(measure_energy(trace(table, "i(vdd)"), CurrentSign::source, 0.7, 10, 90, 1).power_mw, 0.07, 1e-6);
    EXPECT_EQ(trace(table, "c").value.size(), 81u) << "v( ) dropped in the column name";
    EXPECT_LT(trace(table, "vdd#branch").value.front(), 0) << "vdd#branch finds i(vdd)";
}

TEST(Wrdata, FailsOnMissingAndGarbledInput)
{
    EXPECT_TRUE(throws_with([] { read_wrdata(scratch("no_such_file.txt")); }, "cannot open"));

    const std::string good = " time  v(a)  v(b)\n 0  0.1  0.2\n 1e-12  0.2  0.3\n";
    std::istringstream fine(good);
    const Table table = parse_wrdata(fine, "good");
    EXPECT_TRUE(throws_with([&] { table.column("v(c)"); }, "no column 'v(c)'"));

    auto parse = [](const std::string& text) {
        std::istringstream in(text);
        parse_wrdata(in, "text");
    };
    EXPECT_TRUE(throws_with([&] { parse(good + " 2e-12  0.3x  0.4\n"); }, "line 4: cannot read '0.3x'"));
    EXPECT_TRUE(throws_with([&] { parse(good + " 2e-12  0.3\n"); }, "line 4: 2 values, expected 3"));
    EXPECT_TRUE(throws_with([&] { parse(good + " 2e-12  nan  0.4\n"); }, "not finite"));
    EXPECT_TRUE(throws_with([&] { parse(good + " 0.5e-12  0.3  0.4\n"); }, "time runs backwards"));
    EXPECT_TRUE(throws_with([&] { parse(" time  v(a)\n 0  0.1\n"); }, "1 samples, need at least 2"));
    EXPECT_TRUE(throws_with([&] { parse(" time  v(a)  time  v(b)\n 0 0 0 0\n 1 1 1 1\n"); }, "wr_singlescale"));
}

TEST(Wrdata, ReadsSymbolFilesInBothForms)
{
    EXPECT_TRUE(throws_with([] { read_levels(scratch("no_such_levels.txt")); }, "cannot open"));
    write_text(scratch("plain_levels.txt"), "-3\n1\n\n+3\n-1\n");
    EXPECT_EQ(read_levels(scratch("plain_levels.txt")), std::vector<int>({-3, 1, 3, -1}));
    write_text(scratch("indexed_levels.txt"), "# symbol level start_s centre_s\n0 -1 1e-9 1.04e-9\n1 3 1.06e-9 1.1e-9\n");
    EXPECT_EQ(read_levels(scratch("indexed_levels.txt")), std::vector<int>({-1, 3}));
    write_text(scratch("bad_levels.txt"), "-3\n2\n");
    EXPECT_TRUE(throws_with([] { read_levels(scratch("bad_levels.txt")); }, "line 2: '2' is not a PAM4 level"));
    write_text(scratch("gap_levels.txt"), "0 -1 0 0\n2 3 0 0\n");
    EXPECT_TRUE(throws_with([] { read_levels(scratch("gap_levels.txt")); }, "expected 1"));
}

TEST(Tools, FailOnBadInput)
{
    const std::string wave = scratch("small.txt");
    write_text(wave, " time  v(a)\n 0  0\n 1e-10  0.7\n 2e-10  0\n 3e-10  0.7\n");
    const std::string garbled = scratch("garbled.txt");
    write_text(garbled, " time  v(a)\n 0  0\n 1e-10  0.7\n 2e-10  #REF\n 3e-10  0.7\n");

    EXPECT_EQ(figure(run_tool("freq_meas", {"--file", wave, "--column", "v(a)", "--level", "0.35", "--cycles", "1"}),
                     "cycles"), 1);
    EXPECT_TRUE(fails_with(run_tool("freq_meas", {"--file", scratch("absent.txt"), "--column", "v(a)", "--level",
                                                  "0.35", "--cycles", "1"}), "cannot open"));
    EXPECT_TRUE(fails_with(run_tool("freq_meas", {"--file", wave, "--column", "v(b)", "--level", "0.35", "--cycles",
                                                  "1"}), "no column 'v(b)'"));
    EXPECT_TRUE(fails_with(run_tool("freq_meas", {"--file", garbled, "--column", "v(a)", "--level", "0.35",
                                                  "--cycles", "1"}), "line 4"));
    EXPECT_TRUE(fails_with(run_tool("freq_meas", {"--file", wave, "--column", "v(a)", "--level", "0.35", "--cycles",
                                                  "2"}), "need 3"));
    EXPECT_TRUE(fails_with(run_tool("energy_meas", {"--file", garbled, "--column", "v(a)", "--load-sign", "--vdd",
                                                    "0.7", "--from", "0", "--to", "100p", "--bits", "2"}), "line 4"));
    EXPECT_TRUE(fails_with(run_tool("dout_capture", {"--file", wave, "--pattern", "v(dout%d)", "--width", "2",
                                                     "--clock", "v(a)", "--level", "0.35", "--out",
                                                     scratch("unused.txt")}), "no column 'v(dout0)'"));

    const Pam4 pam4;
    const std::string levels = pam4.level_file(scratch("bad_eye_levels.txt"));
    EXPECT_TRUE(fails_with(run_tool("eye_meas", plus(eye_arguments(pam4, scratch("absent.txt"), levels),
                                                     {"--middle", "v(d)"})), "cannot open"));
    EXPECT_TRUE(fails_with(run_tool("eye_meas", plus(eye_arguments(pam4, wave, levels), {"--middle", "v(x)", "v(y)"})),
                           "no column 'v(x)'"));
    EXPECT_TRUE(fails_with(run_tool("eye_meas", plus(eye_arguments(pam4, garbled, levels), {"--middle", "v(a)"})),
                           "line 4"));
    EXPECT_TRUE(fails_with(run_tool("eye_meas", plus(eye_arguments(pam4, wave, levels), {"--middle", "v(a)"})),
                           "outside the waveform"));
    EXPECT_TRUE(fails_with(run_tool("eye_meas", {"--file", wave, "--bogus", "1"}), "unknown option --bogus"));
}

TEST(Eye, HeightAndWidthInClosedForm)
{
    const Pam4 wave;
    const Table table = read_wrdata(wave.wave_file(scratch("pam4.txt")));
    const Trace input = trace(table, "v(d)");
    const std::vector<int> sent = wave.sent_levels();
    DelayScan scan;
    scan.min_ps = 40;
    scan.max_ps = 140;

    // every eye of equal levels: 100 mV, ui - rise/2 wide
    for (int i = 0; i < 3; ++i) {
        SCOPED_TRACE("eye " + std::to_string(i));
        const Eye eye(input, sent, i, window_of(wave));
        const double centre = 0.5 * (wave.levels[i] + wave.levels[i + 1]);
        const EyeFigures figures = eye.measure(scan, centre);
        EXPECT_NEAR(figures.height_v, 0.100, 0.0005);
        EXPECT_NEAR(figures.width_ui, (62.5 - 10.0) / 62.5, 0.005);
        EXPECT_NEAR(figures.best_delay_ps, wave.best_delay(), 0.3);
        EXPECT_NEAR(figures.margin_v, 0.050, 0.0005);
        EXPECT_NEAR(figures.threshold_width_ui, wave.threshold_width_ui(i, centre), 0.005);
    }

    // reversed polarity closes the eye
    const Eye reversed(difference(table, "v(n)", "v(p)"), sent, 1, window_of(wave));
    const EyeFigures closed = reversed.measure(scan, 0);
    EXPECT_LT(closed.height_v, -0.05);
    EXPECT_EQ(closed.width_ui, 0);
}

TEST(Eye, ThresholdWidthAndSamplingDelay)
{
    const Pam4 wave;
    const Table table = read_wrdata(wave.wave_file(scratch("pam4.txt")));
    const Trace input = trace(table, "v(d)");
    const Eye eye(input, wave.sent_levels(), 1, window_of(wave));
    DelayScan scan;
    scan.min_ps = 40;
    scan.max_ps = 140;

    // threshold 20 mV above centre: margin 30 mV, opens at 0.85 rise, closes 0.15 rise into the next
    const EyeFigures figures = eye.measure(scan, 0.020);
    EXPECT_NEAR(figures.margin_v, 0.030, 0.0005);
    EXPECT_NEAR(figures.threshold_width_ui, (62.5 - 0.70 * 20) / 62.5, 0.005);
    EXPECT_NEAR(wave.threshold_width_ui(1, 0.020), (62.5 - 0.70 * 20) / 62.5, 1e-9);
    EXPECT_NEAR(figures.width_ui, (62.5 - 10.0) / 62.5, 0.005) << "width does not depend on the threshold";

    // sample at 0.9 rise into the ramp: 0.9 * 100 mV - 0.1 * 300 mV
    const double sample_time = wave.start + 10.5 * wave.ui + wave.delay + 0.9 * wave.rise - 0.5 * wave.ui;
    const double delay = eye.sample_delay(sample_time, figures.best_delay_ps);
    EXPECT_NEAR(delay, wave.delay + 0.9 * wave.rise - 0.5 * wave.ui, 1e-9);
    EXPECT_NEAR(eye.samples(delay).opening(), 0.060, 0.0005);

    // fixed delay is taken as given
    DelayScan fixed;
    fixed.fixed = true;
    fixed.min_ps = fixed.max_ps = delay;
    const EyeFigures pinned = eye.measure(fixed, 0);
    EXPECT_NEAR(pinned.best_delay_ps, delay, 1e-9);
    EXPECT_NEAR(pinned.height_v, 0.060, 0.0005);
}

TEST(EyeMeas, OneEye)
{
    const Pam4 wave;
    const std::string file = wave.wave_file(scratch("pam4.txt"));
    const std::string levels = wave.level_file(scratch("pam4_levels.txt"));
    const double sample_time = wave.start + 10.5 * wave.ui + wave.delay + 0.9 * wave.rise - 0.5 * wave.ui;
    const ToolRun run = run_tool("eye_meas", plus(eye_arguments(wave, file, levels),
                                                  {"--eye", "1", "--pos", "v(p)", "--neg", "v(n)",
                                                   "--sample-time", std::to_string(sample_time) + "p"}));
    EXPECT_NEAR(figure(run, "height_mv"), 100.0, 0.5);
    EXPECT_NEAR(figure(run, "width_ui"), 0.84, 0.005);
    EXPECT_NEAR(figure(run, "best_delay_ps"), wave.best_delay(), 0.3);
    EXPECT_NEAR(figure(run, "height_at_sample_mv"), 60.0, 0.5);
    EXPECT_EQ(figure(run, "symbols"), 60);

    // default delay range
    const ToolRun wide = run_tool("eye_meas", {"--file", file, "--levels", levels, "--start", "100p", "--ui", "62.5p",
                                               "--first", "2", "--count", "60", "--eye", "1", "--diff", "v(d)"});
    EXPECT_NEAR(figure(wide, "height_mv"), 100.0, 0.5);
    EXPECT_NEAR(figure(wide, "best_delay_ps"), wave.best_delay(), 0.3);
}

namespace {

void check_three_eyes(const Pam4& wave, const std::string& tag, int smallest)
{
    const std::string file = wave.wave_file(scratch("pam4_" + tag + ".txt"));
    const std::string levels = wave.level_file(scratch("pam4_" + tag + "_levels.txt"));
    const ToolRun run = run_tool("eye_meas", plus(eye_arguments(wave, file, levels),
                                                  {"--lower", "v(lop)", "v(lon)", "--middle", "v(p)", "v(n)",
                                                   "--upper", "v(hi)"}));
    const char* names[3] = {"lower", "middle", "upper"};
    for (int i = 0; i < 3; ++i) {
        SCOPED_TRACE(names[i]);
        EXPECT_NEAR(figure(run, std::string(names[i]) + "_height_mv"), 1e3 * wave.gap(i), 0.5);
        EXPECT_NEAR(figure(run, std::string(names[i]) + "_width_ui"), wave.width_ui(i), 0.005);
    }
    EXPECT_NEAR(figure(run, "sub_eye_height_mv"), 80.0, 0.5);
    EXPECT_NEAR(figure(run, "sub_eye_width_ui"), wave.width_ui(smallest), 0.005);
    EXPECT_LT(wave.width_ui(smallest), wave.width_ui(1) - 0.02) << "smallest eye is clearly narrower";

    // one delay for every eye, in place of the search range
    std::vector<std::string> fixed = eye_arguments(wave, file, levels);
    fixed.resize(fixed.size() - 4);
    const ToolRun pinned = run_tool("eye_meas", plus(fixed, {"--lower", "v(lop)", "v(lon)", "--middle", "v(d)",
                                                             "--upper", "v(hi)", "--delay", "80p"}));
    for (int i = 0; i < 3; ++i)
        EXPECT_NEAR(figure(pinned, std::string(names[i]) + "_best_delay_ps"), 80.0, 1e-6);
    EXPECT_NEAR(figure(pinned, "sub_eye_height_mv"), 80.0, 0.5);
}

}

TEST(EyeMeas, SmallestOfThreeInBothOrders)
{
    // outer level pulled in on one side: that sub-eye is 80 mV
    Pam4 upper_small;
    upper_small.levels[3] = 0.130;
    {
        SCOPED_TRACE("upper small");
        check_three_eyes(upper_small, "upper_small", 2);
    }

    Pam4 lower_small;
    lower_small.levels[0] = -0.130;
    {
        SCOPED_TRACE("lower small");
        check_three_eyes(lower_small, "lower_small", 0);
    }
}

TEST(FreqMeas, PeriodOfTheLastCycles)
{
    // three slow cycles of 300 ps, then 250.5 ps
    std::vector<double> rising;
    double t = 40;
    for (int k = 0; k < 3; ++k, t += 300)
        rising.push_back(t);
    for (int k = 0; k < 8; ++k, t += 250.5)
        rising.push_back(t);
    std::vector<double> changes;
    for (double edge : rising) {
        changes.push_back(edge);
        changes.push_back(edge + 100);
    }
    const Pwl clock = square(changes, false, 0.7);
    const std::string file = scratch("clock.txt");
    write_wave(file, corner_times({clock}, t + 50), {{"v(clk)", clock}});

    const ToolRun run = run_tool("freq_meas", {"--file", file, "--column", "v(clk)", "--level", "0.35",
                                               "--cycles", "6"});
    EXPECT_NEAR(figure(run, "period_ps"), 250.5, 0.001);
    EXPECT_NEAR(figure(run, "freq_ghz"), 1e3 / 250.5, 1e-5);
    const ToolRun all = run_tool("freq_meas", {"--file", file, "--column", "v(clk)", "--level", "0.35",
                                               "--cycles", "10"});
    EXPECT_NEAR(figure(all, "period_ps"), (3 * 300 + 7 * 250.5) / 10, 0.001);
    EXPECT_TRUE(fails_with(run_tool("freq_meas", {"--file", file, "--column", "v(clk)", "--level", "0.35",
                                                  "--cycles", "11"}), "need 12"));
}

TEST(EnergyMeas, PowerAndEnergyPerBit)
{
    // 2 mA drawn from 0.7 V for 1000 ps carrying 32 bits: 1.4 mW, 43.75 fJ a bit
    const std::string file = scratch("supply.txt");
    write_wave(file, grid(0, 2000, 1.0),
               {{"i(vdd)", [](double) { return -2e-3; }},
                {"i(load)", [](double) { return 2e-3; }},
                {"i(ramp)", [](double t) { return -(1e-3 + 1e-3 * t / 1000); }}});
    const std::vector<std::string> window = {"--vdd", "0.7", "--from", "500p", "--to", "1.5n", "--bits", "32"};

    const ToolRun source = run_tool("energy_meas", plus({"--file", file, "--column", "i(vdd)", "--source-sign"}, window));
    EXPECT_NEAR(figure(source, "power_mw"), 1.4, 1e-6);
    EXPECT_NEAR(figure(source, "energy_pj_per_bit"), 0.04375, 1e-6);
    const ToolRun load = run_tool("energy_meas", plus({"--file", file, "--column", "i(load)", "--load-sign"}, window));
    EXPECT_NEAR(figure(load, "power_mw"), 1.4, 1e-6);
    const ToolRun ramp = run_tool("energy_meas", plus({"--file", file, "--column", "i(ramp)", "--source-sign"}, window));
    EXPECT_NEAR(figure(ramp, "power_mw"), 1.4, 1e-6) << "ramp of mean 2 mA";

    EXPECT_TRUE(fails_with(run_tool("energy_meas", plus({"--file", file, "--column", "i(vdd)", "--load-sign"}, window)),
                           "negative"));
    EXPECT_TRUE(fails_with(run_tool("energy_meas", plus({"--file", file, "--column", "i(vdd)"}, window)),
                           "--source-sign or --load-sign"));
    EXPECT_TRUE(fails_with(run_tool("energy_meas", {"--file", file, "--column", "i(vdd)", "--source-sign", "--vdd",
                                                    "0.7", "--from", "1.5n", "--to", "2.5n", "--bits", "32"}),
                           "outside the waveform"));
}

TEST(DoutCapture, SetupAndHold)
{
    // capture on both edges every 1000 ps; bit b changes 500 + 30*b ps after each edge, bit 4 never
    const int width = 5;
    std::vector<double> clock_changes;
    for (int k = 1; k <= 6; ++k)
        clock_changes.push_back(1000.0 * k);
    std::vector<Pwl> waves;
    waves.push_back(square(clock_changes, false, 0.7));
    for (int b = 0; b < width - 1; ++b) {
        std::vector<double> changes;
        for (int k = 0; k <= 6; ++k)
            changes.push_back(500.0 + 30.0 * b + 1000.0 * k);
        waves.push_back(square(changes, b % 2 == 1, 0.7));
    }
    waves.push_back(square({}, true, 0.7));

    std::vector<Column> columns = {{"v(clk_word)", waves[0]}};
    for (int b = 0; b < width; ++b)
        columns.push_back({"v(dout" + std::to_string(b) + ")", waves[b + 1]});
    const std::string file = scratch("bus.txt");
    write_wave(file, corner_times(waves, 7500), columns);

    const std::string words = scratch("words.txt");
    const ToolRun run = run_tool("dout_capture", {"--file", file, "--pattern", "v(dout%d)", "--width", "5",
                                                  "--clock", "v(clk_word)", "--level", "0.35", "--edges", "both",
                                                  "--out", words});
    EXPECT_NEAR(figure(run, "setup_margin_ps"), 410.0, 0.01);
    EXPECT_NEAR(figure(run, "hold_margin_ps"), 500.0, 0.01);
    EXPECT_EQ(figure(run, "setup_bit"), 3);
    EXPECT_EQ(figure(run, "hold_bit"), 0);
    EXPECT_EQ(figure(run, "words"), 6);
    EXPECT_NEAR(figure(run, "first_edge_ps"), 1000.0, 0.01);

    // bits toggle after every edge, odd bits start high
    std::ifstream in(words);
    std::string word;
    for (int k = 1; k <= 6; ++k) {
        ASSERT_TRUE(static_cast<bool>(std::getline(in, word))) << "word " << k;
        std::string want;
        for (int b = 0; b < width - 1; ++b)
            want += ((k + b) % 2 == 1) ? '1' : '0';
        want += '1';
        EXPECT_EQ(word, want) << "word " << k;
    }

    const ToolRun rising = run_tool("dout_capture", {"--file", file, "--pattern", "v(dout%d)", "--width", "5",
                                                     "--clock", "v(clk_word)", "--level", "0.35", "--edges",
                                                     "rising", "--out", words});
    EXPECT_EQ(figure(rising, "words"), 3);
    EXPECT_NEAR(figure(rising, "setup_margin_ps"), 410.0, 0.01);

    // a bus that settled long before the captured edges gives no constraint
    const Pwl early = square({100.0}, false, 0.7);
    const std::string quiet = scratch("quiet_bus.txt");
    write_wave(quiet, corner_times({waves[0], early}, 7500), {{"v(clk_word)", waves[0]}, {"v(dout0)", early}});
    EXPECT_TRUE(fails_with(run_tool("dout_capture", {"--file", quiet, "--pattern", "v(dout%d)", "--width", "1",
                                                     "--clock", "v(clk_word)", "--level", "0.35", "--from", "2500p",
                                                     "--out", words}), "unconstrained"));
}

TEST(CrossingPhase, SymmetricTransitions)
{
    // symmetric crossings fall at start + delay + rise/2 + k*ui; clock edges every 4 ui from 50 ps
    const Pam4 wave;
    const std::vector<int> sent = wave.sent_levels();
    std::vector<double> edges;
    for (double t = 50; t < wave.end(); t += 4 * wave.ui)
        edges.push_back(t);
    std::vector<double> changes;
    for (double edge : edges) {
        changes.push_back(edge);
        changes.push_back(edge + 2 * wave.ui);
    }
    const Pwl clock = square(changes, false, 0.7);
    const std::string file = scratch("crossing.txt");
    write_wave(file, grid(0, wave.end(), 0.25), {{"v(d)", [&](double t) { return wave(t); }}, {"v(clk1)", clock}});
    const std::string levels = wave.level_file(scratch("crossing_levels.txt"));

    const double expected = std::fmod(wave.start + wave.best_delay() - 50.0, wave.ui) / wave.ui;
    const ToolRun run = run_tool("crossing_phase", {"--file", file, "--diff", "v(d)", "--clock", "v(clk1)",
                                                    "--level", "0.35", "--levels", levels, "--start", "100p",
                                                    "--ui", "62.5p", "--first", "2", "--count", "60"});
    EXPECT_EQ(figure(run, "slots"), 4);
    EXPECT_NEAR(figure(run, "delay_ps"), wave.best_delay(), 0.01);
    EXPECT_NEAR(figure(run, "phase"), expected, 0.001);
    EXPECT_NEAR(figure(run, "first_phase"), expected, 0.001);
    EXPECT_NEAR(figure(run, "last_phase"), expected, 0.001);
    std::size_t symmetric = 0;
    for (std::size_t k = 2; k + 1 < 62; ++k)
        symmetric += sent[k] == -sent[k + 1] ? 1 : 0;
    EXPECT_EQ(figure(run, "crossings"), symmetric);
    EXPECT_LT(figure(run, "phase_spread"), 0.001);

    // asymmetric transitions cross rise/4 early or late
    const ToolRun every = run_tool("crossing_phase", {"--file", file, "--diff", "v(d)", "--clock", "v(clk1)",
                                                      "--level", "0.35", "--slots", "4"});
    EXPECT_NEAR(figure(every, "phase_spread"), 0.5 * wave.rise / wave.ui, 0.002);
}

TEST(CrossingPhase, WrapsAroundTheEdge)
{
    // phases either side of the clock edge average to the edge, not to half a period
    const std::vector<double> edges = {0, 100, 200, 300, 400};
    const CrossingPhase near_edge = crossing_phase({98, 102, 197, 303}, edges, 1);
    EXPECT_TRUE(near_edge.mean < 0.005 || near_edge.mean > 0.995) << near_edge.mean;
    EXPECT_NEAR(near_edge.first, 0.98, 1e-9);
    EXPECT_NEAR(near_edge.last, 0.03, 1e-9);
    EXPECT_NEAR(near_edge.spread, 0.06, 1e-9);

    const CrossingPhase folded = crossing_phase({110, 135, 160, 185}, edges, 4);
    EXPECT_NEAR(folded.mean, 0.4, 1e-9);
    EXPECT_NEAR(folded.first_edge_ps, 100, 1e-9);
}

namespace {

// Received words for a sent bit stream, with lead-in symbols that are not part of it
std::vector<std::string> words_for(const std::vector<int>& sent, std::size_t lead, std::size_t total)
{
    std::vector<int> levels;
    unsigned junk = 12345;
    for (std::size_t k = 0; k < total; ++k) {
        junk = junk * 1103515245u + 12345u;
        const std::size_t bit = 2 * (k - lead);
        if (k >= lead && bit + 1 < sent.size())
            levels.push_back(level_index(sent[bit], sent[bit + 1]));
        else
            levels.push_back(static_cast<int>((junk >> 16) & 3));
    }
    std::vector<std::string> words;
    for (std::size_t w = 0; w * symbols_per_word < total; ++w) {
        std::string word(word_bits, '0');
        for (std::size_t s = 0; s < symbols_per_word; ++s) {
            const int level = levels[w * symbols_per_word + s];
            word[5 * s + 0] = level >= 1 ? '1' : '0';
            word[5 * s + 1] = level >= 2 ? '1' : '0';
            word[5 * s + 2] = level >= 3 ? '1' : '0';
            word[5 * s + 3] = (s % 3 == 0) ? '1' : '0';
            word[5 * s + 4] = (s % 2 == 0) ? '1' : '0';
        }
        words.push_back(word);
    }
    return words;
}

void set_level(std::vector<std::string>& words, std::size_t symbol, int lo, int mid, int hi)
{
    std::string& word = words[symbol / symbols_per_word];
    const std::size_t slot = 5 * (symbol % symbols_per_word);
    word[slot] = lo ? '1' : '0';
    word[slot + 1] = mid ? '1' : '0';
    word[slot + 2] = hi ? '1' : '0';
}

}

TEST(Prbs, SourcePatternAndDecoding)
{
    // period 127 with 64 ones, the seed first, MSB first
    const std::vector<int> bits = prbs7(0x7f, 400);
    int ones = 0;
    for (int k = 0; k < 127; ++k)
        ones += bits[k];
    EXPECT_EQ(ones, 64);
    for (int k = 0; k + 127 < 400; ++k)
        ASSERT_EQ(bits[k], bits[k + 127]) << "period 127 at bit " << k;
    EXPECT_EQ(std::vector<int>(bits.begin(), bits.begin() + 14),
              std::vector<int>({1, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0, 0, 1}));
    EXPECT_EQ(prbs7(0x5a, 7), std::vector<int>({1, 0, 1, 1, 0, 1, 0})) << "first bits are the seed";
    for (int period = 1; period < 127; ++period) {
        bool repeats = true;
        for (int k = 0; k < 127 && repeats; ++k)
            repeats = bits[k] == bits[k + period];
        EXPECT_FALSE(repeats) << "period " << period;
    }
    EXPECT_TRUE(throws_with([] { prbs7(0, 10); }, "seed"));
    EXPECT_TRUE(throws_with([] { prbs7(0x80, 10); }, "seed"));

    // Gray map and thermometer
    EXPECT_EQ(pam4_levels({0, 0, 0, 1, 1, 1, 1, 0}), std::vector<int>({-3, -1, 1, 3}));
    bool valid = false;
    EXPECT_EQ(thermometer_level(1, 1, 0, valid), 2);
    EXPECT_TRUE(valid);
    EXPECT_EQ(thermometer_level(0, 1, 0, valid), 1) << "010 is decoded as 1";
    EXPECT_FALSE(valid);
    EXPECT_EQ(thermometer_level(1, 0, 1, valid), 2) << "101 is decoded as 2";
    EXPECT_FALSE(valid);

    // every level decodes to its own Gray bits
    const std::vector<std::string> word = {std::string("00000") + "10000" + "11000" + "11100" + std::string(60, '0')};
    const Received received = decode_words(word);
    EXPECT_EQ(std::vector<int>(received.bits.begin(), received.bits.begin() + 8),
              std::vector<int>({0, 0, 0, 1, 1, 1, 1, 0}));
}

TEST(Prbs, Alignment)
{
    const std::vector<int> sent = prbs7(0x5a, 254);

    // lead of 9 symbols: sent bit 0 lines up with received bit 18
    std::vector<std::string> words = words_for(sent, 9, 160);
    const Alignment clean = align(decode_words(words), sent, 254, 0);
    EXPECT_EQ(clean.errors, 0u);
    EXPECT_EQ(clean.code_errors, 0u);
    EXPECT_EQ(clean.bits, 254u);
    EXPECT_EQ(clean.offset_bits, 18);
    EXPECT_EQ(clean.first_symbol, 9u);
    EXPECT_EQ(clean.last_symbol, 135u);

    // word boundary inside the pattern
    const Alignment shifted = align(decode_words(words_for(sent, 23, 160)), sent, 254, 0);
    EXPECT_EQ(shifted.errors, 0u);
    EXPECT_EQ(shifted.offset_bits, 46);
    EXPECT_EQ(shifted.first_symbol, 23u);

    // one level step of one symbol flips exactly one Gray bit
    const std::size_t target = 9 + 40;
    const int sent_level = level_index(sent[80], sent[81]);
    const int wrong_level = sent_level == 3 ? 2 : sent_level + 1;
    set_level(words, target, wrong_level >= 1, wrong_level >= 2, wrong_level >= 3);
    const Alignment one = align(decode_words(words), sent, 254, 0);
    EXPECT_EQ(one.errors, 1u);
    EXPECT_EQ(one.offset_bits, 18);

    // thermometer violation that still decodes to the sent level
    std::size_t level_one = 0;
    for (std::size_t p = 60; p < 127; ++p)
        if (level_index(sent[2 * p], sent[2 * p + 1]) == 1) {
            level_one = p;
            break;
        }
    ASSERT_NE(level_one, 0u) << "a level-1 symbol to corrupt";
    set_level(words, 9 + level_one, 0, 1, 0);
    const Alignment coded = align(decode_words(words), sent, 254, 0);
    EXPECT_EQ(coded.errors, 2u);
    EXPECT_EQ(coded.code_errors, 1u);

    // too short to compare
    const std::vector<std::string> short_words(words.begin(), words.begin() + 7);
    EXPECT_TRUE(throws_with([&] { align(decode_words(short_words), sent, 254, 0); }, "need 254"));
    EXPECT_TRUE(throws_with([&] { align(decode_words(words), sent, 254, 40); }, "need 254"));
}

TEST(PrbsCheck, Tool)
{
    const std::vector<int> sent = prbs7(0x5a, 254);
    const std::vector<std::string> words = words_for(sent, 23, 176);
    std::string text;
    for (const std::string& word : words)
        text += word + "\n";
    const std::string word_file = scratch("prbs_words.txt");
    write_text(word_file, text);
    std::string bits;
    for (int bit : sent)
        bits += std::to_string(bit) + "\n";
    const std::string bit_file = scratch("prbs_bits.txt");
    write_text(bit_file, bits);

    const ToolRun by_file = run_tool("prbs_check", {"--words", word_file, "--bits", bit_file});
    EXPECT_EQ(figure(by_file, "errors"), 0);
    EXPECT_EQ(figure(by_file, "bits"), 254);
    EXPECT_EQ(figure(by_file, "offset_bits"), 46);
    EXPECT_EQ(figure(by_file, "first_symbol"), 23);
    const ToolRun by_seed = run_tool("prbs_check", {"--words", word_file, "--seed", "0x5a", "--min-bits", "200"});
    EXPECT_EQ(figure(by_seed, "errors"), 0);
    EXPECT_EQ(figure(by_seed, "offset_bits"), 46);

    std::string inverted;
    for (int bit : sent)
        inverted += bit ? "0" : "1";
    write_text(scratch("prbs_inverted.txt"), inverted + "\n");
    const ToolRun wrong = run_tool("prbs_check", {"--words", word_file, "--bits", scratch("prbs_inverted.txt")});
    EXPECT_GT(figure(wrong, "errors"), 60);

    write_text(scratch("short_words.txt"), words[0] + "\n" + words[1] + "\n");
    EXPECT_TRUE(fails_with(run_tool("prbs_check", {"--words", scratch("short_words.txt"), "--bits", bit_file}),
                           "need 254"));
    write_text(scratch("bad_words.txt"), words[0] + "\n" + words[1].substr(0, 79) + "2\n");
    EXPECT_TRUE(fails_with(run_tool("prbs_check", {"--words", scratch("bad_words.txt"), "--bits", bit_file}),
                           "line 2"));
    EXPECT_TRUE(fails_with(run_tool("prbs_check", {"--words", scratch("absent.txt"), "--bits", bit_file}),
                           "cannot open"));
}

TEST(Cli, NumberParsing)
{
    EXPECT_NEAR(parse_number("62.5p"), 62.5e-12, 1e-24);
    EXPECT_NEAR(parse_number("1.2n"), 1.2e-9, 1e-21);
    EXPECT_NEAR(parse_number("5mV"), 5e-3, 1e-15);
    EXPECT_NEAR(parse_number("2meg"), 2e6, 1e-6);
    EXPECT_NEAR(parse_number("6.25e-11"), 6.25e-11, 1e-23);
    EXPECT_NEAR(parse_number("-0.35"), -0.35, 1e-15);
    EXPECT_TRUE(throws_with([] { parse_number("abc"); }, "not a number"));
    EXPECT_TRUE(throws_with([] { parse_number("1.5p3"); }, "not a number"));
    EXPECT_EQ(parse_integer("0x7F"), 127);
}
