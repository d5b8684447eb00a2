// Package trace line model
#pragma once

#include <cmath>
#include <complex>
#include <cstdio>
#include <string>
#include <vector>

namespace channel {

using Complex = std::complex<double>;

constexpr double pi = 3.14159265358979323846;

struct SkinBranch {
    double resistance;
    double inductance;
};

struct DielectricBranch {
    double resistance;
    double capacitance;
};

// Values are totals for the whole trace of one side, not per metre.
struct Trace {
    double impedance = 50.0;
    double delay = 60e-12;
    double dc_resistance = 1.5;
    double inductance = 0.0;
    double capacitance = 0.0;
    std::vector<SkinBranch> skin;
    std::vector<DielectricBranch> dielectric;
};

struct Abcd {
    Complex a, b, c, d;
};

inline Abcd operator*(const Abcd &x, const Abcd &y)
{
    return {x.a * y.a + x.b * y.c, x.a * y.b + x.b * y.d,
            x.c * y.a + x.d * y.c, x.c * y.b + x.d * y.d};
}

inline Abcd series(Complex z) { return {1.0, z, 0.0, 1.0}; }
inline Abcd shunt(Complex y) { return {1.0, 0.0, y, 1.0}; }

inline Complex series_impedance(const Trace &trace, double frequency)
{
    Complex jw(0.0, 2.0 * pi * frequency);
    Complex z = trace.dc_resistance + jw * trace.inductance;
    for (const SkinBranch &branch : trace.skin)
        z += branch.resistance * jw * branch.inductance / (branch.resistance + jw * branch.inductance);
    return z;
}

inline Complex shunt_admittance(const Trace &trace, double frequency)
{
    Complex jw(0.0, 2.0 * pi * frequency);
    Complex y = jw * trace.capacitance;
    for (const DielectricBranch &branch : trace.dielectric)
        y += jw * branch.capacitance / (1.0 + jw * branch.resistance * branch.capacitance);
    return y;
}

// Distributed line. cosh(g) and sinh(g)/g are even in g, so the root's branch does not matter.
inline Abcd line_abcd(const Trace &trace, double frequency)
{
    Complex z = series_impedance(trace, frequency);
    Complex y = shunt_admittance(trace, frequency);
    Complex g = std::sqrt(z * y);
    Complex sinhc = std::abs(g) < 1e-4 ? 1.0 + g * g / 6.0 : std::sinh(g) / g;
    return {std::cosh(g), z * sinhc, y * sinhc, std::cosh(g)};
}

// Lumped ladder of T sections, the same network that the SPICE writer emits
inline Abcd ladder_abcd(const Trace &trace, int sections, double frequency)
{
    Complex z = series_impedance(trace, frequency) / double(sections);
    Complex y = shunt_admittance(trace, frequency) / double(sections);
    Abcd section = series(z / 2.0) * shunt(y) * series(z / 2.0);
    Abcd total = shunt(0.0);
    for (int i = 0; i < sections; ++i)
        total = total * section;
    return total;
}

// Two-port between equal resistive terminations, pad capacitance at each end
inline Complex s21(const Abcd &network, double frequency, double pad, double termination = 50.0)
{
    Complex pad_admittance(0.0, 2.0 * pi * frequency * pad);
    Abcd total = shunt(pad_admittance) * network * shunt(pad_admittance);
    return 2.0 / (total.a + total.b / termination + total.c * termination + total.d);
}

inline double db(Complex value) { return 20.0 * std::log10(std::abs(value)); }

struct Design {
    double impedance = 50.0;
    double delay = 60e-12;
    double dc_resistance = 1.5;
    double loss_tangent = 0.02;
    double pad = 150e-15;
    double target_db = -6.0;
    double target_frequency = 8e9;
    std::vector<double> skin_corners{0.5e9, 2e9, 8e9, 32e9};
    std::vector<double> dielectric_corners{2e9, 8e9, 32e9};
};

// Build the branch network for a skin resistance of skin_ohms at 1 GHz.
// The skin branches step the resistance up as sqrt(f), the dielectric ones the conductance as f.
inline Trace build_trace(const Design &design, double skin_ohms, double inductance, double capacitance)
{
    Trace trace;
    trace.impedance = design.impedance;
    trace.delay = design.delay;
    trace.dc_resistance = design.dc_resistance;
    trace.inductance = inductance;
    trace.capacitance = capacitance;

    double previous = 0.0;
    for (double corner : design.skin_corners) {
        double step = skin_ohms * (std::sqrt(corner / 1e9) - std::sqrt(previous / 1e9));
        trace.skin.push_back({step, step / (2.0 * pi * corner)});
        previous = corner;
    }

    double nominal = design.delay / design.impedance;
    previous = 0.0;
    for (double corner : design.dielectric_corners) {
        double conductance = 2.0 * pi * (corner - previous) * nominal * design.loss_tangent;
        double resistance = 1.0 / conductance;
        trace.dielectric.push_back({resistance, 1.0 / (2.0 * pi * corner * resistance)});
        previous = corner;
    }
    return trace;
}

inline double line_loss_db(const Trace &trace, double frequency, double pad)
{
    return db(s21(line_abcd(trace, frequency), frequency, pad));
}

inline double ladder_loss_db(const Trace &trace, int sections, double frequency, double pad)
{
    return db(s21(ladder_abcd(trace, sections, frequency), frequency, pad));
}

inline Complex characteristic_impedance(const Trace &trace, double frequency)
{
    return std::sqrt(series_impedance(trace, frequency) / shunt_admittance(trace, frequency));
}

inline double phase_delay(const Trace &trace, double frequency)
{
    Complex g = std::sqrt(series_impedance(trace, frequency) * shunt_admittance(trace, frequency));
    return std::fabs(g.imag()) / (2.0 * pi * frequency);
}

// Fit the skin resistance to the target loss, and the outer L and C so that the
// impedance magnitude and the phase delay hold their nominal values at the target frequency.
// The skin branches add internal inductance, so L must drop below z0 * delay.
inline Trace design_trace(const Design &design)
{
    double inductance = design.impedance * design.delay;
    double capacitance = design.delay / design.impedance;
    double skin_ohms = 0.0;
    for (int pass = 0; pass < 40; ++pass) {
        double low = 0.0, high = 200.0;
        for (int i = 0; i < 60; ++i) {
            double middle = 0.5 * (low + high);
            Trace trial = build_trace(design, middle, inductance, capacitance);
            if (line_loss_db(trial, design.target_frequency, design.pad) > design.target_db)
                low = middle;
            else
                high = middle;
        }
        skin_ohms = 0.5 * (low + high);

        Trace trial = build_trace(design, skin_ohms, inductance, capacitance);
        double impedance_ratio = design.impedance / std::abs(characteristic_impedance(trial, design.target_frequency));
        double delay_ratio = design.delay / phase_delay(trial, design.target_frequency);
        inductance *= impedance_ratio * delay_ratio;
        capacitance *= delay_ratio / impedance_ratio;
    }
    return build_trace(design, skin_ohms, inductance, capacitance);
}

inline double largest_ladder_error_db(const Trace &trace, int sections, double pad, double fmax)
{
    double worst = 0.0;
    for (int i = 1; i <= 400; ++i) {
        double f = fmax * i / 400.0;
        worst = std::fmax(worst, std::fabs(ladder_loss_db(trace, sections, f, pad) - line_loss_db(trace, f, pad)));
    }
    return worst;
}

// Smallest section count whose ladder stays within tolerance of the line to fmax
inline int choose_sections(const Trace &trace, double pad, double fmax, double tolerance)
{
    for (int sections = 4; sections <= 200; ++sections)
        if (largest_ladder_error_db(trace, sections, pad, fmax) <= tolerance)
            return sections;
    return -1;
}

// Write one side's ladder. Node 0 is the reference of every shunt arm.
// Half arms at both ends make each section a symmetric T, as in ladder_abcd.
inline void write_side(std::FILE *file, const Trace &trace, int sections, const std::string &side,
                       const std::string &input, const std::string &output)
{
    std::vector<std::string> nodes{input};
    for (int i = 1; i <= sections; ++i)
        nodes.push_back(side + std::to_string(i));
    nodes.push_back(output);

    // Series arms
    for (int arm = 0; arm <= sections; ++arm) {
        double share = (arm == 0 || arm == sections) ? 0.5 / sections : 1.0 / sections;
        std::string tag = side + "a" + std::to_string(arm);
        std::string last = nodes[arm + 1];
        std::string first = tag + "r";
        std::string next = trace.skin.empty() ? last : tag + "l";
        std::fprintf(file, "R%s %s %s %.8g\n", tag.c_str(), nodes[arm].c_str(), first.c_str(),
                     trace.dc_resistance * share);
        std::fprintf(file, "L%s %s %s %.8g\n", tag.c_str(), first.c_str(), next.c_str(),
                     trace.inductance * share);
        for (std::size_t k = 0; k < trace.skin.size(); ++k) {
            std::string after = k + 1 == trace.skin.size() ? last : tag + "s" + std::to_string(k);
            std::fprintf(file, "R%ss%zu %s %s %.8g\n", tag.c_str(), k, next.c_str(), after.c_str(),
                         trace.skin[k].resistance * share);
            std::fprintf(file, "L%ss%zu %s %s %.8g\n", tag.c_str(), k, next.c_str(), after.c_str(),
                         trace.skin[k].inductance * share);
            next = after;
        }
    }

    // Shunt arms
    for (int i = 1; i <= sections; ++i) {
        double share = 1.0 / sections;
        std::string tag = side + "g" + std::to_string(i);
        std::fprintf(file, "C%s %s 0 %.8g\n", tag.c_str(), nodes[i].c_str(), trace.capacitance * share);
        for (std::size_t k = 0; k < trace.dielectric.size(); ++k) {
            std::string middle = tag + "d" + std::to_string(k);
            std::fprintf(file, "R%sd%zu %s %s %.8g\n", tag.c_str(), k, nodes[i].c_str(), middle.c_str(),
                         trace.dielectric[k].resistance / share);
            std::fprintf(file, "C%sd%zu %s 0 %.8g\n", tag.c_str(), k, middle.c_str(),
                         trace.dielectric[k].capacitance * share);
        }
    }
}

} // namespace channel
