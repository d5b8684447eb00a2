// Sub-eyes at the slicers' sampling instants
#include "meas/cli.hpp"
#include "meas/slicer_eye.hpp"

#include <cmath>
#include <cstdio>

using namespace meas;

namespace {

const char* const help = R"(usage: slicer_eye --file WAVE --levels SYMBOLS --start T --ui T --delay T
                  --aperture T --level V [options]

Measures the three PAM4 sub-eyes where the lane's data slicers sample them.
Symbol n is taken by the rising clock edge, among the four data clocks, that
is nearest its delayed centre start + (n + 0.5)*ui + delay, and is sampled
at that edge plus the aperture offset. Each eye is judged on its own slicer
pair about the threshold (0 on the pair difference).

Required:
  --file WAVE          ngspice wrdata file (wr_singlescale, wr_vecnames)
  --levels SYMBOLS     sent levels, one of -3 -1 1 3 a line
  --start T            time the first symbol leaves the source (s)
  --ui T               unit interval (s)
  --delay T            path delay from the source to the slicer inputs (s)
  --aperture T         slicer sampling instant after the clock's rising
                       mid-rail crossing (s, for example 4.2p)
  --level V            clock mid-rail level (normally vdd/2)

Options:
  --first N            first symbol of the window (default 0)
  --count N            symbols in the window (default: to the end of SYMBOLS)
  --upper P [N]        hi pair (default v(xlane.hip) v(xlane.hin))
  --middle P [N]       mid pair (default v(xlane.midp) v(xlane.midn))
  --lower P [N]        lo pair (default v(xlane.lop) v(xlane.lon))
  --phase0 C .. --phase3 C
                       clock of data phase p (default v(xlane.clk0),
                       v(xlane.clk2), v(xlane.clk4), v(xlane.clk6))
  --threshold V        threshold on every pair difference (default 0)
  --step T             offset step of the width scan (default 0.25p)
  --samples-out FILE   write one line "n offset_ps" a symbol, the sampling
                       instant of symbol n after its start edge at the source

Times and voltages take SPICE suffixes (62.5p, 1.2n, 5m).

Prints, for each of upper_, middle_ and lower_:
  height_mv            lowest sample above the eye minus highest below it
  margin_mv            smaller distance of those two from the threshold,
                       negative where a decision is wrong
  width_ui             span of a common offset of every sampling instant
                       over which no sample is on the wrong side
  wrong_decisions      samples on the wrong side of the threshold
then
  sub_eye_height_mv    smallest height
  sub_eye_width_ui     smallest width
  threshold_margin_mv  smallest margin
  phase0_ui .. phase3_ui
                       mean sampling instant of each data phase after the
                       delayed symbol start, in UI
  wrong_decisions      sum over the three eyes
  symbols              symbols in the window
)";

const char* const eye_names[3] = {"lower", "middle", "upper"};
const char* const pair_defaults[3][2] = {
    {"v(xlane.lop)", "v(xlane.lon)"}, {"v(xlane.midp)", "v(xlane.midn)"}, {"v(xlane.hip)", "v(xlane.hin)"}};
const char* const clock_defaults[data_phases] = {"v(xlane.clk0)", "v(xlane.clk2)", "v(xlane.clk4)",
                                                 "v(xlane.clk6)"};

void write_samples(const std::string& path, const SlicerEyes& eyes, const SymbolTiming& timing)
{
    std::FILE* file = std::fopen(path.c_str(), "w");
    if (!file)
        throw Error(path + ": cannot write");
    for (const SamplingInstant& instant : eyes.instants)
        std::fprintf(file, "%zu %.4f\n", instant.symbol,
                     instant.time_ps - timing.start_ps - instant.symbol * timing.ui_ps);
    if (std::fclose(file) != 0)
        throw Error(path + ": cannot write");
}

void run(int argc, char** argv)
{
    Arguments args("slicer_eye", help,
                   {{"file", Arity::one}, {"levels", Arity::one}, {"start", Arity::one}, {"ui", Arity::one},
                    {"delay", Arity::one}, {"aperture", Arity::one}, {"level", Arity::one},
                    {"first", Arity::one}, {"count", Arity::one},
                    {"lower", Arity::one_or_two}, {"middle", Arity::one_or_two}, {"upper", Arity::one_or_two},
                    {"phase0", Arity::one}, {"phase1", Arity::one}, {"phase2", Arity::one}, {"phase3", Arity::one},
                    {"threshold", Arity::one}, {"step", Arity::one}, {"samples-out", Arity::one}});
    args.parse(argc, argv);

    // read the symbols and their timing
    const std::vector<int> levels = read_levels(args.text("levels"));
    SymbolTiming timing;
    timing.start_ps = args.number("start") * 1e12;
    timing.ui_ps = args.number("ui") * 1e12;
    const double delay_ps = args.number("delay") * 1e12;
    const double aperture_ps = args.number("aperture") * 1e12;
    const double clock_level = args.number("level");
    const double threshold = args.number_or("threshold", 0.0);
    const double step_ps = args.number_or("step", 0.25e-12) * 1e12;
    if (!(timing.ui_ps > 0) || timing.ui_ps > 1e6)
        throw UsageError("--ui must be positive and given in seconds (62.5p)");
    if (!(std::fabs(aperture_ps) < timing.ui_ps))
        throw UsageError("--aperture must be shorter than a UI and given in seconds (4.2p)");
    const long first = args.integer_or("first", 0);
    if (first < 0 || static_cast<std::size_t>(first) >= levels.size())
        throw UsageError("--first must lie inside the " + std::to_string(levels.size()) + " sent symbols");
    timing.first = static_cast<std::size_t>(first);
    const long count = args.integer_or("count", static_cast<long>(levels.size() - timing.first));
    if (count < data_phases)
        throw UsageError("--count must be at least " + std::to_string(data_phases));
    timing.count = static_cast<std::size_t>(count);

    // select the pairs and clocks
    const Table table = read_wrdata(args.text("file"));
    std::array<Trace, 3> pairs;
    for (int eye = 0; eye < 3; ++eye) {
        const std::vector<std::string> columns = args.has(eye_names[eye])
                                                     ? args.values(eye_names[eye])
                                                     : std::vector<std::string>{pair_defaults[eye][0],
                                                                                pair_defaults[eye][1]};
        pairs[eye] = signal(table, columns);
    }
    std::array<Trace, data_phases> clocks;
    for (int phase = 0; phase < data_phases; ++phase) {
        const std::string option = "phase" + std::to_string(phase);
        clocks[phase] = trace(table, args.has(option) ? args.text(option) : clock_defaults[phase]);
    }

    const SlicerEyes eyes = measure_slicer_eyes(pairs, clocks, clock_level, levels, timing, delay_ps, aperture_ps,
                                                threshold, step_ps);
    if (args.has("samples-out"))
        write_samples(args.text("samples-out"), eyes, timing);

    // print the figures
    for (int eye = 2; eye >= 0; --eye) {
        const std::string prefix = std::string(eye_names[eye]) + "_";
        print_value(prefix + "height_mv", eyes.eyes[eye].height_v * 1e3, 3);
        print_value(prefix + "margin_mv", eyes.eyes[eye].margin_v * 1e3, 3);
        print_value(prefix + "width_ui", eyes.eyes[eye].width_ui, 4);
        print_count(prefix + "wrong_decisions", static_cast<long long>(eyes.eyes[eye].wrong));
    }
    print_value("sub_eye_height_mv", eyes.sub_eye_height_v * 1e3, 3);
    print_value("sub_eye_width_ui", eyes.sub_eye_width_ui, 4);
    print_value("threshold_margin_mv", eyes.threshold_margin_v * 1e3, 3);
    for (int phase = 0; phase < data_phases; ++phase)
        print_value("phase" + std::to_string(phase) + "_ui", eyes.phase_ui[phase], 4);
    print_count("wrong_decisions", static_cast<long long>(eyes.wrong_decisions));
    print_count("symbols", static_cast<long long>(timing.count));
}

}

int main(int argc, char** argv)
{
    return run_tool("slicer_eye", [&] { run(argc, argv); });
}
