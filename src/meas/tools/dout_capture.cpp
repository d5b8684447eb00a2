// Parallel bus capture with setup and hold
#include "meas/cli.hpp"
#include "meas/timing.hpp"

#include <fstream>

using namespace meas;

namespace {

const char* const help = R"(usage: dout_capture --file WAVE --pattern P --width N --clock C --level V --out WORDS [options]

Samples an N-bit bus on the chosen edges of a clock and writes one word a
line, bit 0 first. For every capture edge and bit, setup is the time from the
last crossing of the bit to the edge and hold the time from the edge to the
next crossing. Only crossings between the neighbouring capture edges count, so
a bit that does not change there gives no constraint.

Required:
  --file WAVE          ngspice wrdata file (wr_singlescale, wr_vecnames)
  --pattern P          bit column name with one %d for the bit index, e.g. v(dout%d)
  --width N            bus width
  --clock C            clock column
  --level V            threshold for clock and bus (normally vdd/2)
  --out WORDS          word file to write

Options:
  --edges E            rising, falling or both (default both)
  --from T, --to T     capture only edges inside this window (s)

Times and voltages take SPICE suffixes (62.5p, 1.2n, 5m).

Prints:
  setup_margin_ps      smallest setup over bits and edges
  hold_margin_ps       smallest hold over bits and edges
  setup_bit, setup_edge_ps, hold_bit, hold_edge_ps   where each is smallest
  words                capture edges used
  first_edge_ps, last_edge_ps   first and last capture edge
)";

std::string bit_column(const std::string& pattern, long bit)
{
    const std::size_t mark = pattern.find("%d");
    if (mark == std::string::npos || pattern.find('%', mark + 2) != std::string::npos
        || pattern.find('%') != mark)
        throw UsageError("--pattern must hold exactly one %d and no other %");
    return pattern.substr(0, mark) + std::to_string(bit) + pattern.substr(mark + 2);
}

void run(int argc, char** argv)
{
    Arguments args("dout_capture", help,
                   {{"file", Arity::one}, {"pattern", Arity::one}, {"width", Arity::one}, {"clock", Arity::one},
                    {"level", Arity::one}, {"out", Arity::one}, {"edges", Arity::one}, {"from", Arity::one},
                    {"to", Arity::one}});
    args.parse(argc, argv);
    const long width = args.integer("width");
    if (width < 1 || width > 4096)
        throw UsageError("--width must be 1 to 4096");
    const double level = args.number("level");
    const Edge edge = parse_edge(args.has("edges") ? args.text("edges") : "both");
    const std::string out = args.text("out");

    // bus and capture edges
    const Table table = read_wrdata(args.text("file"));
    std::vector<Trace> bits;
    for (long bit = 0; bit < width; ++bit)
        bits.push_back(trace(table, bit_column(args.text("pattern"), bit)));
    const std::vector<double> edges = crossings(trace(table, args.text("clock")), level, edge,
                                                args.number_or("from", -no_limit) * 1e12,
                                                args.number_or("to", no_limit) * 1e12);
    const Capture capture = capture_bus(bits, edges, level);

    // words first, so they can be read even when the margins fail
    std::ofstream file(out);
    if (!file)
        throw Error(out + ": cannot write word file");
    for (const std::string& word : capture.words)
        file << word << '\n';
    file.close();
    if (!file)
        throw Error(out + ": write failed");
    if (!capture.has_setup || !capture.has_hold)
        throw Error("no bus bit changes between the capture edges, so setup and hold are unconstrained");

    print_value("setup_margin_ps", capture.setup_ps, 3);
    print_value("hold_margin_ps", capture.hold_ps, 3);
    print_count("setup_bit", capture.setup_bit);
    print_value("setup_edge_ps", capture.setup_edge_ps, 3);
    print_count("hold_bit", capture.hold_bit);
    print_value("hold_edge_ps", capture.hold_edge_ps, 3);
    print_count("words", static_cast<long long>(capture.words.size()));
    print_value("first_edge_ps", capture.edges.front(), 3);
    print_value("last_edge_ps", capture.edges.back(), 3);
}

}

int main(int argc, char** argv)
{
    return run_tool("dout_capture", [&] { run(argc, argv); });
}
