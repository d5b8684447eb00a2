// Channel model unit tests

#include "../../src/channel/line_model.h"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <regex>
#include <sstream>
#include <string>
#include <vector>

using namespace channel;
namespace fs = std::filesystem;

namespace {

int passed = 0, failed = 0;
std::string bin = "build/bin";
fs::path scratch = "build/unit/channel";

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

std::string number(double value)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

int run(const std::string &tool, const std::string &arguments)
{
    std::string command = bin + "/" + tool + " " + arguments + " > /dev/null 2>&1";
    return std::system(command.c_str());
}

Trace lossless(double delay)
{
    Trace trace;
    trace.delay = delay;
    trace.dc_resistance = 0.0;
    trace.inductance = 50.0 * delay;
    trace.capacitance = delay / 50.0;
    return trace;
}

// Matched lossless line between two shunt caps, from the scattering parameters of each part
Complex pads_only(double frequency, double delay, double pad)
{
    Complex y(0.0, 2.0 * pi * frequency * pad * 50.0);
    Complex through = 2.0 / (2.0 + y), reflect = -y / (2.0 + y);
    Complex line = std::polar(1.0, -2.0 * pi * frequency * delay);
    return through * line * through / (1.0 - reflect * reflect * line * line);
}

void test_lossless()
{
    std::printf("lossless line\n");
    Trace trace = lossless(60e-12);
    double worst = 0.0;
    for (double f = 0.5e9; f <= 32e9; f += 0.5e9)
        worst = std::fmax(worst, std::fabs(line_loss_db(trace, f, 0.0)));
    check("no pads: 0 dB to 32 GHz", worst < 1e-9, number(worst));

    worst = 0.0;
    double worst_phase = 0.0;
    for (double f = 0.5e9; f <= 32e9; f += 0.5e9) {
        Complex line = s21(line_abcd(trace, f), f, 150e-15);
        Complex expected = pads_only(f, 60e-12, 150e-15);
        worst = std::fmax(worst, std::fabs(db(line) - db(expected)));
        worst_phase = std::fmax(worst_phase, std::abs(line / expected - 1.0));
    }
    check("with pads: loss equals the pad-only closed form", worst < 1e-9, number(worst));
    check("with pads: phase equals the pad-only closed form", worst_phase < 1e-9, number(worst_phase));

    double pad_loss = line_loss_db(trace, 8e9, 150e-15);
    double half_pad_loss = db(pads_only(8e9, 60e-12, 75e-15));
    check("pads alone cost 0.2..1 dB at 8 GHz", pad_loss < -0.2 && pad_loss > -1.0, number(pad_loss));
    check("half the pad differs by more than 0.1 dB", std::fabs(pad_loss - half_pad_loss) > 0.1);

    Abcd abcd = line_abcd(trace, 4e9);
    double theta = 2.0 * pi * 4e9 * 60e-12;
    check("lossless ABCD is cos, j Z0 sin",
          std::abs(abcd.a - std::cos(theta)) < 1e-12 && std::abs(abcd.b - Complex(0.0, 50.0 * std::sin(theta))) < 1e-9);
}

void test_branches()
{
    std::printf("branch network\n");
    Design design;
    Trace trace = design_trace(design);
    double r_dc = series_impedance(trace, 0.0).real();
    double r_1g = series_impedance(trace, 1e9).real();
    double r_8g = series_impedance(trace, 8e9).real();
    double r_16g = series_impedance(trace, 16e9).real();
    check("series R at DC is the DC resistance", std::fabs(r_dc - 1.5) < 1e-12, number(r_dc));
    check("series R rises with frequency", r_1g > r_dc && r_8g > r_1g && r_16g > r_8g);
    check("series R grows about as sqrt(f) from 2 to 8 GHz",
          std::fabs((r_8g - r_dc) / (series_impedance(trace, 2e9).real() - r_dc) - 2.0) < 0.3,
          number((r_8g - r_dc) / (series_impedance(trace, 2e9).real() - r_dc)));
    double g_0 = shunt_admittance(trace, 0.0).real();
    double g_2 = shunt_admittance(trace, 2e9).real();
    double g_8 = shunt_admittance(trace, 8e9).real();
    check("shunt G is zero at DC", std::fabs(g_0) < 1e-18);
    check("shunt G grows about as f from 2 to 8 GHz", std::fabs(g_8 / g_2 - 4.0) < 0.8, number(g_8 / g_2));
    bool skin_corners = trace.skin.size() == design.skin_corners.size();
    for (std::size_t k = 0; skin_corners && k < trace.skin.size(); ++k) {
        double corner = trace.skin[k].resistance / (2.0 * pi * trace.skin[k].inductance);
        skin_corners = std::fabs(corner / design.skin_corners[k] - 1.0) < 1e-9;
    }
    check("skin branch corners at 0.5, 2, 8, 32 GHz", skin_corners);
    bool dielectric_corners = trace.dielectric.size() == design.dielectric_corners.size();
    for (std::size_t k = 0; dielectric_corners && k < trace.dielectric.size(); ++k) {
        double corner = 1.0 / (2.0 * pi * trace.dielectric[k].resistance * trace.dielectric[k].capacitance);
        dielectric_corners = std::fabs(corner / design.dielectric_corners[k] - 1.0) < 1e-9;
    }
    check("dielectric branch corners at 2, 8, 32 GHz", dielectric_corners);
    double tangent = shunt_admittance(trace, 8e9).real() / (2.0 * pi * 8e9 * 60e-12 / 50.0);
    check("loss tangent at 8 GHz near 0.02", tangent > 0.015 && tangent < 0.025, number(tangent));
    check("every branch value positive", [&] {
        for (auto &branch : trace.skin)
            if (branch.resistance <= 0 || branch.inductance <= 0)
                return false;
        for (auto &branch : trace.dielectric)
            if (branch.resistance <= 0 || branch.capacitance <= 0)
                return false;
        return trace.inductance > 0 && trace.capacitance > 0;
    }());
}

void test_design()
{
    std::printf("designed trace\n");
    Design design;
    Trace trace = design_trace(design);
    double loss = line_loss_db(trace, 8e9, 150e-15);
    check("SDD21 at 8 GHz with pads is -6.00 dB", std::fabs(loss + 6.0) < 0.01, number(loss));
    double z0 = std::abs(characteristic_impedance(trace, 8e9));
    check("|Zc| at 8 GHz is 50 ohm", std::fabs(z0 - 50.0) < 0.05, number(z0));
    double delay = phase_delay(trace, 8e9);
    check("phase delay at 8 GHz is 60 ps", std::fabs(delay - 60e-12) < 0.05e-12, number(delay));
    double dc = std::abs(s21(line_abcd(trace, 0.0), 0.0, 150e-15));
    check("DC S21 is 100 / (100 + Rdc)", std::fabs(dc - 100.0 / 101.5) < 1e-12, number(dc));
    double trace_only = line_loss_db(trace, 8e9, 0.0);
    check("trace alone loses less than with pads", trace_only > loss + 0.2, number(trace_only));

    int sections = choose_sections(trace, 150e-15, 16e9, 0.1);
    check("ladder of 10..40 sections within 0.1 dB to 16 GHz", sections >= 10 && sections <= 40,
          std::to_string(sections));
    check("ladder of a quarter the sections misses", largest_ladder_error_db(trace, sections / 4, 150e-15, 16e9) > 0.1);
    double low = std::fabs(ladder_loss_db(trace, sections, 1e9, 150e-15) - line_loss_db(trace, 1e9, 150e-15));
    check("ladder within 0.005 dB at 1 GHz", low < 0.005, number(low));
}

// Sum the values of elements whose name matches a pattern
double total(const std::vector<std::pair<std::string, double>> &elements, const std::string &pattern)
{
    std::regex match(pattern);
    double sum = 0.0;
    for (auto &[name, value] : elements)
        if (std::regex_match(name, match))
            sum += value;
    return sum;
}

void test_generator()
{
    std::printf("channel_gen output\n");
    fs::create_directories(scratch);
    fs::path out = scratch / "trace.sp", csv = scratch / "loss.csv";
    check("good call exits 0", run("channel_gen", "--out " + out.string() + " --csv " + csv.string()) == 0);

    std::ifstream input(out);
    std::string line;
    std::vector<std::pair<std::string, double>> elements;
    bool header = false, ends = false;
    while (std::getline(input, line)) {
        if (line == ".subckt channel_trace inp inn outp outn")
            header = true;
        if (line == ".ends channel_trace")
            ends = true;
        if (line.empty() || line[0] == '*' || line[0] == '.')
            continue;
        std::istringstream fields(line);
        std::string name, a, b;
        double value = 0.0;
        fields >> name >> a >> b >> value;
        elements.push_back({name, value});
    }
    check("subcircuit header and end", header && ends);

    Design design;
    Trace trace = design_trace(design);
    double r = total(elements, "Rpa[0-9]+"), l = total(elements, "Lpa[0-9]+"), c = total(elements, "Cpg[0-9]+");
    check("p side DC resistance sums to 1.5 ohm", std::fabs(r - 1.5) < 1e-6, number(r));
    check("p side outer inductance sums to the design", std::fabs(l / trace.inductance - 1.0) < 1e-6, number(l));
    check("p side capacitance sums to the design", std::fabs(c / trace.capacitance - 1.0) < 1e-6, number(c));
    double rn = total(elements, "Rna[0-9]+"), cn = total(elements, "Cng[0-9]+");
    check("n side matches p side", std::fabs(rn - r) < 1e-9 && std::fabs(cn - c) < 1e-21);
    double skin = total(elements, "Rpa[0-9]+s0");
    check("first skin branch sums to its design value", std::fabs(skin / trace.skin[0].resistance - 1.0) < 1e-6, number(skin));

    bool branches = true;
    for (std::size_t k = 0; k < trace.skin.size(); ++k) {
        std::string tag = std::to_string(k);
        double resistance = total(elements, "Rpa[0-9]+s" + tag), inductance = total(elements, "Lpa[0-9]+s" + tag);
        branches = branches && std::fabs(resistance / trace.skin[k].resistance - 1.0) < 1e-6 &&
                   std::fabs(inductance / trace.skin[k].inductance - 1.0) < 1e-6;
    }
    for (std::size_t k = 0; k < trace.dielectric.size(); ++k) {
        std::string tag = std::to_string(k);
        double conductance = 0.0;
        for (auto &[name, value] : elements)
            if (std::regex_match(name, std::regex("Rpg[0-9]+d" + tag)))
                conductance += 1.0 / value;
        double capacitance = total(elements, "Cpg[0-9]+d" + tag);
        branches = branches && std::fabs(conductance * trace.dielectric[k].resistance - 1.0) < 1e-6 &&
                   std::fabs(capacitance / trace.dielectric[k].capacitance - 1.0) < 1e-6;
    }
    check("every skin and dielectric branch sums to its design value", branches);

    std::ifstream table(csv);
    std::string row;
    double at_8g = 0.0;
    int rows = 0;
    std::getline(table, row);
    while (std::getline(table, row)) {
        ++rows;
        if (row.rfind("8.00,", 0) == 0)
            at_8g = std::stod(row.substr(5));
    }
    check("loss table has 320 rows and -6 dB at 8 GHz", rows == 320 && std::fabs(at_8g + 6.0) < 0.01, number(at_8g));
}

void test_bad_arguments()
{
    std::printf("tool arguments\n");
    std::string out = (scratch / "bad.sp").string();
    const std::vector<std::string> bad{"", "--out", "--csv x.csv", "--out " + out + " --sections",
                                       "--out " + out + " --sections 0", "--out " + out + " --sections ten",
                                       "--out " + out + " --length 3"};
    for (const std::string &arguments : bad)
        check("channel_gen rejects '" + arguments + "'", run("channel_gen", arguments) != 0);
    check("channel_gen refuses an unwritable path", run("channel_gen", "--out /nonexistent/dir/trace.sp") != 0);
    check("channel_check rejects an unknown option", run("channel_check", "--speed 3") != 0);
    check("channel_check rejects a missing trace", run("channel_check", "--trace /nonexistent/trace.sp") != 0);
}

} // namespace

int main(int argc, char **argv)
{
    if (argc > 1)
        bin = argv[1];

    test_lossless();
    test_branches();
    test_design();
    test_generator();
    test_bad_arguments();

    std::printf("%d passed, %d failed\n", passed, failed);
    return failed ? 1 : 0;
}
