// Supply energy per bit
#include "meas/cli.hpp"
#include "meas/energy.hpp"

using namespace meas;

namespace {

const char* const help = R"(usage: energy_meas --file WAVE --column I (--source-sign | --load-sign) --vdd V --from T --to T --bits N

Integrates the supply current over a time window (trapezoidal, window ends
interpolated) and multiplies by the supply voltage.

  --file WAVE          ngspice wrdata file (wr_singlescale, wr_vecnames)
  --column I           current column, e.g. i(vdd) or vdd#branch
  --source-sign        the column is the current through the supply source
                       as ngspice gives it, negative while it delivers power
  --load-sign          the column is positive while the supply delivers power
  --vdd V              supply voltage
  --from T, --to T     time window (s)
  --bits N             bits carried in the window

One of --source-sign and --load-sign must be given. A negative mean power is an
error, because it means the flag does not match the column.
Times and voltages take SPICE suffixes (62.5p, 1.2n, 5m).

Prints:
  energy_pj_per_bit    energy in the window over N
  power_mw             mean power in the window
  energy_pj            energy in the window
  window_ps            window length
)";

void run(int argc, char** argv)
{
    Arguments args("energy_meas", help,
                   {{"file", Arity::one}, {"column", Arity::one}, {"source-sign", Arity::flag},
                    {"load-sign", Arity::flag}, {"vdd", Arity::one}, {"from", Arity::one}, {"to", Arity::one},
                    {"bits", Arity::one}});
    args.parse(argc, argv);
    args.require_one_of({"source-sign", "load-sign"});
    const CurrentSign sign = args.has("source-sign") ? CurrentSign::source : CurrentSign::load;
    const double vdd = args.number("vdd");
    const double from = args.number("from") * 1e12;
    const double to = args.number("to") * 1e12;
    const long bits = args.integer("bits");
    if (bits < 1)
        throw UsageError("--bits must be positive");

    const Table table = read_wrdata(args.text("file"));
    const Energy energy = measure_energy(trace(table, args.text("column")), sign, vdd, from, to,
                                         static_cast<double>(bits));
    print_value("energy_pj_per_bit", energy.pj_per_bit, 5);
    print_value("power_mw", energy.power_mw, 4);
    print_value("energy_pj", energy.energy_pj, 4);
    print_value("window_ps", energy.window_ps, 3);
}

}

int main(int argc, char** argv)
{
    return run_tool("energy_meas", [&] { run(argc, argv); });
}
