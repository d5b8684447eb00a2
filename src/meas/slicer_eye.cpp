// Sub-eyes at the slicers' sampling instants
#include "meas/slicer_eye.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>

namespace meas {

namespace {

struct ClockEdge {
    double time_ps;
    int phase;
};

std::string picoseconds(double t_ps)
{
    std::ostringstream text;
    text.precision(6);
    text << t_ps << " ps";
    return text.str();
}

}

std::vector<SamplingInstant> sampling_instants(const std::array<std::vector<double>, data_phases>& rising_edges,
                                               const SymbolTiming& timing, double delay_ps, double aperture_ps)
{
    if (!(timing.ui_ps > 0))
        throw Error("unit interval must be positive");
    if (timing.count < data_phases)
        throw Error("symbol window must hold at least " + std::to_string(data_phases) + " symbols");

    // merge the data-clock edges in time order
    std::vector<ClockEdge> edges;
    for (int phase = 0; phase < data_phases; ++phase)
        for (double t : rising_edges[phase])
            edges.push_back({t, phase});
    std::sort(edges.begin(), edges.end(), [](const ClockEdge& a, const ClockEdge& b) { return a.time_ps < b.time_ps; });
    if (edges.empty())
        throw Error("the data clocks have no rising edges");

    std::vector<SamplingInstant> instants;
    std::size_t previous = 0;
    for (std::size_t n = timing.first; n < timing.first + timing.count; ++n) {
        const double centre = timing.start_ps + (n + 0.5) * timing.ui_ps + delay_ps;

        // take the nearest edge of any data phase
        const auto after = std::lower_bound(edges.begin(), edges.end(), centre,
                                            [](const ClockEdge& edge, double t) { return edge.time_ps < t; });
        std::size_t index = static_cast<std::size_t>(after - edges.begin());
        if (index == edges.size() || (index > 0 && centre - edges[index - 1].time_ps < edges[index].time_ps - centre))
            --index;
        const ClockEdge& edge = edges[index];
        if (std::fabs(edge.time_ps - centre) > 0.5 * timing.ui_ps)
            throw Error("symbol " + std::to_string(n) + ": no data-clock rising edge within half a UI of its centre at "
                        + picoseconds(centre) + ", too few clock edges");

        // require one edge a symbol and the phases in turn
        if (!instants.empty()) {
            const SamplingInstant& last = instants.back();
            if (index == previous)
                throw Error("symbols " + std::to_string(n - 1) + " and " + std::to_string(n)
                            + " fall on the same data-phase " + std::to_string(edge.phase) + " edge at "
                            + picoseconds(edge.time_ps) + "; the clocks do not run at the symbol rate");
            if (edge.phase != (last.phase + 1) % data_phases)
                throw Error("symbol " + std::to_string(n) + " is taken by data phase " + std::to_string(edge.phase)
                            + " after phase " + std::to_string(last.phase)
                            + "; the clock columns are not in data-phase order");
        }
        previous = index;
        instants.push_back({n, edge.phase, edge.time_ps, edge.time_ps + aperture_ps});
    }
    return instants;
}

InstantEyeMeter::InstantEyeMeter(const Trace& pair, const std::vector<int>& levels, int eye,
                                 const std::vector<SamplingInstant>& instants, double threshold_v, double ui_ps)
    : pair_(pair), levels_(levels), eye_(eye), instants_(instants), threshold_v_(threshold_v), ui_ps_(ui_ps)
{
    if (eye < 0 || eye > 2)
        throw Error("eye index must be 0, 1 or 2, not " + std::to_string(eye));
    if (instants.empty())
        throw Error("no sampling instants");

    // require symbols on both sides
    std::size_t above = 0;
    for (const SamplingInstant& instant : instants) {
        if (instant.symbol >= levels.size())
            throw Error("symbol " + std::to_string(instant.symbol) + " runs past the "
                        + std::to_string(levels.size()) + " sent symbols");
        above += is_above(levels[instant.symbol], eye) ? 1 : 0;
    }
    if (above == 0 || above == instants.size())
        throw Error("eye " + std::to_string(eye) + ": the symbol window has no symbols "
                    + (above == 0 ? "above" : "below") + " it");
}

bool InstantEyeMeter::covers(double offset_ps) const
{
    return pair_.covers(instants_.front().time_ps + offset_ps, instants_.back().time_ps + offset_ps);
}

EyeSamples InstantEyeMeter::samples(double offset_ps) const
{
    EyeSamples result;
    result.lowest_above = no_limit;
    result.highest_below = -no_limit;
    for (const SamplingInstant& instant : instants_) {
        const double v = pair_.at(instant.time_ps + offset_ps);
        if (is_above(levels_[instant.symbol], eye_)) {
            result.lowest_above = std::min(result.lowest_above, v);
            ++result.above;
        } else {
            result.highest_below = std::max(result.highest_below, v);
            ++result.below;
        }
    }
    return result;
}

InstantEye InstantEyeMeter::measure(double step_ps) const
{
    if (!(step_ps > 0))
        throw Error("offset step must be positive");
    if (!covers(0))
        throw Error(pair_.name + ": the sampling instants fall outside the waveform (" + picoseconds(pair_.start_ps())
                    + " to " + picoseconds(pair_.end_ps()) + ")");

    // measure at the instants themselves
    InstantEye figures;
    const EyeSamples at = samples(0);
    figures.height_v = at.opening();
    figures.margin_v = at.margin(threshold_v_);
    figures.above = at.above;
    figures.below = at.below;
    for (const SamplingInstant& instant : instants_) {
        const double v = pair_.at(instant.time_ps) - threshold_v_;
        const bool above = is_above(levels_[instant.symbol], eye_);
        figures.wrong += (above ? v < 0 : v > 0) ? 1 : 0;
    }
    if (figures.margin_v <= 0)
        return figures;

    // walk the common offset out each side to the first closed step, then interpolate the edge
    const int max_steps = static_cast<int>(std::ceil(ui_ps_ / step_ps)) + 1;
    double edges[2];
    for (int side = 0; side < 2; ++side) {
        const double direction = side == 0 ? -1.0 : 1.0;
        double previous = figures.margin_v;
        edges[side] = direction * max_steps * step_ps;
        for (int n = 1; n <= max_steps; ++n) {
            const double offset = direction * n * step_ps;
            if (!covers(offset))
                throw Error(pair_.name + ": eye " + std::to_string(eye_)
                            + " is still open where the waveform ends; widen the waveform or move the window");
            const double margin = samples(offset).margin(threshold_v_);
            if (margin <= 0) {
                edges[side] = offset - direction * step_ps * (1.0 - previous / (previous - margin));
                break;
            }
            previous = margin;
        }
    }
    figures.width_ui = std::min(edges[1] - edges[0], ui_ps_) / ui_ps_;
    return figures;
}

SlicerEyes measure_slicer_eyes(const std::array<Trace, 3>& pairs, const std::array<Trace, data_phases>& clocks,
                               double clock_level, const std::vector<int>& levels, const SymbolTiming& timing,
                               double delay_ps, double aperture_ps, double threshold_v, double step_ps)
{
    if (timing.first + timing.count > levels.size())
        throw Error("symbol window " + std::to_string(timing.first) + " + " + std::to_string(timing.count)
                    + " runs past the " + std::to_string(levels.size()) + " sent symbols");
    if (std::fabs(aperture_ps) >= timing.ui_ps)
        throw Error("aperture offset " + picoseconds(aperture_ps) + " is not shorter than a UI");

    // find the rising mid-rail crossings of each data clock
    std::array<std::vector<double>, data_phases> edges;
    for (int phase = 0; phase < data_phases; ++phase) {
        edges[phase] = crossings(clocks[phase], clock_level, Edge::rising);
        if (edges[phase].empty())
            throw Error(clocks[phase].name + ": no rising crossing of " + std::to_string(clock_level) + " V");
    }

    SlicerEyes result;
    result.instants = sampling_instants(edges, timing, delay_ps, aperture_ps);

    // measure each eye on its own pair
    result.sub_eye_height_v = no_limit;
    result.sub_eye_width_ui = no_limit;
    result.threshold_margin_v = no_limit;
    for (int eye = 0; eye < 3; ++eye) {
        const InstantEyeMeter meter(pairs[eye], levels, eye, result.instants, threshold_v, timing.ui_ps);
        const InstantEye figures = meter.measure(step_ps);
        result.eyes[eye] = figures;
        result.sub_eye_height_v = std::min(result.sub_eye_height_v, figures.height_v);
        result.sub_eye_width_ui = std::min(result.sub_eye_width_ui, figures.width_ui);
        result.threshold_margin_v = std::min(result.threshold_margin_v, figures.margin_v);
        result.wrong_decisions += figures.wrong;
    }

    // average the sampling phase of each data phase
    for (const SamplingInstant& instant : result.instants) {
        const double symbol_start = timing.start_ps + instant.symbol * timing.ui_ps + delay_ps;
        result.phase_ui[instant.phase] += (instant.time_ps - symbol_start) / timing.ui_ps;
        ++result.phase_symbols[instant.phase];
    }
    for (int phase = 0; phase < data_phases; ++phase)
        result.phase_ui[phase] /= static_cast<double>(result.phase_symbols[phase]);
    return result;
}

}
