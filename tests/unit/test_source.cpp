// PRBS source tests
#include "source/prbs.h"
#include "tool_run.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

using namespace source;
using namespace unit;

namespace {

// One PWL source of a written file as corners
Points read_source(const std::string& path, const std::string& name)
{
    std::ifstream input(path);
    std::string line;
    std::string text;
    bool inside = false;
    while (std::getline(input, line)) {
        if (line.rfind(name + " ", 0) == 0) {
            inside = true;
            text += line.substr(line.find("PWL(") + 4) + " ";
            continue;
        }
        if (inside && !line.empty() && line[0] == '+')
            text += line.substr(1) + " ";
        else if (inside)
            break;
    }
    for (char& c : text)
        if (c == ')')
            c = ' ';
    Points points;
    std::istringstream fields(text);
    double t = 0;
    double v = 0;
    while (fields >> t >> v)
        points.push_back({t, v});
    return points;
}

std::vector<std::vector<double>> read_rows(const std::string& path)
{
    std::vector<std::vector<double>> rows;
    std::ifstream input(path);
    std::string line;
    while (std::getline(input, line)) {
        if (line.empty() || line[0] == '#')
            continue;
        std::istringstream fields(line);
        std::vector<double> row;
        double value = 0;
        while (fields >> value)
            row.push_back(value);
        rows.push_back(row);
    }
    return rows;
}

std::string bit_string(Prbs7& prbs, int count)
{
    std::string bits;
    for (int k = 0; k < count; ++k)
        bits += char('0' + prbs.next());
    return bits;
}

}

TEST(Prbs7, EverySeedHasPeriod127)
{
    for (unsigned seed = 1; seed <= 127; ++seed) {
        Prbs7 prbs(seed);
        int period = 0;
        for (int step = 1; step <= 200; ++step) {
            prbs.next();
            if (prbs.state() == seed) {
                period = step;
                break;
            }
        }
        EXPECT_EQ(period, 127) << "seed " << seed;
    }

    Prbs7 prbs(0x7f);
    std::vector<int> bits;
    for (int k = 0; k < 254; ++k)
        bits.push_back(prbs.next());
    int ones = 0;
    for (int k = 0; k < 127; ++k) {
        EXPECT_EQ(bits[k], bits[k + 127]) << "bit " << k;
        ones += bits[k];
    }
    EXPECT_EQ(ones, 64);
}

TEST(Prbs7, FirstBitsAreTheSeed)
{
    // state 1111111 shifts out its seven ones while zeros feed in, then 1 ^ 0 feeds a one
    Prbs7 high(0x7f);
    EXPECT_EQ(bit_string(high, 14), "11111110000001");
    Prbs7 low(0x01);
    EXPECT_EQ(bit_string(low, 14), "00000010000011");
}

TEST(Prbs7, GrayMap)
{
    EXPECT_EQ(gray_level(0, 0), -3);
    EXPECT_EQ(gray_level(0, 1), -1);
    EXPECT_EQ(gray_level(1, 1), 1);
    EXPECT_EQ(gray_level(1, 0), 3);

    for (int level : {-3, -1, 1, 3}) {
        int msb = -1;
        int lsb = -1;
        EXPECT_TRUE(gray_bits(level, msb, lsb));
        EXPECT_EQ(gray_level(msb, lsb), level);
    }
    int msb = 0;
    int lsb = 0;
    EXPECT_FALSE(gray_bits(0, msb, lsb));
    EXPECT_FALSE(gray_bits(2, msb, lsb));
    EXPECT_FALSE(gray_bits(-2, msb, lsb));
}

TEST(Pattern, LevelsAndPwl)
{
    Settings settings;
    settings.seed = 0x7f;
    settings.symbols = 5;
    EXPECT_EQ(make_pattern(settings).levels, std::vector<int>({1, 1, 1, 3, -3}));

    settings.seed = 0x2b;
    settings.symbols = 40;
    settings.rate = 15.5e9;
    settings.start = 1.3e-9;
    settings.shift = -0.3;
    const Pattern pattern = make_pattern(settings);
    const auto [positive, negative] = make_pwl(settings, pattern);
    const double ui = 1.0 / settings.rate;
    double worst = 0.0;
    double worst_cm = 0.0;
    for (std::size_t k = 0; k < pattern.levels.size(); ++k) {
        const double t = settings.start + (k + settings.shift) * ui + 0.5 * ui;
        const double vp = pwl_value(positive, t);
        const double vn = pwl_value(negative, t);
        worst = std::fmax(worst, std::fabs((vp - vn) - 0.4 * pattern.levels[k] / 3.0));
        worst_cm = std::fmax(worst_cm, std::fabs(0.5 * (vp + vn) - 0.35));
    }
    EXPECT_LT(worst, 1e-9) << "mid-symbol differential is the level times 133.3 mV";
    EXPECT_LT(worst_cm, 1e-9) << "mid-symbol common mode is 0.35 V";

    // quiet until the first edge, which is halfway 12.5 ps after it starts
    const double first = settings.start + settings.shift * ui;
    for (int k = 0; k <= 100; ++k) {
        const double t = first * k / 100.0;
        ASSERT_NEAR(pwl_value(positive, t), 0.35, 1e-12);
        ASSERT_NEAR(pwl_value(negative, t), 0.35, 1e-12);
    }
    const double edge_mid = pwl_value(positive, first + 12.5e-12) - pwl_value(negative, first + 12.5e-12);
    EXPECT_NEAR(edge_mid, 0.5 * 0.4 * pattern.levels[0] / 3.0, 1e-9);

    // three copies on one grid
    settings.repeat = 3;
    const Pattern repeated = make_pattern(settings);
    ASSERT_EQ(repeated.levels.size(), 120u);
    EXPECT_EQ(repeated.bits.size(), 240u);
    for (int k = 0; k < 40; ++k) {
        EXPECT_EQ(repeated.levels[k], repeated.levels[k + 40]);
        EXPECT_EQ(repeated.levels[k], repeated.levels[k + 80]);
    }
    EXPECT_NEAR(repeated.starts[80], first + 80 * ui, 1e-15);
}

TEST(PrbsSource, WritesSourcesBitsAndLevels)
{
    const std::string out = scratch_dir() + "/source.sp";
    const std::string bits = scratch_dir() + "/bits.txt";
    const std::string levels = scratch_dir() + "/levels.txt";
    const ToolRun run = run_tool("prbs_source", {"--seed", "0x7f", "--symbols", "30", "--repeat", "2", "--rate", "16",
                                                 "--start", "2e-9", "--shift", "0.25", "--out", out, "--bits", bits,
                                                 "--levels", levels});
    ASSERT_EQ(run.status, 0) << run.error;

    const Points positive = read_source(out, "Vsrcp");
    const Points negative = read_source(out, "Vsrcn");
    const auto symbol_rows = read_rows(levels);
    const auto bit_rows = read_rows(bits);
    ASSERT_EQ(symbol_rows.size(), 60u);
    ASSERT_EQ(bit_rows.size(), 120u);
    ASSERT_FALSE(positive.empty());
    ASSERT_EQ(positive.size(), negative.size());

    // PWL at mid-symbol against the level file
    const double ui = 62.5e-12;
    for (std::size_t k = 0; k < symbol_rows.size(); ++k) {
        const double start = symbol_rows[k][2];
        EXPECT_NEAR(start, 2e-9 + (k + 0.25) * ui, 1e-15) << "symbol " << k;
        const double t = start + 0.5 * ui;
        EXPECT_NEAR(pwl_value(positive, t) - pwl_value(negative, t), 0.4 * symbol_rows[k][1] / 3.0, 1e-6)
            << "symbol " << k;
    }

    // bit pairs Gray-decode to the levels
    for (std::size_t k = 0; k < 60; ++k)
        EXPECT_EQ(gray_level(int(bit_rows[2 * k][0]), int(bit_rows[2 * k + 1][0])), int(symbol_rows[k][1]))
            << "symbol " << k;

    // 0 V differential before the start
    for (int k = 0; k <= 50; ++k) {
        const double t = (2e-9 + 0.25 * ui) * k / 50.0;
        ASSERT_NEAR(pwl_value(positive, t) - pwl_value(negative, t), 0.0, 1e-12);
    }
}

TEST(PrbsSource, RejectsBadArguments)
{
    const std::vector<std::string> bad{
        "",
        "--seed",
        "--seed 0",
        "--seed 128",
        "--seed abc",
        "--seed 12x",
        "--seed 5 --rate -16",
        "--seed 5 --rate fast",
        "--seed 5 --rate 45",
        "--seed 5 --symbols 0",
        "--seed 5 --repeat 0",
        "--seed 5 --start -1e-9",
        "--seed 5 --shift -2",
        "--seed 5 --shift",
        "--seed 5 --speed 16",
    };
    for (const std::string& arguments : bad)
        EXPECT_NE(run_tool("prbs_source", words(arguments)).status, 0) << "'" << arguments << "'";
    const ToolRun good = run_tool("prbs_source", words("--seed 5 --start 1e-9 --shift -0.5"));
    EXPECT_EQ(good.status, 0) << good.error;
}
