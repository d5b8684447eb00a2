// Clock period and frequency
#include "meas/cli.hpp"
#include "meas/timing.hpp"

using namespace meas;

namespace {

const char* const help = R"(usage: freq_meas --file WAVE --column C --level V --cycles K

Takes the rising crossings of a level and averages the period over the last
K cycles of the file. Fails when there are fewer than K + 1 crossings.

  --file WAVE          ngspice wrdata file (wr_singlescale, wr_vecnames)
  --column C           signal column
  --level V            crossing level (normally vdd/2), SPICE suffixes allowed
  --cycles K           cycles to average

Prints:
  period_ps            mean period of the last K cycles
  freq_ghz             its inverse
  cycles               K
)";

void run(int argc, char** argv)
{
    Arguments args("freq_meas", help,
                   {{"file", Arity::one}, {"column", Arity::one}, {"level", Arity::one}, {"cycles", Arity::one}});
    args.parse(argc, argv);
    const double level = args.number("level");
    const long cycles = args.integer("cycles");
    if (cycles < 1 || cycles > 1000000)
        throw UsageError("--cycles must be 1 to 1000000");

    const Table table = read_wrdata(args.text("file"));
    const Frequency frequency = measure_frequency(trace(table, args.text("column")), level, static_cast<int>(cycles));
    print_value("period_ps", frequency.period_ps, 4);
    print_value("freq_ghz", frequency.freq_ghz, 6);
    print_count("cycles", frequency.cycles);
}

}

int main(int argc, char** argv)
{
    return run_tool("freq_meas", [&] { run(argc, argv); });
}
