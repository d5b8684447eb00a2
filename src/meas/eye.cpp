// PAM4 sub-eye measurement
#include "meas/eye.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>

namespace meas {

namespace {

// Treat openings this close to the best one as equal, so a flat eye top gives its centre
constexpr double plateau_tolerance_v = 1e-6;

}

bool is_above(int level, int eye)
{
    return (level + 3) / 2 >= eye + 1;
}

double EyeSamples::margin(double threshold) const
{
    return std::min(lowest_above - threshold, threshold - highest_below);
}

Eye::Eye(const Trace& signal, const std::vector<int>& levels, int eye, const SymbolTiming& timing)
    : signal_(signal), levels_(levels), eye_(eye), timing_(timing)
{
    if (eye < 0 || eye > 2)
        throw Error("eye index must be 0, 1 or 2, not " + std::to_string(eye));
    if (!(timing.ui_ps > 0))
        throw Error("unit interval must be positive");
    if (timing.count == 0)
        throw Error("symbol window is empty");
    if (timing.first + timing.count > levels.size())
        throw Error("symbol window " + std::to_string(timing.first) + " + " + std::to_string(timing.count)
                    + " runs past the " + std::to_string(levels.size()) + " sent symbols");

    // both classes must be present in the window
    std::size_t above = 0;
    for (std::size_t k = timing.first; k < timing.first + timing.count; ++k)
        above += is_above(levels[k], eye) ? 1 : 0;
    if (above == 0 || above == timing.count)
        throw Error("eye " + std::to_string(eye) + ": the symbol window has no symbols "
                    + (above == 0 ? "above" : "below") + " it");
}

bool Eye::covers(double delay_ps) const
{
    const double first = timing_.start_ps + (timing_.first + 0.5) * timing_.ui_ps + delay_ps;
    const double last = first + (timing_.count - 1) * timing_.ui_ps;
    return signal_.covers(first, last);
}

EyeSamples Eye::samples(double delay_ps) const
{
    EyeSamples result;
    result.lowest_above = no_limit;
    result.highest_below = -no_limit;
    for (std::size_t k = timing_.first; k < timing_.first + timing_.count; ++k) {
        const double v = signal_.at(timing_.start_ps + (k + 0.5) * timing_.ui_ps + delay_ps);
        if (is_above(levels_[k], eye_)) {
            result.lowest_above = std::min(result.lowest_above, v);
            ++result.above;
        } else {
            result.highest_below = std::max(result.highest_below, v);
            ++result.below;
        }
    }
    return result;
}

double Eye::open_span_ps(double delay_ps, double step_ps, bool at_threshold, double threshold_v) const
{
    auto openness = [&](double delay) {
        const EyeSamples s = samples(delay);
        return at_threshold ? s.margin(threshold_v) : s.opening();
    };
    const double centre = openness(delay_ps);
    if (centre <= 0)
        return 0;

    // walk out each side to the first closed step, then interpolate the edge
    const int max_steps = static_cast<int>(std::ceil(timing_.ui_ps / step_ps)) + 1;
    double edges[2];
    for (int side = 0; side < 2; ++side) {
        const double direction = side == 0 ? -1.0 : 1.0;
        double previous = centre;
        edges[side] = delay_ps + direction * max_steps * step_ps;
        for (int n = 1; n <= max_steps; ++n) {
            const double delay = delay_ps + direction * n * step_ps;
            if (!covers(delay))
                throw Error(signal_.name + ": eye " + std::to_string(eye_)
                            + " is still open where the waveform ends; widen the waveform or move the window");
            const double value = openness(delay);
            if (value <= 0) {
                edges[side] = delay - direction * step_ps * (1.0 - previous / (previous - value));
                break;
            }
            previous = value;
        }
    }
    return std::min(edges[1] - edges[0], timing_.ui_ps);
}

EyeFigures Eye::measure(const DelayScan& scan, double threshold_v) const
{
    if (!(scan.step_ps > 0))
        throw Error("delay step must be positive");
    double best = scan.min_ps;

    // scan the delay range for the largest opening
    if (!scan.fixed) {
        if (scan.max_ps < scan.min_ps)
            throw Error("delay range is empty");
        if (!covers(scan.min_ps) || !covers(scan.max_ps)) {
            std::ostringstream text;
            text << signal_.name << ": symbols " << timing_.first << " to " << timing_.first + timing_.count - 1
                 << " at delays " << scan.min_ps << " to " << scan.max_ps << " ps fall outside the waveform ("
                 << signal_.start_ps() << " to " << signal_.end_ps() << " ps)";
            throw Error(text.str());
        }
        const int steps = static_cast<int>(std::floor((scan.max_ps - scan.min_ps) / scan.step_ps + 1e-9));
        std::vector<double> opening(steps + 1);
        for (int j = 0; j <= steps; ++j)
            opening[j] = samples(scan.min_ps + j * scan.step_ps).opening();
        const int peak = static_cast<int>(std::max_element(opening.begin(), opening.end()) - opening.begin());

        // centre of the flat top around the peak
        int left = peak;
        int right = peak;
        while (left > 0 && opening[left - 1] >= opening[peak] - plateau_tolerance_v)
            --left;
        while (right < steps && opening[right + 1] >= opening[peak] - plateau_tolerance_v)
            ++right;
        best = scan.min_ps + 0.5 * (left + right) * scan.step_ps;
    } else if (!covers(best)) {
        throw Error(signal_.name + ": the symbol window at the fixed delay falls outside the waveform");
    }

    // figures at the chosen delay
    const EyeSamples at_best = samples(best);
    EyeFigures figures;
    figures.best_delay_ps = best;
    figures.height_v = at_best.opening();
    figures.margin_v = at_best.margin(threshold_v);
    figures.width_ui = open_span_ps(best, scan.step_ps, false, threshold_v) / timing_.ui_ps;
    figures.threshold_width_ui = open_span_ps(best, scan.step_ps, true, threshold_v) / timing_.ui_ps;
    figures.above = at_best.above;
    figures.below = at_best.below;
    return figures;
}

double Eye::sample_delay(double sample_time_ps, double near_delay_ps) const
{
    const double base = sample_time_ps - timing_.start_ps - 0.5 * timing_.ui_ps;
    const double turns = std::round((near_delay_ps - base) / timing_.ui_ps);
    return base + turns * timing_.ui_ps;
}

}
