// Synthetic waveforms for the measurement tests
#pragma once

#include "tool_run.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <functional>
#include <set>
#include <string>
#include <vector>

namespace unit {

struct Column {
    std::string name;
    std::function<double(double)> value;
};

// wrdata file with a time column in seconds
inline void write_wave(const std::string& path, const std::vector<double>& times_ps, const std::vector<Column>& columns)
{
    std::FILE* file = std::fopen(path.c_str(), "w");
    if (!file) {
        ADD_FAILURE() << "cannot write " << path;
        return;
    }
    std::fprintf(file, " time");
    for (const Column& column : columns)
        std::fprintf(file, "  %s", column.name.c_str());
    std::fprintf(file, "\n");
    for (double t : times_ps) {
        std::fprintf(file, " %.15e", t * 1e-12);
        for (const Column& column : columns)
            std::fprintf(file, "  %.15e", column.value(t));
        std::fprintf(file, "\n");
    }
    std::fclose(file);
}

inline std::vector<double> grid(double from_ps, double to_ps, double step_ps)
{
    std::vector<double> times;
    const long steps = std::lround((to_ps - from_ps) / step_ps);
    for (long k = 0; k <= steps; ++k)
        times.push_back(from_ps + k * step_ps);
    return times;
}

// Piecewise-linear signal from corner points
struct Pwl {
    std::vector<double> t;
    std::vector<double> v;

    void add(double time, double value)
    {
        t.push_back(time);
        v.push_back(value);
    }

    double operator()(double time) const
    {
        if (time <= t.front())
            return v.front();
        if (time >= t.back())
            return v.back();
        const std::size_t k = static_cast<std::size_t>(std::upper_bound(t.begin(), t.end(), time) - t.begin());
        return v[k - 1] + (v[k] - v[k - 1]) * (time - t[k - 1]) / (t[k] - t[k - 1]);
    }
};

// Square wave with 10 ps edges whose mid-swing crossings are the given times
inline Pwl square(const std::vector<double>& changes, bool start_high, double vdd)
{
    Pwl wave;
    bool high = start_high;
    wave.add(0, high ? vdd : 0);
    for (double change : changes) {
        wave.add(change - 5, high ? vdd : 0);
        high = !high;
        wave.add(change + 5, high ? vdd : 0);
    }
    return wave;
}

inline std::vector<double> corner_times(const std::vector<Pwl>& waves, double end_ps)
{
    std::set<double> times{0.0, end_ps};
    for (const Pwl& wave : waves)
        times.insert(wave.t.begin(), wave.t.end());
    return {times.begin(), times.end()};
}

// Synthetic PAM4 at a slicer input
//
// Symbol k reaches the input at start + delay + k*ui and ramps linearly from the
// previous level over rise, then holds. With every ordered pair of levels in the
// pattern, eye i (levels L) has height g = L[i+1] - L[i] and, with S the full
// swing, width ui + rise*(g - S)/(S + g). The flat top is centred on delay + rise/2.
struct Pam4 {
    double levels[4] = {-0.150, -0.050, 0.050, 0.150};
    double ui = 62.5;
    double rise = 20.0;
    double start = 100.0;
    double delay = 73.25;
    std::vector<int> symbols;

    Pam4()
    {
        static const int de_bruijn[16] = {0, 0, 1, 0, 2, 0, 3, 1, 1, 2, 1, 3, 2, 2, 3, 3};
        for (int repeat = 0; repeat < 4; ++repeat)
            symbols.insert(symbols.end(), de_bruijn, de_bruijn + 16);
    }

    double operator()(double t) const
    {
        const double since = t - start - delay;
        const long n = static_cast<long>(symbols.size());
        const long k = static_cast<long>(std::floor(since / ui));
        if (k < 0)
            return levels[symbols.front()];
        if (k >= n)
            return levels[symbols.back()];
        const double into = since - k * ui;
        const double now = levels[symbols[k]];
        const double before = k > 0 ? levels[symbols[k - 1]] : now;
        return into < rise ? before + (now - before) * into / rise : now;
    }

    double end() const { return start + delay + (symbols.size() + 2) * ui; }

    double swing() const { return levels[3] - levels[0]; }
    double gap(int eye) const { return levels[eye + 1] - levels[eye]; }
    double width_ui(int eye) const { return (ui + rise * (gap(eye) - swing()) / (swing() + gap(eye))) / ui; }
    double best_delay() const { return delay + rise / 2; }

    // Span of sampling position, from the start of a symbol at the input, where no sample of
    // that symbol is on the wrong side of a threshold: [rise * opens, ui + rise * closes)
    double opens(int eye, double threshold) const
    {
        return std::max((threshold - levels[0]) / (levels[eye + 1] - levels[0]),
                        (levels[3] - threshold) / (levels[3] - levels[eye]));
    }

    double closes(int eye, double threshold) const
    {
        return std::min((levels[eye + 1] - threshold) / (levels[eye + 1] - levels[0]),
                        (threshold - levels[eye]) / (levels[3] - levels[eye]));
    }

    double threshold_width_ui(int eye, double threshold) const
    {
        return (ui + rise * (closes(eye, threshold) - opens(eye, threshold))) / ui;
    }

    std::vector<int> sent_levels() const
    {
        std::vector<int> sent;
        for (int symbol : symbols)
            sent.push_back(2 * symbol - 3);
        return sent;
    }

    std::string level_file(const std::string& path) const
    {
        std::string text;
        for (int level : sent_levels())
            text += std::to_string(level) + "\n";
        write_text(path, text);
        return path;
    }

    // Differential in d, the same as p/n about 0.5 V, and copies centred on the outer eyes
    std::string wave_file(const std::string& path) const
    {
        const Pam4& wave = *this;
        const double lower_centre = 0.5 * (levels[0] + levels[1]);
        const double upper_centre = 0.5 * (levels[2] + levels[3]);
        write_wave(path, grid(0, end(), 0.25),
                   {{"v(d)", [&](double t) { return wave(t); }},
                    {"v(p)", [&](double t) { return 0.5 + 0.5 * wave(t); }},
                    {"v(n)", [&](double t) { return 0.5 - 0.5 * wave(t); }},
                    {"v(lop)", [&](double t) { return 0.45 + 0.5 * (wave(t) - lower_centre); }},
                    {"v(lon)", [&](double t) { return 0.45 - 0.5 * (wave(t) - lower_centre); }},
                    {"v(hi)", [&](double t) { return wave(t) - upper_centre; }}});
        return path;
    }
};

}
