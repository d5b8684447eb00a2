// PRBS7 PAM4 source pattern
#pragma once

#include <cstdio>
#include <string>
#include <utility>
#include <vector>

namespace source {

// Fibonacci LFSR for x^7 + x^6 + 1. The output is the state's MSB, so the
// first seven bits are the seed itself, MSB first.
class Prbs7 {
public:
    explicit Prbs7(unsigned seed) : state_(seed & 0x7f) {}

    int next()
    {
        int out = (state_ >> 6) & 1;
        int feedback = ((state_ >> 6) ^ (state_ >> 5)) & 1;
        state_ = ((state_ << 1) | feedback) & 0x7f;
        return out;
    }

    unsigned state() const { return state_; }

private:
    unsigned state_;
};

// Gray map, first bit is the MSB
inline int gray_level(int msb, int lsb)
{
    static const int levels[4] = {-3, -1, 3, 1};
    return levels[(msb & 1) * 2 + (lsb & 1)];
}

inline bool gray_bits(int level, int &msb, int &lsb)
{
    switch (level) {
    case -3: msb = 0; lsb = 0; return true;
    case -1: msb = 0; lsb = 1; return true;
    case 1: msb = 1; lsb = 1; return true;
    case 3: msb = 1; lsb = 0; return true;
    default: return false;
    }
}

struct Settings {
    unsigned seed = 0;
    int symbols = 127;
    int repeat = 1;
    double rate = 16e9;
    double start = 0.0;
    double shift = 0.0;
    double common_mode = 0.35;
    double outer = 0.4;
    double ramp = 25e-12;
};

struct Pattern {
    std::vector<int> bits;
    std::vector<int> levels;
    std::vector<double> starts;
};

inline double unit_interval(const Settings &settings) { return 1.0 / settings.rate; }

// Symbol k begins its edge at start + (k + shift) UI. Repeats send the same symbols again.
inline Pattern make_pattern(const Settings &settings)
{
    Pattern pattern;
    Prbs7 prbs(settings.seed);
    std::vector<int> bits, levels;
    for (int k = 0; k < settings.symbols; ++k) {
        int msb = prbs.next();
        int lsb = prbs.next();
        bits.push_back(msb);
        bits.push_back(lsb);
        levels.push_back(gray_level(msb, lsb));
    }

    double ui = unit_interval(settings);
    for (int copy = 0; copy < settings.repeat; ++copy) {
        pattern.bits.insert(pattern.bits.end(), bits.begin(), bits.end());
        for (int k = 0; k < settings.symbols; ++k) {
            int index = copy * settings.symbols + k;
            pattern.levels.push_back(levels[k]);
            pattern.starts.push_back(settings.start + (index + settings.shift) * ui);
        }
    }
    return pattern;
}

using Points = std::vector<std::pair<double, double>>;

// Open-circuit differential voltage of a level, outer levels at +-outer
inline double differential(const Settings &settings, int level) { return settings.outer * level / 3.0; }

// Build the p and n PWL corners. Both sides sit at the common mode until the first edge.
inline std::pair<Points, Points> make_pwl(const Settings &settings, const Pattern &pattern)
{
    Points positive, negative;
    double cm = settings.common_mode;
    if (pattern.starts.empty() || pattern.starts.front() > 0.0) {
        positive.push_back({0.0, cm});
        negative.push_back({0.0, cm});
    }

    double previous = 0.0;
    for (std::size_t k = 0; k < pattern.levels.size(); ++k) {
        double now = differential(settings, pattern.levels[k]);
        double t = pattern.starts[k];
        positive.push_back({t, cm + previous / 2});
        negative.push_back({t, cm - previous / 2});
        positive.push_back({t + settings.ramp, cm + now / 2});
        negative.push_back({t + settings.ramp, cm - now / 2});
        previous = now;
    }
    return {positive, negative};
}

// Linear interpolation of PWL corners, held flat outside them
inline double pwl_value(const Points &points, double t)
{
    if (points.empty())
        return 0.0;
    if (t <= points.front().first)
        return points.front().second;
    for (std::size_t i = 1; i < points.size(); ++i) {
        if (t <= points[i].first) {
            double t0 = points[i - 1].first, t1 = points[i].first;
            double share = t1 > t0 ? (t - t0) / (t1 - t0) : 1.0;
            return points[i - 1].second + share * (points[i].second - points[i - 1].second);
        }
    }
    return points.back().second;
}

inline void write_source(std::FILE *file, const std::string &name, const std::string &node, const Points &points)
{
    std::fprintf(file, "%s %s 0 PWL(", name.c_str(), node.c_str());
    for (std::size_t i = 0; i < points.size(); ++i) {
        if (i % 4 == 0)
            std::fprintf(file, "\n+");
        std::fprintf(file, " %.12g %.6g", points[i].first, points[i].second);
    }
    std::fprintf(file, ")\n");
}

} // namespace source
