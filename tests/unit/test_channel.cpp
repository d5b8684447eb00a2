// Channel model tests
#include "channel/line_model.h"
#include "tool_run.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <fstream>
#include <regex>
#include <sstream>
#include <string>
#include <vector>

using namespace channel;
using unit::run_tool;
using unit::scratch_dir;
using unit::words;

namespace {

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
    const Complex y(0.0, 2.0 * pi * frequency * pad * 50.0);
    const Complex through = 2.0 / (2.0 + y);
    const Complex reflect = -y / (2.0 + y);
    const Complex line = std::polar(1.0, -2.0 * pi * frequency * delay);
    return through * line * through / (1.0 - reflect * reflect * line * line);
}

// Sum of the values of elements whose name matches a pattern
double total(const std::vector<std::pair<std::string, double>>& elements, const std::string& pattern)
{
    const std::regex match(pattern);
    double sum = 0.0;
    for (const auto& [name, value] : elements)
        if (std::regex_match(name, match))
            sum += value;
    return sum;
}

}

TEST(LosslessLine, MatchesClosedForms)
{
    const Trace trace = lossless(60e-12);
    for (double f = 0.5e9; f <= 32e9; f += 0.5e9)
        ASSERT_NEAR(line_loss_db(trace, f, 0.0), 0.0, 1e-9) << "no pads, " << f * 1e-9 << " GHz";

    for (double f = 0.5e9; f <= 32e9; f += 0.5e9) {
        const Complex line = s21(line_abcd(trace, f), f, 150e-15);
        const Complex expected = pads_only(f, 60e-12, 150e-15);
        ASSERT_NEAR(db(line), db(expected), 1e-9) << "loss with pads, " << f * 1e-9 << " GHz";
        ASSERT_LT(std::abs(line / expected - 1.0), 1e-9) << "phase with pads, " << f * 1e-9 << " GHz";
    }

    // pads alone cost 0.2 to 1 dB at 8 GHz, and half the pad differs by more than 0.1 dB
    const double pad_loss = line_loss_db(trace, 8e9, 150e-15);
    EXPECT_LT(pad_loss, -0.2);
    EXPECT_GT(pad_loss, -1.0);
    EXPECT_GT(std::fabs(pad_loss - db(pads_only(8e9, 60e-12, 75e-15))), 0.1);

    // ABCD is cos and j Z0 sin
    const Abcd abcd = line_abcd(trace, 4e9);
    const double theta = 2.0 * pi * 4e9 * 60e-12;
    EXPECT_LT(std::abs(abcd.a - std::cos(theta)), 1e-12);
    EXPECT_LT(std::abs(abcd.b - Complex(0.0, 50.0 * std::sin(theta))), 1e-9);
}

TEST(BranchNetwork, SkinAndDielectricLoss)
{
    const Design design;
    const Trace trace = design_trace(design);
    const double r_dc = series_impedance(trace, 0.0).real();
    const double r_1g = series_impedance(trace, 1e9).real();
    const double r_2g = series_impedance(trace, 2e9).real();
    const double r_8g = series_impedance(trace, 8e9).real();
    const double r_16g = series_impedance(trace, 16e9).real();
    EXPECT_NEAR(r_dc, 1.5, 1e-12);
    EXPECT_GT(r_1g, r_dc);
    EXPECT_GT(r_8g, r_1g);
    EXPECT_GT(r_16g, r_8g);
    EXPECT_NEAR((r_8g - r_dc) / (r_2g - r_dc), 2.0, 0.3) << "series R grows about as sqrt(f)";

    EXPECT_NEAR(shunt_admittance(trace, 0.0).real(), 0.0, 1e-18);
    EXPECT_NEAR(shunt_admittance(trace, 8e9).real() / shunt_admittance(trace, 2e9).real(), 4.0, 0.8)
        << "shunt G grows about as f";

    // branch corners at 0.5, 2, 8, 32 GHz (skin) and 2, 8, 32 GHz (dielectric)
    ASSERT_EQ(trace.skin.size(), design.skin_corners.size());
    for (std::size_t k = 0; k < trace.skin.size(); ++k)
        EXPECT_NEAR(trace.skin[k].resistance / (2.0 * pi * trace.skin[k].inductance) / design.skin_corners[k], 1.0,
                    1e-9);
    ASSERT_EQ(trace.dielectric.size(), design.dielectric_corners.size());
    for (std::size_t k = 0; k < trace.dielectric.size(); ++k)
        EXPECT_NEAR(1.0 / (2.0 * pi * trace.dielectric[k].resistance * trace.dielectric[k].capacitance)
                        / design.dielectric_corners[k],
                    1.0, 1e-9);

    const double tangent = shunt_admittance(trace, 8e9).real() / (2.0 * pi * 8e9 * 60e-12 / 50.0);
    EXPECT_GT(tangent, 0.015);
    EXPECT_LT(tangent, 0.025);

    for (const auto& branch : trace.skin) {
        EXPECT_GT(branch.resistance, 0);
        EXPECT_GT(branch.inductance, 0);
    }
    for (const auto& branch : trace.dielectric) {
        EXPECT_GT(branch.resistance, 0);
        EXPECT_GT(branch.capacitance, 0);
    }
    EXPECT_GT(trace.inductance, 0);
    EXPECT_GT(trace.capacitance, 0);
}

TEST(DesignedTrace, LossImpedanceAndDelay)
{
    const Design design;
    const Trace trace = design_trace(design);
    const double loss = line_loss_db(trace, 8e9, 150e-15);
    EXPECT_NEAR(loss, -6.0, 0.01) << "SDD21 at 8 GHz with pads";
    EXPECT_NEAR(std::abs(characteristic_impedance(trace, 8e9)), 50.0, 0.05);
    EXPECT_NEAR(phase_delay(trace, 8e9), 60e-12, 0.05e-12);
    EXPECT_NEAR(std::abs(s21(line_abcd(trace, 0.0), 0.0, 150e-15)), 100.0 / 101.5, 1e-12) << "DC S21";
    EXPECT_GT(line_loss_db(trace, 8e9, 0.0), loss + 0.2) << "trace alone loses less than with pads";

    // ladder sections
    const int sections = choose_sections(trace, 150e-15, 16e9, 0.1);
    EXPECT_GE(sections, 10);
    EXPECT_LE(sections, 40);
    EXPECT_GT(largest_ladder_error_db(trace, sections / 4, 150e-15, 16e9), 0.1) << "a quarter of the sections misses";
    EXPECT_LT(std::fabs(ladder_loss_db(trace, sections, 1e9, 150e-15) - line_loss_db(trace, 1e9, 150e-15)), 0.005);
}

TEST(ChannelGen, WritesTheDesignedLadder)
{
    const std::string out = scratch_dir() + "/trace.sp";
    const std::string csv = scratch_dir() + "/loss.csv";
    const unit::ToolRun run = run_tool("channel_gen", {"--out", out, "--csv", csv});
    ASSERT_EQ(run.status, 0) << run.error;

    std::ifstream input(out);
    std::string line;
    std::vector<std::pair<std::string, double>> elements;
    bool header = false;
    bool ends = false;
    while (std::getline(input, line)) {
        header = header || line == ".subckt channel_trace inp inn outp outn";
        ends = ends || line == ".ends channel_trace";
        if (line.empty() || line[0] == '*' || line[0] == '.')
            continue;
        std::istringstream fields(line);
        std::string name;
        std::string a;
        std::string b;
        double value = 0.0;
        fields >> name >> a >> b >> value;
        elements.push_back({name, value});
    }
    EXPECT_TRUE(header);
    EXPECT_TRUE(ends);

    // element sums against the design
    const Design design;
    const Trace trace = design_trace(design);
    const double r = total(elements, "Rpa[0-9]+");
    const double c = total(elements, "Cpg[0-9]+");
    EXPECT_NEAR(r, 1.5, 1e-6) << "p side DC resistance";
    EXPECT_NEAR(total(elements, "Lpa[0-9]+") / trace.inductance, 1.0, 1e-6) << "p side outer inductance";
    EXPECT_NEAR(c / trace.capacitance, 1.0, 1e-6) << "p side capacitance";
    EXPECT_NEAR(total(elements, "Rna[0-9]+"), r, 1e-9) << "n side resistance";
    EXPECT_NEAR(total(elements, "Cng[0-9]+"), c, 1e-21) << "n side capacitance";
    EXPECT_NEAR(total(elements, "Rpa[0-9]+s0") / trace.skin[0].resistance, 1.0, 1e-6) << "first skin branch";

    for (std::size_t k = 0; k < trace.skin.size(); ++k) {
        const std::string tag = std::to_string(k);
        EXPECT_NEAR(total(elements, "Rpa[0-9]+s" + tag) / trace.skin[k].resistance, 1.0, 1e-6) << "skin R " << k;
        EXPECT_NEAR(total(elements, "Lpa[0-9]+s" + tag) / trace.skin[k].inductance, 1.0, 1e-6) << "skin L " << k;
    }
    for (std::size_t k = 0; k < trace.dielectric.size(); ++k) {
        const std::string tag = std::to_string(k);
        double conductance = 0.0;
        for (const auto& [name, value] : elements)
            if (std::regex_match(name, std::regex("Rpg[0-9]+d" + tag)))
                conductance += 1.0 / value;
        EXPECT_NEAR(conductance * trace.dielectric[k].resistance, 1.0, 1e-6) << "dielectric G " << k;
        EXPECT_NEAR(total(elements, "Cpg[0-9]+d" + tag) / trace.dielectric[k].capacitance, 1.0, 1e-6)
            << "dielectric C " << k;
    }

    // loss table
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
    EXPECT_EQ(rows, 320);
    EXPECT_NEAR(at_8g, -6.0, 0.01);
}

TEST(ChannelTools, RejectBadArguments)
{
    const std::string out = scratch_dir() + "/bad.sp";
    const std::vector<std::string> bad{"", "--out", "--csv x.csv", "--out " + out + " --sections",
                                       "--out " + out + " --sections 0", "--out " + out + " --sections ten",
                                       "--out " + out + " --length 3", "--out /nonexistent/dir/trace.sp"};
    for (const std::string& arguments : bad)
        EXPECT_NE(run_tool("channel_gen", words(arguments)).status, 0) << "channel_gen '" << arguments << "'";
    EXPECT_NE(run_tool("channel_check", {"--speed", "3"}).status, 0);
    EXPECT_NE(run_tool("channel_check", {"--trace", "/nonexistent/trace.sp"}).status, 0);
}
