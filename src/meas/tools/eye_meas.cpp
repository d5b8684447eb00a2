// PAM4 sub-eye measurement tool
#include "meas/cli.hpp"
#include "meas/eye.hpp"

#include <algorithm>
#include <cmath>

using namespace meas;

namespace {

const char* const help = R"(usage: eye_meas --file WAVE --levels SYMBOLS --start T --ui T EYE... [options]

Measures PAM4 sub-eyes at a slicer input, using the sent symbols to sort every
sample into the symbols above and below the eye. Symbol k leaves the source at
start + k*ui and is sampled at start + (k + 0.5)*ui + delay. The opening at a
delay is the lowest sample above the eye minus the highest sample below it.

Eyes (one, or all three):
  --lower P [N]        eye between levels -3 and -1 (lo slicer pair)
  --middle P [N]       eye between levels -1 and +1 (mid slicer pair)
  --upper P [N]        eye between levels +1 and +3 (hi slicer pair)
  --eye I              single eye by index (0 lower, 1 middle, 2 upper), with
  --pos P --neg N      its positive and negative columns, or
  --diff D             one column that is already differential
  A single column after --lower, --middle or --upper is taken as differential.

Required:
  --file WAVE          ngspice wrdata file (wr_singlescale, wr_vecnames)
  --levels SYMBOLS     sent levels, one of -3 -1 1 3 a line
  --start T            time the first symbol leaves the source (s)
  --ui T               unit interval (s)

Options:
  --first N            first symbol of the window (default 0)
  --count N            symbols in the window (default: to the end of SYMBOLS)
  --delay T            fixed delay for every eye, no search
  --delay-min T        start of the delay search (default 0)
  --delay-max T        end of the delay search (default 16 UI), the default
                       range is clipped to what the waveform covers
  --step T             delay step (default 0.25p)
  --threshold V        slicer threshold at this input (default 0)
  --sample-time T      any sampling instant of the slicer clock; adds the
                       opening at the sampling delay nearest the best delay

Times and voltages take SPICE suffixes (62.5p, 1.2n, 5m).

Prints, for one eye:
  height_mv            largest opening over delay
  width_ui             span of delay around the best delay with an opening
  best_delay_ps        delay of the largest opening (centre of a flat top)
  margin_mv            smallest distance of a sample from the threshold
  threshold_width_ui   span of delay around the best delay with no sample on
                       the wrong side of the threshold
  height_at_sample_mv, sample_delay_ps   with --sample-time
For three eyes the same figures prefixed lower_, middle_ and upper_, and
  sub_eye_height_mv    smallest height of the three
  sub_eye_width_ui     smallest width of the three
)";

const char* const eye_names[3] = {"lower", "middle", "upper"};

struct Request {
    int eye;
    std::vector<std::string> columns;
};

std::vector<Request> requested_eyes(const Arguments& args)
{
    std::vector<Request> eyes;
    for (int eye = 0; eye < 3; ++eye)
        if (args.has(eye_names[eye]))
            eyes.push_back({eye, args.values(eye_names[eye])});

    // index form
    if (args.has("eye")) {
        if (!eyes.empty())
            throw UsageError("give --eye or --lower/--middle/--upper, not both");
        const long eye = args.integer("eye");
        if (eye < 0 || eye > 2)
            throw UsageError("--eye must be 0, 1 or 2");
        if (args.has("diff") == (args.has("pos") || args.has("neg")))
            throw UsageError("give --diff, or --pos and --neg, with --eye");
        if (args.has("diff"))
            eyes.push_back({static_cast<int>(eye), {args.text("diff")}});
        else
            eyes.push_back({static_cast<int>(eye), {args.text("pos"), args.text("neg")}});
    } else if (args.has("diff") || args.has("pos") || args.has("neg")) {
        throw UsageError("--diff, --pos and --neg go with --eye");
    }

    if (eyes.size() != 1 && eyes.size() != 3)
        throw UsageError("measure one eye or all three");
    return eyes;
}

// Default search range, clipped so the window and one UI either side stay on the waveform
DelayScan default_scan(const Trace& signal, const SymbolTiming& timing, const Arguments& args)
{
    DelayScan scan;
    scan.step_ps = args.number_or("step", 0.25e-12) * 1e12;
    const double earliest = signal.start_ps() - timing.start_ps - (timing.first + 0.5) * timing.ui_ps;
    const double latest = signal.end_ps() - timing.start_ps - (timing.first + timing.count - 0.5) * timing.ui_ps;
    scan.min_ps = args.has("delay-min") ? args.number("delay-min") * 1e12 : std::max(0.0, earliest + timing.ui_ps);
    scan.max_ps = args.has("delay-max") ? args.number("delay-max") * 1e12
                                        : std::min(16 * timing.ui_ps, latest - timing.ui_ps);
    if (args.has("delay")) {
        if (args.has("delay-min") || args.has("delay-max"))
            throw UsageError("--delay fixes the delay, so it takes no --delay-min or --delay-max");
        scan.fixed = true;
        scan.min_ps = scan.max_ps = args.number("delay") * 1e12;
    } else if (scan.max_ps < scan.min_ps) {
        throw Error("the waveform is too short for the symbol window at any delay in the search range");
    }
    return scan;
}

void run(int argc, char** argv)
{
    Arguments args("eye_meas", help,
                   {{"file", Arity::one}, {"levels", Arity::one}, {"start", Arity::one}, {"ui", Arity::one},
                    {"lower", Arity::one_or_two}, {"middle", Arity::one_or_two}, {"upper", Arity::one_or_two},
                    {"eye", Arity::one}, {"pos", Arity::one}, {"neg", Arity::one}, {"diff", Arity::one},
                    {"first", Arity::one}, {"count", Arity::one}, {"delay", Arity::one},
                    {"delay-min", Arity::one}, {"delay-max", Arity::one}, {"step", Arity::one},
                    {"threshold", Arity::one}, {"sample-time", Arity::one}});
    args.parse(argc, argv);
    const std::vector<Request> eyes = requested_eyes(args);
    const double threshold = args.number_or("threshold", 0.0);

    // symbols and their timing
    const std::vector<int> levels = read_levels(args.text("levels"));
    SymbolTiming timing;
    timing.start_ps = args.number("start") * 1e12;
    timing.ui_ps = args.number("ui") * 1e12;
    const long first = args.integer_or("first", 0);
    if (first < 0 || static_cast<std::size_t>(first) >= levels.size())
        throw UsageError("--first must lie inside the " + std::to_string(levels.size()) + " sent symbols");
    timing.first = static_cast<std::size_t>(first);
    const long count = args.integer_or("count", static_cast<long>(levels.size() - timing.first));
    if (count < 2)
        throw UsageError("--count must be at least 2");
    timing.count = static_cast<std::size_t>(count);

    // measure each eye
    const Table table = read_wrdata(args.text("file"));
    double smallest_height = no_limit;
    double smallest_width = no_limit;
    for (const Request& request : eyes) {
        const Trace input = signal(table, request.columns);
        if (!(timing.ui_ps > 0) || timing.ui_ps > input.end_ps() - input.start_ps())
            throw UsageError("--ui must be positive and shorter than the waveform (give it in seconds)");
        const Eye eye(input, levels, request.eye, timing);
        const EyeFigures figures = eye.measure(default_scan(input, timing, args), threshold);
        smallest_height = std::min(smallest_height, figures.height_v);
        smallest_width = std::min(smallest_width, figures.width_ui);

        const std::string prefix = eyes.size() == 1 ? "" : std::string(eye_names[request.eye]) + "_";
        print_value(prefix + "height_mv", figures.height_v * 1e3, 3);
        print_value(prefix + "width_ui", figures.width_ui, 4);
        print_value(prefix + "best_delay_ps", figures.best_delay_ps, 3);
        print_value(prefix + "margin_mv", figures.margin_v * 1e3, 3);
        print_value(prefix + "threshold_width_ui", figures.threshold_width_ui, 4);
        if (args.has("sample-time")) {
            const double delay = eye.sample_delay(args.number("sample-time") * 1e12, figures.best_delay_ps);
            if (!eye.covers(delay))
                throw Error("the symbol window at the sampling delay falls outside the waveform");
            print_value(prefix + "height_at_sample_mv", eye.samples(delay).opening() * 1e3, 3);
            print_value(prefix + "sample_delay_ps", delay, 3);
        }
    }
    if (eyes.size() == 3) {
        print_value("sub_eye_height_mv", smallest_height * 1e3, 3);
        print_value("sub_eye_width_ui", smallest_width, 4);
    }
    print_count("symbols", static_cast<long long>(timing.count));
}

}

int main(int argc, char** argv)
{
    return run_tool("eye_meas", [&] { run(argc, argv); });
}
