// Package trace ladder generator

#include "line_model.h"

#include <cstdlib>
#include <cstring>
#include <string>

using namespace channel;

namespace {

const char *usage =
    "usage: channel_gen --out FILE [--csv FILE] [--sections N]\n"
    "\n"
    "Writes the package trace as the SPICE subcircuit channel_trace (inp inn outp outn),\n"
    "two uncoupled 50 ohm RLGC ladders with skin and dielectric branches.\n"
    "\n"
    "  --out FILE      subcircuit file to write (required)\n"
    "  --csv FILE      also write SDD21 from the line equations and the ladder, 0.1 to 32 GHz\n"
    "  --sections N    ladder sections per side (default: the fewest within 0.1 dB to 16 GHz)\n"
    "  --help          print this text\n";

bool parse_count(const char *text, int &value)
{
    char *end = nullptr;
    long parsed = std::strtol(text, &end, 10);
    if (end == text || *end != '\0' || parsed < 1 || parsed > 1000)
        return false;
    value = int(parsed);
    return true;
}

} // namespace

int main(int argc, char **argv)
{
    std::string out_path, csv_path;
    int sections = 0;

    // Parse options
    for (int i = 1; i < argc; ++i) {
        std::string flag = argv[i];
        if (flag == "--help" || flag == "-h") {
            std::fputs(usage, stdout);
            return 0;
        }
        if (i + 1 >= argc) {
            std::fprintf(stderr, "channel_gen: %s needs a value\n%s", flag.c_str(), usage);
            return 2;
        }
        const char *value = argv[++i];
        if (flag == "--out")
            out_path = value;
        else if (flag == "--csv")
            csv_path = value;
        else if (flag == "--sections") {
            if (!parse_count(value, sections)) {
                std::fprintf(stderr, "channel_gen: bad section count '%s'\n", value);
                return 2;
            }
        } else {
            std::fprintf(stderr, "channel_gen: unknown option %s\n%s", flag.c_str(), usage);
            return 2;
        }
    }
    if (out_path.empty()) {
        std::fprintf(stderr, "channel_gen: --out is required\n%s", usage);
        return 2;
    }

    // Fit the loss and size the ladder
    Design design;
    Trace trace = design_trace(design);
    if (sections == 0)
        sections = choose_sections(trace, design.pad, 16e9, 0.1);
    if (sections < 1) {
        std::fprintf(stderr, "channel_gen: no section count meets the ladder tolerance\n");
        return 1;
    }
    double loss = line_loss_db(trace, design.target_frequency, design.pad);
    double ladder_error = largest_ladder_error_db(trace, sections, design.pad, 16e9);

    // Write the subcircuit
    std::FILE *file = std::fopen(out_path.c_str(), "w");
    if (!file) {
        std::fprintf(stderr, "channel_gen: cannot write %s\n", out_path.c_str());
        return 1;
    }
    std::fprintf(file, "* Package trace channel\n");
    std::fprintf(file, "* Written by channel_gen. Bench parts with fixed values, not scaled by corner.\n");
    std::fprintf(file, "* z0 %g ohm and delay %g ps at %g GHz, %d sections per side, pads not included\n",
                 trace.impedance, trace.delay * 1e12, design.target_frequency * 1e-9, sections);
    std::fprintf(file, "* line SDD21 with %g fF pads at both ends: %.3f dB at %g GHz\n",
                 design.pad * 1e15, loss, design.target_frequency * 1e-9);
    std::fprintf(file, "* totals per side: rdc %.6g ohm, l %.6g nH, c %.6g pF\n",
                 trace.dc_resistance, trace.inductance * 1e9, trace.capacitance * 1e12);
    for (const SkinBranch &branch : trace.skin)
        std::fprintf(file, "* skin branch %.6g ohm || %.6g nH (corner %.3g GHz)\n", branch.resistance,
                     branch.inductance * 1e9, branch.resistance / (2 * pi * branch.inductance) * 1e-9);
    for (const DielectricBranch &branch : trace.dielectric)
        std::fprintf(file, "* dielectric branch %.6g ohm + %.6g fF (corner %.3g GHz)\n", branch.resistance,
                     branch.capacitance * 1e15, 1.0 / (2 * pi * branch.resistance * branch.capacitance) * 1e-9);
    std::fprintf(file, ".subckt channel_trace inp inn outp outn\n");
    std::fprintf(file, "* positive side\n");
    write_side(file, trace, sections, "p", "inp", "outp");
    std::fprintf(file, "* negative side\n");
    write_side(file, trace, sections, "n", "inn", "outn");
    std::fprintf(file, ".ends channel_trace\n");
    if (std::fclose(file) != 0) {
        std::fprintf(stderr, "channel_gen: cannot write %s\n", out_path.c_str());
        return 1;
    }

    // Write the loss table
    if (!csv_path.empty()) {
        std::FILE *csv = std::fopen(csv_path.c_str(), "w");
        if (!csv) {
            std::fprintf(stderr, "channel_gen: cannot write %s\n", csv_path.c_str());
            return 1;
        }
        std::fprintf(csv, "frequency_ghz,line_db,ladder_db,trace_only_db\n");
        for (int i = 1; i <= 320; ++i) {
            double f = i * 0.1e9;
            std::fprintf(csv, "%.2f,%.5f,%.5f,%.5f\n", f * 1e-9, line_loss_db(trace, f, design.pad),
                         ladder_loss_db(trace, sections, f, design.pad), line_loss_db(trace, f, 0.0));
        }
        std::fclose(csv);
    }

    // Report
    std::printf("channel_gen: wrote %s\n", out_path.c_str());
    std::printf("delay_ps = %g\n", trace.delay * 1e12);
    std::printf("sections = %d\n", sections);
    std::printf("z0_1ghz_ohm = %.2f\n", std::abs(characteristic_impedance(trace, 1e9)));
    std::printf("z0_8ghz_ohm = %.2f\n", std::abs(characteristic_impedance(trace, 8e9)));
    std::printf("skin_ohm_at_1ghz = %.4f\n", trace.skin.empty() ? 0.0 : trace.skin[0].resistance / std::sqrt(0.5));
    std::printf("sdd21_8ghz_db = %.3f\n", loss);
    std::printf("ladder_error_db = %.4f\n", ladder_error);
    return 0;
}
