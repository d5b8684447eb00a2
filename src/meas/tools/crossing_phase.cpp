// Data crossing phase against a clock
#include "meas/cli.hpp"
#include "meas/timing.hpp"

#include <algorithm>
#include <cmath>

using namespace meas;

namespace {

const char* const help = R"(usage: crossing_phase --file WAVE (--pos P --neg N | --diff D) --clock C --level V [options]

Finds the crossings of a differential data signal through its threshold and
gives their phase after the last rising clock edge before each of them. With
the sent symbols only the symmetric transitions (+3 <-> -3, +1 <-> -1) count,
because they cross at mid-UI whatever the level pattern; without them every
crossing in the time window counts. The mean is circular, so phases either
side of 0 average to 0.

Required:
  --file WAVE          ngspice wrdata file (wr_singlescale, wr_vecnames)
  --pos P --neg N      data columns, or
  --diff D             one differential data column
  --clock C            clock column
  --level V            clock threshold (normally vdd/2)

Options:
  --threshold V        data threshold (default 0)
  --slots N            crossing slots per clock period; the phase is a
                       fraction of period/N (default: clock period / UI
                       rounded when --ui is given, else 1)
  --levels SYMBOLS     sent levels, one of -3 -1 1 3 a line, with
  --start T            time the first symbol leaves the source (s)
  --ui T               unit interval (s)
  --first N            first symbol of the window (default 0)
  --count N            symbols in the window (default: to the end)
  --delay T            channel delay from the source to this signal; found
                       from the crossings when not given, searching
  --delay-min T        from this (default 0)
  --delay-max T        to this (default 16 UI)
  --from T, --to T     time window for the crossings without SYMBOLS

Times and voltages take SPICE suffixes (62.5p, 1.2n, 5m).

Prints:
  phase                circular mean phase, in [0, 1)
  first_phase          phase of the first crossing counted
  last_phase           phase of the last crossing counted
  phase_spread         peak-to-peak phase around the mean
  crossings            crossings counted
  slots                slots per clock period
  clock_period_ps      mean clock period over the file
  clock_edge_ps        clock edge before the first crossing counted
  delay_ps             channel delay (with SYMBOLS)
)";

void run(int argc, char** argv)
{
    Arguments args("crossing_phase", help,
                   {{"file", Arity::one}, {"pos", Arity::one}, {"neg", Arity::one}, {"diff", Arity::one},
                    {"clock", Arity::one}, {"level", Arity::one}, {"threshold", Arity::one}, {"slots", Arity::one},
                    {"levels", Arity::one}, {"start", Arity::one}, {"ui", Arity::one}, {"first", Arity::one},
                    {"count", Arity::one}, {"delay", Arity::one}, {"delay-min", Arity::one},
                    {"delay-max", Arity::one}, {"from", Arity::one}, {"to", Arity::one}});
    args.parse(argc, argv);
    if (args.has("diff") == (args.has("pos") || args.has("neg")))
        throw UsageError("give --diff, or --pos and --neg");
    const double level = args.number("level");
    const double threshold = args.number_or("threshold", 0.0);

    // data and clock
    const Table table = read_wrdata(args.text("file"));
    const Trace data = args.has("diff") ? trace(table, args.text("diff"))
                                        : difference(table, args.text("pos"), args.text("neg"));
    const Trace clock = trace(table, args.text("clock"));
    const std::vector<double> edges = crossings(clock, level, Edge::rising);
    if (edges.size() < 2)
        throw Error(clock.name + ": fewer than 2 rising crossings of " + args.text("level") + " V");
    const double period = (edges.back() - edges.front()) / (edges.size() - 1);

    // crossings to count
    std::vector<double> counted;
    double delay = 0;
    const bool with_symbols = args.has("levels");
    double ui = 0;
    if (with_symbols) {
        const std::vector<int> levels = read_levels(args.text("levels"));
        SymbolTiming timing;
        timing.start_ps = args.number("start") * 1e12;
        timing.ui_ps = args.number("ui") * 1e12;
        if (!(timing.ui_ps > 0) || timing.ui_ps > data.end_ps() - data.start_ps())
            throw UsageError("--ui must be positive and shorter than the waveform (give it in seconds)");
        const long first = args.integer_or("first", 0);
        if (first < 0 || static_cast<std::size_t>(first) >= levels.size())
            throw UsageError("--first must lie inside the " + std::to_string(levels.size()) + " sent symbols");
        timing.first = static_cast<std::size_t>(first);
        timing.count = static_cast<std::size_t>(args.integer_or("count", static_cast<long>(levels.size() - first)));
        ui = timing.ui_ps;

        const std::vector<double> all = crossings(data, threshold, Edge::both);
        if (args.has("delay"))
            delay = args.number("delay") * 1e12;
        else
            delay = crossing_delay(all, levels, timing, args.number_or("delay-min", 0.0) * 1e12,
                                   args.has("delay-max") ? args.number("delay-max") * 1e12 : 16 * timing.ui_ps);
        counted = symmetric_crossings(all, levels, timing, delay);
    } else {
        for (const char* name : {"start", "first", "count", "delay", "delay-min", "delay-max"})
            if (args.has(name))
                throw UsageError(std::string("--") + name + " goes with --levels");
        if (args.has("ui"))
            ui = args.number("ui") * 1e12;
        counted = crossings(data, threshold, Edge::both, args.number_or("from", -no_limit) * 1e12,
                            args.number_or("to", no_limit) * 1e12);
    }
    if (counted.empty())
        throw Error(data.name + ": no data crossing to count");

    // phase against the clock
    int slots = 1;
    if (args.has("slots"))
        slots = static_cast<int>(args.integer("slots"));
    else if (ui > 0)
        slots = std::max(1, static_cast<int>(std::lround(period / ui)));
    const CrossingPhase phase = crossing_phase(counted, edges, slots);

    print_value("phase", phase.mean, 4);
    print_value("first_phase", phase.first, 4);
    print_value("last_phase", phase.last, 4);
    print_value("phase_spread", phase.spread, 4);
    print_count("crossings", static_cast<long long>(phase.count));
    print_count("slots", slots);
    print_value("clock_period_ps", period, 3);
    print_value("clock_edge_ps", phase.first_edge_ps, 3);
    if (with_symbols)
        print_value("delay_ps", delay, 3);
}

}

int main(int argc, char** argv)
{
    return run_tool("crossing_phase", [&] { run(argc, argv); });
}
