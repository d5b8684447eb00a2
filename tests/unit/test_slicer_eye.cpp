// Sub-eyes at the slicers' sampling instants
#include "meas/slicer_eye.hpp"
#include "synthetic_waves.hpp"
#include "tool_run.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

using namespace meas;
using namespace unit;

namespace {

constexpr double delta = 0.050;
constexpr double vdd = 0.7;
const char* const eye_names[3] = {"lower", "middle", "upper"};

// PAM4 on the three tap pairs of the lane with four data clocks
//
// The pattern repeats a 17-symbol cycle that holds every ordered pair of levels. Because 17
// is prime to 4, every data phase sees every transition, so each eye opens over the sampling
// position span [rise * opens, ui + rise * closes) of the wave, and a common offset of the
// instants keeps it open over that span less the spread of the four positions.
struct SlicerBench {
    Pam4 wave;
    double position[data_phases] = {38.0, 33.5, 44.0, 41.0};
    double aperture = 4.2;
    double high_ui = 1.5;
    std::size_t first = 4;
    std::size_t count = 72;
    double clock_stop = 1e9;

    SlicerBench()
    {
        static const int cycle[17] = {0, 0, 1, 0, 2, 0, 3, 1, 1, 2, 1, 3, 2, 2, 3, 3, 3};
        wave.symbols.clear();
        for (int repeat = 0; repeat < 5; ++repeat)
            wave.symbols.insert(wave.symbols.end(), cycle, cycle + 17);
    }

    double symbol_start(std::size_t n) const { return wave.start + wave.delay + n * wave.ui; }

    // Clock of data phase p rises so that its slicer samples symbol n = p (mod 4) at position[p]
    Pwl clock(int phase, bool complement) const
    {
        std::vector<double> changes;
        for (std::size_t n = phase; n < wave.symbols.size() + 4; n += data_phases) {
            const double rise = symbol_start(n) + position[phase] - aperture;
            if (rise > clock_stop)
                break;
            changes.push_back(rise);
            changes.push_back(rise + high_ui * wave.ui);
        }
        return square(changes, complement, vdd);
    }

    double threshold(int eye) const { return (eye - 1) * 2 * delta; }

    double spread() const
    {
        return *std::max_element(position, position + data_phases) - *std::min_element(position, position + data_phases);
    }

    double height(int eye) const { return wave.levels[eye + 1] - wave.levels[eye]; }

    double margin(int eye) const
    {
        return std::min(wave.levels[eye + 1] - threshold(eye), threshold(eye) - wave.levels[eye]);
    }

    double width_ui(int eye) const { return wave.threshold_width_ui(eye, threshold(eye)) - spread() / wave.ui; }

    std::string wave_file(const std::string& name) const
    {
        const std::string path = scratch_dir() + "/" + name;
        const Pam4& d = wave;
        const Pwl clocks[data_phases] = {clock(0, false), clock(1, false), clock(2, false), clock(3, false)};
        const Pwl complement = clock(0, true);
        write_wave(path, grid(0, wave.end(), 0.25),
                   {{"v(xlane.hip)", [&](double t) { return 0.45 + 0.5 * (d(t) - 2 * delta); }},
                    {"v(xlane.hin)", [&](double t) { return 0.45 - 0.5 * (d(t) - 2 * delta); }},
                    {"v(xlane.midp)", [&](double t) { return 0.5 + 0.5 * d(t); }},
                    {"v(xlane.midn)", [&](double t) { return 0.5 - 0.5 * d(t); }},
                    {"v(xlane.lop)", [&](double t) { return 0.45 + 0.5 * (d(t) + 2 * delta); }},
                    {"v(xlane.lon)", [&](double t) { return 0.45 - 0.5 * (d(t) + 2 * delta); }},
                    {"v(xlane.clk0)", clocks[0]},
                    {"v(xlane.clk2)", clocks[1]},
                    {"v(xlane.clk4)", clocks[2]},
                    {"v(xlane.clk6)", clocks[3]},
                    {"v(xlane.clk0b)", complement}});
        return path;
    }

    std::string level_file(const std::string& name) const { return wave.level_file(scratch_dir() + "/" + name); }

    std::vector<std::string> arguments(const std::string& file, const std::string& levels) const
    {
        return {"--file", file, "--levels", levels, "--start", std::to_string(wave.start) + "p",
                "--ui", std::to_string(wave.ui) + "p", "--delay", std::to_string(wave.delay) + "p",
                "--aperture", std::to_string(aperture) + "p", "--level", std::to_string(vdd / 2),
                "--first", std::to_string(first), "--count", std::to_string(count)};
    }
};

std::vector<std::string> plus(std::vector<std::string> list, const std::vector<std::string>& more)
{
    list.insert(list.end(), more.begin(), more.end());
    return list;
}

void check_eyes(const SlicerBench& bench, const std::string& tag, int smallest, bool alone)
{
    const ToolRun run = run_tool("slicer_eye", bench.arguments(bench.wave_file(tag + ".txt"),
                                                               bench.level_file(tag + "_levels.txt")));
    for (int eye = 0; eye < 3; ++eye) {
        SCOPED_TRACE(eye_names[eye]);
        const std::string prefix = std::string(eye_names[eye]) + "_";
        EXPECT_NEAR(figure(run, prefix + "height_mv"), 1e3 * bench.height(eye), 0.1);
        EXPECT_NEAR(figure(run, prefix + "margin_mv"), 1e3 * bench.margin(eye), 0.1);
        EXPECT_NEAR(figure(run, prefix + "width_ui"), bench.width_ui(eye), 0.004);
        EXPECT_EQ(figure(run, prefix + "wrong_decisions"), 0);
    }
    EXPECT_NEAR(figure(run, "sub_eye_height_mv"), 1e3 * bench.height(smallest), 0.1);
    EXPECT_NEAR(figure(run, "threshold_margin_mv"), 1e3 * bench.margin(smallest), 0.1);
    EXPECT_NEAR(figure(run, "sub_eye_width_ui"), bench.width_ui(smallest), 0.004);
    for (int eye = 0; eye < 3 && alone; ++eye) {
        if (eye != smallest) {
            EXPECT_GT(bench.width_ui(eye), bench.width_ui(smallest) + 0.02) << "the smallest eye is clearly narrower";
        }
    }
    for (int phase = 0; phase < data_phases; ++phase)
        EXPECT_NEAR(figure(run, "phase" + std::to_string(phase) + "_ui"), bench.position[phase] / bench.wave.ui, 1e-4);
    EXPECT_EQ(figure(run, "wrong_decisions"), 0);
    EXPECT_EQ(figure(run, "symbols"), static_cast<double>(bench.count));
}

}

TEST(SlicerEye, EqualEyesAtTheInstants)
{
    const SlicerBench bench;
    ASSERT_NEAR(bench.width_ui(1), (62.5 - 10.0 - 10.5) / 62.5, 1e-9);
    ASSERT_NEAR(bench.width_ui(2), (62.5 - 20.0 * 4.0 / 6.0 - 10.5) / 62.5, 1e-9);
    check_eyes(bench, "slicer_equal", 0, false);

    // sampling instants after each symbol's start edge at the source
    const std::string samples = scratch_dir() + "/slicer_samples.txt";
    const ToolRun run = run_tool("slicer_eye", plus(bench.arguments(scratch_dir() + "/slicer_equal.txt",
                                                                    scratch_dir() + "/slicer_equal_levels.txt"),
                                                    {"--samples-out", samples}));
    ASSERT_EQ(run.status, 0) << run.error;
    std::ifstream in(samples);
    std::size_t lines = 0;
    std::size_t symbol = 0;
    double offset = 0;
    while (in >> symbol >> offset) {
        EXPECT_EQ(symbol, bench.first + lines);
        EXPECT_NEAR(offset, bench.wave.delay + bench.position[symbol % data_phases], 1e-3) << "symbol " << symbol;
        ++lines;
    }
    EXPECT_EQ(lines, bench.count);
}

TEST(SlicerEye, SmallestOfThreeInBothOrders)
{
    SlicerBench upper_small;
    upper_small.wave.levels[3] = 0.130;
    {
        SCOPED_TRACE("upper small");
        check_eyes(upper_small, "slicer_upper_small", 2, true);
    }

    SlicerBench lower_small;
    lower_small.wave.levels[0] = -0.130;
    {
        SCOPED_TRACE("lower small");
        check_eyes(lower_small, "slicer_lower_small", 0, true);
    }
}

TEST(SlicerEye, InstantsInTheRampCloseTheEye)
{
    // phase 1 samples halfway up its edge, where eye_meas still finds the eye open elsewhere
    SlicerBench bench;
    bench.position[1] = 0.5 * bench.wave.rise;
    const std::string file = bench.wave_file("slicer_ramp.txt");
    const std::string levels = bench.level_file("slicer_ramp_levels.txt");
    const ToolRun run = run_tool("slicer_eye", bench.arguments(file, levels));
    EXPECT_NEAR(figure(run, "middle_height_mv"), -100.0, 0.1);
    EXPECT_NEAR(figure(run, "middle_margin_mv"), -50.0, 0.1);
    EXPECT_NEAR(figure(run, "upper_height_mv"), -100.0, 0.1);
    EXPECT_NEAR(figure(run, "upper_margin_mv"), -100.0, 0.1);
    EXPECT_EQ(figure(run, "middle_width_ui"), 0);
    EXPECT_GT(figure(run, "middle_wrong_decisions"), 0);
    EXPECT_NEAR(figure(run, "threshold_margin_mv"), -100.0, 0.1);
    EXPECT_NEAR(figure(run, "phase1_ui"), 10.0 / 62.5, 1e-4);
    EXPECT_GT(figure(run, "wrong_decisions"), 0);

    const ToolRun best = run_tool("eye_meas", {"--file", file, "--levels", levels, "--start", "100p", "--ui",
                                               "62.5p", "--first", "4", "--count", "72", "--middle",
                                               "v(xlane.midp)", "v(xlane.midn)"});
    EXPECT_GT(figure(best, "height_mv"), 90.0);
}

TEST(SlicerEye, ApertureAndClockLevelMoveTheInstants)
{
    const SlicerBench bench;
    const std::string file = bench.wave_file("slicer_equal.txt");
    const std::string levels = bench.level_file("slicer_equal_levels.txt");

    // no aperture offset: every instant 4.2 ps earlier
    std::vector<std::string> arguments = bench.arguments(file, levels);
    const auto aperture = std::find(arguments.begin(), arguments.end(), "--aperture");
    ASSERT_NE(aperture, arguments.end());
    *(aperture + 1) = "0";
    const ToolRun early = run_tool("slicer_eye", arguments);
    for (int phase = 0; phase < data_phases; ++phase)
        EXPECT_NEAR(figure(early, "phase" + std::to_string(phase) + "_ui"),
                    (bench.position[phase] - bench.aperture) / bench.wave.ui, 1e-4);

    // a quarter-rail level crosses 2.5 ps before mid-rail on the 10 ps clock edges
    arguments = bench.arguments(file, levels);
    const auto level = std::find(arguments.begin(), arguments.end(), "--level");
    *(level + 1) = std::to_string(vdd / 4);
    const ToolRun quarter = run_tool("slicer_eye", arguments);
    for (int phase = 0; phase < data_phases; ++phase)
        EXPECT_NEAR(figure(quarter, "phase" + std::to_string(phase) + "_ui"),
                    (bench.position[phase] - 2.5) / bench.wave.ui, 1e-4);
}

TEST(SlicerEye, SwappedPairSign)
{
    // every upper decision is wrong on the reversed hi pair
    const SlicerBench bench;
    const ToolRun run = run_tool("slicer_eye", plus(bench.arguments(bench.wave_file("slicer_equal.txt"),
                                                                    bench.level_file("slicer_equal_levels.txt")),
                                                    {"--upper", "v(xlane.hin)", "v(xlane.hip)"}));
    EXPECT_NEAR(figure(run, "upper_height_mv"), -300.0, 0.1);
    EXPECT_NEAR(figure(run, "upper_margin_mv"), -250.0, 0.1);
    EXPECT_EQ(figure(run, "upper_width_ui"), 0);
    EXPECT_EQ(figure(run, "upper_wrong_decisions"), static_cast<double>(bench.count));
    EXPECT_NEAR(figure(run, "middle_height_mv"), 100.0, 0.1);
    EXPECT_NEAR(figure(run, "threshold_margin_mv"), -250.0, 0.1);
    EXPECT_EQ(figure(run, "wrong_decisions"), static_cast<double>(bench.count));
}

TEST(SlicerEye, ComplementClockFails)
{
    // the complement rises where the true clock falls
    const SlicerBench bench;
    const ToolRun run = run_tool("slicer_eye", plus(bench.arguments(bench.wave_file("slicer_equal.txt"),
                                                                    bench.level_file("slicer_equal_levels.txt")),
                                                    {"--phase0", "v(xlane.clk0b)"}));
    EXPECT_TRUE(fails_with(run, "symbol "));
}

TEST(SlicerEye, ClocksOutOfPhaseOrderFail)
{
    const SlicerBench bench;
    const ToolRun run = run_tool("slicer_eye", plus(bench.arguments(bench.wave_file("slicer_equal.txt"),
                                                                    bench.level_file("slicer_equal_levels.txt")),
                                                    {"--phase1", "v(xlane.clk4)", "--phase2", "v(xlane.clk2)"}));
    EXPECT_TRUE(fails_with(run, "not in data-phase order"));
}

TEST(SlicerEye, FailsOnBadInput)
{
    SlicerBench bench;
    const std::string file = bench.wave_file("slicer_equal.txt");
    const std::string levels = bench.level_file("slicer_equal_levels.txt");

    // missing file and column
    EXPECT_TRUE(fails_with(run_tool("slicer_eye", bench.arguments(scratch_dir() + "/absent.txt", levels)),
                           "cannot open"));
    EXPECT_TRUE(fails_with(run_tool("slicer_eye", plus(bench.arguments(file, levels), {"--phase3", "v(xlane.clk9)"})),
                           "no column 'v(xlane.clk9)'"));
    EXPECT_TRUE(fails_with(run_tool("slicer_eye", plus(bench.arguments(file, levels), {"--middle", "v(x)", "v(y)"})),
                           "no column 'v(x)'"));

    // garbled row
    std::ifstream in(file);
    std::stringstream text;
    text << in.rdbuf();
    std::string garbled = text.str();
    const std::size_t row = garbled.find('\n', garbled.find('\n', garbled.find('\n') + 1) + 1);
    std::string bad_row = " 0.6e-12";
    for (int k = 0; k < 10; ++k)
        bad_row += " 0.5";
    garbled.insert(row + 1, bad_row + " #VALUE\n");
    write_text(scratch_dir() + "/slicer_garbled.txt", garbled);
    EXPECT_TRUE(fails_with(run_tool("slicer_eye", bench.arguments(scratch_dir() + "/slicer_garbled.txt", levels)),
                           "line 4"));

    // clocks that stop inside the window
    bench.clock_stop = bench.symbol_start(40);
    const std::string stopped = bench.wave_file("slicer_stopped.txt");
    EXPECT_TRUE(fails_with(run_tool("slicer_eye", bench.arguments(stopped, levels)), "too few clock edges"));

    // window past the pattern, aperture and time given without a scale
    std::vector<std::string> arguments = bench.arguments(file, levels);
    *(std::find(arguments.begin(), arguments.end(), "--count") + 1) = "90";
    EXPECT_TRUE(fails_with(run_tool("slicer_eye", arguments), "runs past"));
    arguments = bench.arguments(file, levels);
    *(std::find(arguments.begin(), arguments.end(), "--aperture") + 1) = "4.2";
    EXPECT_TRUE(fails_with(run_tool("slicer_eye", arguments), "--aperture"));
    arguments = bench.arguments(file, levels);
    arguments.erase(std::find(arguments.begin(), arguments.end(), "--delay"),
                    std::find(arguments.begin(), arguments.end(), "--delay") + 2);
    EXPECT_TRUE(fails_with(run_tool("slicer_eye", arguments), "missing --delay"));
}

TEST(SamplingInstants, NearestEdgeOfAnyDataPhase)
{
    // symbols of 60 ps from 0, centres at 30 + 60 n + 10
    SymbolTiming timing;
    timing.start_ps = 0;
    timing.ui_ps = 60;
    timing.first = 1;
    timing.count = 5;
    std::array<std::vector<double>, data_phases> edges = {
        std::vector<double>{12, 252, 292}, {100, 340}, {160, 400}, {209, 230}};
    const std::vector<SamplingInstant> instants = sampling_instants(edges, timing, 10, 3);
    ASSERT_EQ(instants.size(), 5u);
    const double expected_edges[5] = {100, 160, 230, 292, 340};
    const int expected_phases[5] = {1, 2, 3, 0, 1};
    for (std::size_t k = 0; k < 5; ++k) {
        EXPECT_EQ(instants[k].symbol, k + 1);
        EXPECT_EQ(instants[k].phase, expected_phases[k]);
        EXPECT_DOUBLE_EQ(instants[k].edge_ps, expected_edges[k]);
        EXPECT_DOUBLE_EQ(instants[k].time_ps, expected_edges[k] + 3);
    }

    // an edge that two symbols would share, and a gap of more than half a UI
    const std::array<std::vector<double>, data_phases> shared = {std::vector<double>{}, {130}, {}, {}};
    EXPECT_TRUE(throws_with([&] { sampling_instants(shared, timing, 10, 3); }, "the same data-phase 1 edge"));
    const std::array<std::vector<double>, data_phases> gap = {std::vector<double>{280}, {100}, {160}, {185}};
    EXPECT_TRUE(throws_with([&] { sampling_instants(gap, timing, 10, 3); }, "symbol 3: no data-clock rising edge"));
}
