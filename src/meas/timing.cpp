// Clock frequency, crossing phase and bus capture
#include "meas/timing.hpp"

#include <algorithm>
#include <cmath>

namespace meas {

namespace {

constexpr double two_pi = 6.283185307179586;

// Crossing nearest to a time, or none within the tolerance
bool nearest(const std::vector<double>& times, double t, double tolerance, double& found)
{
    const auto after = std::lower_bound(times.begin(), times.end(), t);
    double best = no_limit;
    if (after != times.end())
        best = *after;
    if (after != times.begin() && std::fabs(*(after - 1) - t) < std::fabs(best - t))
        best = *(after - 1);
    if (!(std::fabs(best - t) < tolerance))
        return false;
    found = best;
    return true;
}

double boundary_time(const SymbolTiming& timing, std::size_t k, double delay_ps)
{
    return timing.start_ps + (k + 1) * timing.ui_ps + delay_ps;
}

void check_window(const std::vector<int>& levels, const SymbolTiming& timing)
{
    if (!(timing.ui_ps > 0))
        throw Error("unit interval must be positive");
    if (timing.count < 2)
        throw Error("symbol window must hold at least 2 symbols");
    if (timing.first + timing.count > levels.size())
        throw Error("symbol window " + std::to_string(timing.first) + " + " + std::to_string(timing.count)
                    + " runs past the " + std::to_string(levels.size()) + " sent symbols");
}

double wrap_half(double phase)
{
    return phase - std::floor(phase + 0.5);
}

}

Frequency measure_frequency(const Trace& signal, double level, int cycles)
{
    if (cycles < 1)
        throw Error("cycle count must be at least 1");
    const std::vector<double> rising = crossings(signal, level, Edge::rising);
    if (rising.size() < static_cast<std::size_t>(cycles) + 1)
        throw Error(signal.name + ": " + std::to_string(rising.size()) + " rising crossings of " + std::to_string(level)
                    + " V, need " + std::to_string(cycles + 1) + " for " + std::to_string(cycles) + " cycles");

    // average over the last cycles
    Frequency result;
    result.cycles = cycles;
    result.period_ps = (rising.back() - rising[rising.size() - 1 - cycles]) / cycles;
    result.freq_ghz = 1e3 / result.period_ps;
    return result;
}

std::vector<double> symmetric_crossings(const std::vector<double>& crossings, const std::vector<int>& levels,
                                        const SymbolTiming& timing, double delay_ps)
{
    check_window(levels, timing);
    std::vector<double> kept;
    for (std::size_t k = timing.first; k + 1 < timing.first + timing.count; ++k) {
        if (levels[k] != -levels[k + 1])
            continue;
        double t = 0;
        if (nearest(crossings, boundary_time(timing, k, delay_ps), 0.5 * timing.ui_ps, t))
            kept.push_back(t);
    }
    return kept;
}

double crossing_delay(const std::vector<double>& crossings, const std::vector<int>& levels,
                      const SymbolTiming& timing, double min_ps, double max_ps)
{
    check_window(levels, timing);
    if (max_ps < min_ps)
        throw Error("delay range is empty");

    // score coarse delays: symmetric transitions should cross, same-sign pairs should not
    const double step = timing.ui_ps / 16;
    const double tolerance = timing.ui_ps / 4;
    const int steps = static_cast<int>(std::floor((max_ps - min_ps) / step + 1e-9));
    double best = min_ps;
    int best_score = 0;
    bool scored = false;
    for (int j = 0; j <= steps; ++j) {
        const double delay = min_ps + j * step;
        int score = 0;
        for (std::size_t k = timing.first; k + 1 < timing.first + timing.count; ++k) {
            double t = 0;
            const bool crossed = nearest(crossings, boundary_time(timing, k, delay), tolerance, t);
            if (levels[k] == -levels[k + 1] && crossed)
                ++score;
            else if (levels[k] * levels[k + 1] > 0 && crossed)
                --score;
        }
        if (!scored || score > best_score) {
            best = delay;
            best_score = score;
            scored = true;
        }
    }
    if (best_score <= 0)
        throw Error("no delay in the range puts the data crossings on the symbol boundaries");

    // refine on the mean offset of the matched crossings
    for (int pass = 0; pass < 4; ++pass) {
        double sum = 0;
        std::size_t count = 0;
        for (std::size_t k = timing.first; k + 1 < timing.first + timing.count; ++k) {
            double t = 0;
            if (levels[k] == -levels[k + 1] && nearest(crossings, boundary_time(timing, k, best), 0.5 * timing.ui_ps, t)) {
                sum += t - boundary_time(timing, k, best);
                ++count;
            }
        }
        if (count == 0)
            throw Error("no symmetric transition crosses near the symbol boundaries");
        best += sum / count;
    }
    return best;
}

CrossingPhase crossing_phase(const std::vector<double>& crossings, const std::vector<double>& clock_edges,
                             int slots)
{
    if (slots < 1)
        throw Error("slots per clock period must be at least 1");
    if (clock_edges.size() < 2)
        throw Error("need at least 2 clock edges, found " + std::to_string(clock_edges.size()));

    // phase of each crossing inside its clock period
    std::vector<double> phases;
    CrossingPhase result;
    for (double t : crossings) {
        const auto next = std::upper_bound(clock_edges.begin(), clock_edges.end(), t);
        if (next == clock_edges.begin() || next == clock_edges.end())
            continue;
        const double previous = *(next - 1);
        const double raw = (t - previous) / (*next - previous);
        const double folded = raw * slots - std::floor(raw * slots);
        if (phases.empty())
            result.first_edge_ps = previous;
        phases.push_back(folded);
    }
    if (phases.empty())
        throw Error("no data crossing lies between two clock edges");

    // circular mean, so phases either side of 0 average to 0
    double sine = 0;
    double cosine = 0;
    for (double phase : phases) {
        sine += std::sin(two_pi * phase);
        cosine += std::cos(two_pi * phase);
    }
    double mean = std::atan2(sine, cosine) / two_pi;
    mean -= std::floor(mean);
    if (mean >= 1.0)
        mean = 0.0;

    double lowest = 0;
    double highest = 0;
    for (double phase : phases) {
        lowest = std::min(lowest, wrap_half(phase - mean));
        highest = std::max(highest, wrap_half(phase - mean));
    }
    result.mean = mean;
    result.first = phases.front();
    result.last = phases.back();
    result.spread = highest - lowest;
    result.count = phases.size();
    return result;
}

Capture capture_bus(const std::vector<Trace>& bits, const std::vector<double>& edges, double level)
{
    if (edges.empty())
        throw Error("no capture edge in the window");
    if (bits.empty())
        throw Error("bus has no bits");

    std::vector<std::vector<double>> changes;
    for (const Trace& bit : bits)
        changes.push_back(crossings(bit, level, Edge::both));

    Capture result;
    result.edges = edges;
    for (std::size_t e = 0; e < edges.size(); ++e) {
        const double edge = edges[e];

        // constraint window reaches to the neighbouring capture edges
        double before = -no_limit;
        double after = no_limit;
        if (e > 0)
            before = edges[e - 1];
        else if (edges.size() > 1)
            before = edge - (edges[1] - edges[0]);
        if (e + 1 < edges.size())
            after = edges[e + 1];
        else if (edges.size() > 1)
            after = edge + (edges[e] - edges[e - 1]);

        std::string word;
        for (std::size_t b = 0; b < bits.size(); ++b) {
            word += bits[b].at(edge) > level ? '1' : '0';
            const std::vector<double>& times = changes[b];

            // setup from the last change at or before the edge
            auto later = std::upper_bound(times.begin(), times.end(), edge);
            if (later != times.begin() && *(later - 1) > before) {
                const double setup = edge - *(later - 1);
                if (!result.has_setup || setup < result.setup_ps) {
                    result.has_setup = true;
                    result.setup_ps = setup;
                    result.setup_bit = static_cast<int>(b);
                    result.setup_edge_ps = edge;
                }
            }

            // hold to the first change after the edge
            if (later != times.end() && *later < after) {
                const double hold = *later - edge;
                if (!result.has_hold || hold < result.hold_ps) {
                    result.has_hold = true;
                    result.hold_ps = hold;
                    result.hold_bit = static_cast<int>(b);
                    result.hold_edge_ps = edge;
                }
            }
        }
        result.words.push_back(word);
    }
    return result;
}

}
