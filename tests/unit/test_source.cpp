// PRBS source unit tests

#include "../../src/source/prbs.h"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <sstream>
#include <string>
#include <vector>

using namespace source;
namespace fs = std::filesystem;

namespace {

int passed = 0, failed = 0;
std::string bin = "build/bin";
fs::path scratch = "build/unit/source";

void check(const std::string &name, bool condition, const std::string &detail = "")
{
    if (condition) {
        ++passed;
        std::printf("  pass  %s\n", name.c_str());
    } else {
        ++failed;
        std::printf("  FAIL  %s %s\n", name.c_str(), detail.c_str());
    }
}

int run(const std::string &arguments)
{
    std::string command = bin + "/prbs_source " + arguments + " > /dev/null 2>&1";
    return std::system(command.c_str());
}

// Read one PWL source of a written file into corners
Points read_source(const fs::path &path, const std::string &name)
{
    std::ifstream input(path);
    std::string line, text;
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
    for (char &c : text)
        if (c == ')')
            c = ' ';
    Points points;
    std::istringstream fields(text);
    double t, v;
    while (fields >> t >> v)
        points.push_back({t, v});
    return points;
}

std::vector<std::vector<double>> read_rows(const fs::path &path)
{
    std::vector<std::vector<double>> rows;
    std::ifstream input(path);
    std::string line;
    while (std::getline(input, line)) {
        if (line.empty() || line[0] == '#')
            continue;
        std::istringstream fields(line);
        std::vector<double> row;
        double value;
        while (fields >> value)
            row.push_back(value);
        rows.push_back(row);
    }
    return rows;
}

void test_prbs_period()
{
    std::printf("prbs7 period\n");
    bool all_maximal = true;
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
        if (period != 127)
            all_maximal = false;
    }
    check("every seed returns after exactly 127 steps", all_maximal);

    Prbs7 prbs(0x7f);
    std::vector<int> bits;
    for (int i = 0; i < 254; ++i)
        bits.push_back(prbs.next());
    bool repeats = true;
    int ones = 0;
    for (int i = 0; i < 127; ++i) {
        repeats = repeats && bits[i] == bits[i + 127];
        ones += bits[i];
    }
    check("bit stream repeats after 127 bits", repeats);
    check("64 ones per period", ones == 64, std::to_string(ones));
}

void test_prbs_first_bits()
{
    std::printf("prbs7 first bits\n");
    // State 1111111 shifts out its seven ones while zeros feed in, then 1^0 feeds a one.
    const int expected[14] = {1, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0, 0, 1};
    Prbs7 prbs(0x7f);
    bool match = true;
    std::string got;
    for (int i = 0; i < 14; ++i) {
        int bit = prbs.next();
        got += char('0' + bit);
        match = match && bit == expected[i];
    }
    check("seed 0x7f gives 11111110000001", match, got);

    Prbs7 other(0x01);
    std::string low;
    for (int i = 0; i < 14; ++i)
        low += char('0' + other.next());
    check("seed 0x01 gives 00000010000011", low == "00000010000011", low);
}

void test_gray()
{
    std::printf("gray map\n");
    check("00 -> -3", gray_level(0, 0) == -3);
    check("01 -> -1", gray_level(0, 1) == -1);
    check("11 -> +1", gray_level(1, 1) == 1);
    check("10 -> +3", gray_level(1, 0) == 3);

    bool round_trip = true;
    for (int level : {-3, -1, 1, 3}) {
        int msb = -1, lsb = -1;
        round_trip = round_trip && gray_bits(level, msb, lsb) && gray_level(msb, lsb) == level;
    }
    check("levels map back to their bits", round_trip);
    int msb = 0, lsb = 0;
    check("level 0 and 2 are rejected", !gray_bits(0, msb, lsb) && !gray_bits(2, msb, lsb) && !gray_bits(-2, msb, lsb));
}

void test_pattern_levels()
{
    std::printf("pattern and PWL levels\n");
    Settings settings;
    settings.seed = 0x7f;
    settings.symbols = 5;
    Pattern pattern = make_pattern(settings);
    std::vector<int> expected{1, 1, 1, 3, -3};
    check("seed 0x7f symbols +1 +1 +1 +3 -3", pattern.levels == expected);

    settings.seed = 0x2b;
    settings.symbols = 40;
    settings.rate = 15.5e9;
    settings.start = 1.3e-9;
    settings.shift = -0.3;
    pattern = make_pattern(settings);
    auto [positive, negative] = make_pwl(settings, pattern);
    double ui = 1.0 / settings.rate;
    double worst = 0.0, worst_cm = 0.0;
    for (std::size_t k = 0; k < pattern.levels.size(); ++k) {
        double t = settings.start + (k + settings.shift) * ui + 0.5 * ui;
        double vp = pwl_value(positive, t), vn = pwl_value(negative, t);
        worst = std::fmax(worst, std::fabs((vp - vn) - 0.4 * pattern.levels[k] / 3.0));
        worst_cm = std::fmax(worst_cm, std::fabs(0.5 * (vp + vn) - 0.35));
    }
    check("mid-symbol differential equals level x 133.3 mV", worst < 1e-9, std::to_string(worst));
    check("mid-symbol common mode 0.35 V", worst_cm < 1e-9);

    double first = settings.start + settings.shift * ui;
    bool quiet = true;
    for (int i = 0; i <= 100; ++i) {
        double t = first * i / 100.0;
        quiet = quiet && std::fabs(pwl_value(positive, t) - 0.35) < 1e-12 && std::fabs(pwl_value(negative, t) - 0.35) < 1e-12;
    }
    check("both sides at 0.35 V until the first edge", quiet);
    double edge_mid = pwl_value(positive, first + 12.5e-12) - pwl_value(negative, first + 12.5e-12);
    check("first edge halfway 12.5 ps after it starts",
          std::fabs(edge_mid - 0.5 * 0.4 * pattern.levels[0] / 3.0) < 1e-9);

    settings.repeat = 3;
    Pattern repeated = make_pattern(settings);
    bool copies = repeated.levels.size() == 120 && repeated.bits.size() == 240;
    for (int k = 0; copies && k < 40; ++k)
        copies = repeated.levels[k] == repeated.levels[k + 40] && repeated.levels[k] == repeated.levels[k + 80];
    copies = copies && std::fabs(repeated.starts[80] - (first + 80 * ui)) < 1e-15;
    check("repeat 3 sends the pattern three times on the same grid", copies);
}

void test_tool_output()
{
    std::printf("prbs_source files\n");
    fs::create_directories(scratch);
    fs::path out = scratch / "source.sp", bits = scratch / "bits.txt", levels = scratch / "levels.txt";
    int status = run("--seed 0x7f --symbols 30 --repeat 2 --rate 16 --start 2e-9 --shift 0.25 --out " + out.string() +
                     " --bits " + bits.string() + " --levels " + levels.string());
    check("good call exits 0", status == 0);

    Points positive = read_source(out, "Vsrcp"), negative = read_source(out, "Vsrcn");
    auto symbol_rows = read_rows(levels);
    auto bit_rows = read_rows(bits);
    check("60 symbols and 120 bits written", symbol_rows.size() == 60 && bit_rows.size() == 120);

    bool levels_match = !positive.empty() && positive.size() == negative.size() && symbol_rows.size() == 60;
    double ui = 62.5e-12;
    for (std::size_t k = 0; levels_match && k < symbol_rows.size(); ++k) {
        double start = symbol_rows[k][2];
        double expected_start = 2e-9 + (k + 0.25) * ui;
        double t = start + 0.5 * ui;
        double diff = pwl_value(positive, t) - pwl_value(negative, t);
        levels_match = std::fabs(start - expected_start) < 1e-15 && std::fabs(diff - 0.4 * symbol_rows[k][1] / 3.0) < 1e-6;
    }
    check("file PWL at mid-symbol matches the level file", levels_match);

    bool bits_match = bit_rows.size() == 120;
    for (std::size_t k = 0; bits_match && k < 60; ++k)
        bits_match = gray_level(int(bit_rows[2 * k][0]), int(bit_rows[2 * k + 1][0])) == int(symbol_rows[k][1]);
    check("bit pairs Gray-decode to the levels", bits_match);

    bool held = !positive.empty();
    for (int i = 0; held && i <= 50; ++i) {
        double t = (2e-9 + 0.25 * ui) * i / 50.0;
        held = std::fabs(pwl_value(positive, t) - pwl_value(negative, t)) < 1e-12;
    }
    check("file holds 0 V differential before the start", held);
}

void test_bad_arguments()
{
    std::printf("prbs_source arguments\n");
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
    for (const std::string &arguments : bad)
        check("rejects '" + arguments + "'", run(arguments) != 0);
    check("accepts '--seed 5 --start 1e-9 --shift -0.5'", run("--seed 5 --start 1e-9 --shift -0.5") == 0);
}

} // namespace

int main(int argc, char **argv)
{
    if (argc > 1)
        bin = argv[1];

    test_prbs_period();
    test_prbs_first_bits();
    test_gray();
    test_pattern_levels();
    test_tool_output();
    test_bad_arguments();

    std::printf("%d passed, %d failed\n", passed, failed);
    return failed ? 1 : 0;
}
