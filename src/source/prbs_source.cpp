// PRBS7 PAM4 far-end source

#include "prbs.h"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <cstring>
#include <string>

using namespace source;

namespace {

const char *usage =
    "usage: prbs_source --seed S [options]\n"
    "\n"
    "Writes the far-end PAM4 source as two PWL voltage sources, Vsrcp (node srcp) and\n"
    "Vsrcn (node srcn). They are open-circuit voltages meant to sit behind 50 ohm per side:\n"
    "the outer levels are +-400 mV differential open circuit (400 mVppd into 100 ohm),\n"
    "common mode 0.35 V, 25 ps linear edges (15 ps 20-80%).\n"
    "\n"
    "Bits come from a PRBS7 (x^7 + x^6 + 1) Fibonacci LFSR whose output is the state's MSB,\n"
    "two bits a symbol with the first as MSB, Gray coded 00 -3, 01 -1, 11 +1, 10 +3.\n"
    "Symbol k begins its edge at START + (k + SHIFT) UI. Both sides hold the common mode\n"
    "(0 V differential) until the first edge, and the last level is held after the pattern.\n"
    "\n"
    "  --seed S          LFSR initial state, 1..127 (decimal, or hex as 0x7f), required\n"
    "  --symbols N       symbols in the pattern (default 127)\n"
    "  --repeat K        send the pattern K times back to back (default 1)\n"
    "  --rate GBD        symbol rate in GBd (default 16)\n"
    "  --start SECONDS   time of the first edge before the shift (default 0)\n"
    "  --shift UI        extra shift of every edge in UI, may be negative (default 0)\n"
    "  --out FILE        SPICE lines to write (default standard output)\n"
    "  --bits FILE       sent bits, one a line, in order\n"
    "  --levels FILE     one line a symbol: index, level (-3 -1 1 3), edge start (s),\n"
    "                    eye centre at the source (s)\n"
    "  --help            print this text\n";

bool parse_number(const char *text, double &value)
{
    char *end = nullptr;
    errno = 0;
    double parsed = std::strtod(text, &end);
    if (end == text || *end != '\0' || errno != 0 || !std::isfinite(parsed))
        return false;
    value = parsed;
    return true;
}

bool parse_integer(const char *text, long low, long high, long &value)
{
    int base = (std::strncmp(text, "0x", 2) == 0 || std::strncmp(text, "0X", 2) == 0) ? 16 : 10;
    char *end = nullptr;
    errno = 0;
    long parsed = std::strtol(text, &end, base);
    if (end == text || *end != '\0' || errno != 0 || parsed < low || parsed > high)
        return false;
    value = parsed;
    return true;
}

int fail(const std::string &message)
{
    std::fprintf(stderr, "prbs_source: %s\n", message.c_str());
    return 2;
}

} // namespace

int main(int argc, char **argv)
{
    Settings settings;
    std::string out_path, bits_path, levels_path;
    bool have_seed = false;

    // Parse options
    for (int i = 1; i < argc; ++i) {
        std::string flag = argv[i];
        if (flag == "--help" || flag == "-h") {
            std::fputs(usage, stdout);
            return 0;
        }
        if (i + 1 >= argc)
            return fail(flag + " needs a value");
        const char *value = argv[++i];
        long integer = 0;
        double number = 0.0;
        if (flag == "--seed") {
            if (!parse_integer(value, 1, 127, integer))
                return fail("seed must be 1..127, not '" + std::string(value) + "'");
            settings.seed = unsigned(integer);
            have_seed = true;
        } else if (flag == "--symbols") {
            if (!parse_integer(value, 1, 1000000, integer))
                return fail("bad symbol count '" + std::string(value) + "'");
            settings.symbols = int(integer);
        } else if (flag == "--repeat") {
            if (!parse_integer(value, 1, 10000, integer))
                return fail("bad repeat count '" + std::string(value) + "'");
            settings.repeat = int(integer);
        } else if (flag == "--rate") {
            if (!parse_number(value, number) || number <= 0.0)
                return fail("bad rate '" + std::string(value) + "'");
            settings.rate = number * 1e9;
        } else if (flag == "--start") {
            if (!parse_number(value, number) || number < 0.0)
                return fail("bad start time '" + std::string(value) + "'");
            settings.start = number;
        } else if (flag == "--shift") {
            if (!parse_number(value, number))
                return fail("bad shift '" + std::string(value) + "'");
            settings.shift = number;
        } else if (flag == "--out")
            out_path = value;
        else if (flag == "--bits")
            bits_path = value;
        else if (flag == "--levels")
            levels_path = value;
        else
            return fail("unknown option " + flag + "\n" + usage);
    }
    if (!have_seed)
        return fail(std::string("--seed is required\n") + usage);

    // Check the timing
    double ui = unit_interval(settings);
    if (ui <= settings.ramp)
        return fail("the UI must be longer than the 25 ps edge");
    if (settings.start + settings.shift * ui < 0.0)
        return fail("the shift moves the first edge before time 0");

    Pattern pattern = make_pattern(settings);
    auto [positive, negative] = make_pwl(settings, pattern);

    // Write the sources
    std::FILE *out = out_path.empty() ? stdout : std::fopen(out_path.c_str(), "w");
    if (!out)
        return fail("cannot write " + out_path);
    std::fprintf(out, "* PRBS7 PAM4 source, seed %u, %d symbols x %d, %.6g GBd, start %.9g s, shift %.6g UI\n",
                 settings.seed, settings.symbols, settings.repeat, settings.rate * 1e-9, settings.start,
                 settings.shift);
    write_source(out, "Vsrcp", "srcp", positive);
    write_source(out, "Vsrcn", "srcn", negative);
    if (out != stdout && std::fclose(out) != 0)
        return fail("cannot write " + out_path);

    // Write the sent bits
    if (!bits_path.empty()) {
        std::FILE *file = std::fopen(bits_path.c_str(), "w");
        if (!file)
            return fail("cannot write " + bits_path);
        for (int bit : pattern.bits)
            std::fprintf(file, "%d\n", bit);
        std::fclose(file);
    }

    // Write the symbol levels and times
    if (!levels_path.empty()) {
        std::FILE *file = std::fopen(levels_path.c_str(), "w");
        if (!file)
            return fail("cannot write " + levels_path);
        std::fprintf(file, "# symbol level start_s centre_s\n");
        for (std::size_t k = 0; k < pattern.levels.size(); ++k)
            std::fprintf(file, "%zu %d %.12g %.12g\n", k, pattern.levels[k], pattern.starts[k],
                         pattern.starts[k] + 0.5 * settings.ramp + 0.5 * ui);
        std::fclose(file);
    }
    return 0;
}
