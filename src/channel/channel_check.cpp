// Package trace check against the line equations

#include "line_model.h"

#include <fftw3.h>

#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

using namespace channel;
namespace fs = std::filesystem;

namespace {

const char *usage =
    "usage: channel_check [--trace FILE] [--work DIR] [--ngspice PROGRAM]\n"
    "\n"
    "Simulates the channel_trace subcircuit in ngspice between 50 ohm terminations with\n"
    "150 fF pads per pin at both ends, and compares it with the line equations:\n"
    "SDD21 from .ac, and the response to a one-UI pulse from a transient against an\n"
    "inverse FFT of the line-equation S21. Exits 1 when a figure misses its bound.\n"
    "\n"
    "  --trace FILE       subcircuit to check (default build/channel/channel_trace.sp)\n"
    "  --work DIR         folder for decks, logs and comparison tables (default build/channel/check)\n"
    "  --ngspice PROGRAM  simulator command (default ngspice)\n"
    "  --help             print this text\n";

constexpr double unit_interval = 62.5e-12;
constexpr double ramp = 25e-12;
constexpr double pulse_start = 50e-12;
constexpr double time_step = 0.25e-12;
constexpr double stop_time = 1.5e-9;

// Bounds
constexpr double loss_tolerance_db = 0.2;
constexpr double ac_tolerance_db = 0.3;
constexpr double peak_tolerance = 0.03;
constexpr double shape_tolerance = 0.05;

std::vector<std::vector<double>> read_columns(const fs::path &path)
{
    std::vector<std::vector<double>> rows;
    std::ifstream input(path);
    std::string line;
    while (std::getline(input, line)) {
        std::istringstream fields(line);
        std::vector<double> row;
        double value;
        while (fields >> value)
            row.push_back(value);
        if (!row.empty())
            rows.push_back(row);
    }
    return rows;
}

bool run_ngspice(const std::string &program, const fs::path &work, const std::string &deck)
{
    std::string log = deck.substr(0, deck.find('.')) + ".log";
    std::string command = "cd '" + work.string() + "' && " + program + " -b " + deck + " > " + log + " 2>&1";
    std::printf("channel_check: running %s\n", deck.c_str());
    std::fflush(stdout);
    if (std::system(command.c_str()) != 0) {
        std::fprintf(stderr, "channel_check: ngspice failed on %s, see %s\n", deck.c_str(), (work / log).c_str());
        return false;
    }
    return true;
}

void write_bench(std::ofstream &deck, const fs::path &trace, const std::string &title)
{
    deck << "* " << title << "\n"
         << ".include '" << trace.string() << "'\n"
         << "Rsp sp inp 50\nRsn sn inn 50\n"
         << "Cip inp 0 150f\nCin inn 0 150f\n"
         << "Xtrace inp inn outp outn channel_trace\n"
         << "Cop outp 0 150f\nCon outn 0 150f\n"
         << "Rlp outp 0 50\nRln outn 0 50\n";
}

double sinc(double x) { return std::fabs(x) < 1e-12 ? 1.0 : std::sin(pi * x) / (pi * x); }

// Spectrum of the trapezoid pulse of 1 V, one UI wide at half height
Complex pulse_spectrum(double frequency)
{
    double centre = pulse_start + 0.5 * (unit_interval + ramp);
    return unit_interval * sinc(frequency * unit_interval) * sinc(frequency * ramp) *
           std::polar(1.0, -2.0 * pi * frequency * centre);
}

bool within(const char *name, double value, double low, double high, int &misses)
{
    bool pass = value >= low && value <= high;
    if (!pass) {
        std::printf("channel_check: MISS %s = %.4g outside [%.4g, %.4g]\n", name, value, low, high);
        ++misses;
    }
    return pass;
}

} // namespace

int main(int argc, char **argv)
{
    fs::path trace_path = "build/channel/channel_trace.sp";
    fs::path work = "build/channel/check";
    std::string ngspice = "ngspice";

    // Parse options
    for (int i = 1; i < argc; ++i) {
        std::string flag = argv[i];
        if (flag == "--help" || flag == "-h") {
            std::fputs(usage, stdout);
            return 0;
        }
        if (i + 1 >= argc) {
            std::fprintf(stderr, "channel_check: %s needs a value\n%s", flag.c_str(), usage);
            return 2;
        }
        std::string value = argv[++i];
        if (flag == "--trace")
            trace_path = value;
        else if (flag == "--work")
            work = value;
        else if (flag == "--ngspice")
            ngspice = value;
        else {
            std::fprintf(stderr, "channel_check: unknown option %s\n%s", flag.c_str(), usage);
            return 2;
        }
    }
    if (!fs::is_regular_file(trace_path)) {
        std::fprintf(stderr, "channel_check: no trace file %s\n", trace_path.c_str());
        return 2;
    }
    trace_path = fs::absolute(trace_path);
    fs::create_directories(work);
    std::ofstream(work / ".spiceinit") << "set num_threads=1\n";

    Design design;
    Trace trace = design_trace(design);
    int misses = 0;

    // Write and run the ac deck
    {
        std::ofstream deck(work / "ac.sp");
        write_bench(deck, trace_path, "channel_trace SDD21");
        deck << "Vp sp 0 dc 0.35 ac 0.5\nVn sn 0 dc 0.35 ac 0.5 180\n"
             << ".ac lin 160 0.1g 16g\n"
             << ".control\nrun\nlet sdd21 = db(2*(v(outp)-v(outn)))\nwrdata ac.txt sdd21\n.endc\n.end\n";
    }
    fs::remove(work / "ac.txt");
    if (!run_ngspice(ngspice, work, "ac.sp"))
        return 1;
    auto ac_rows = read_columns(work / "ac.txt");
    if (ac_rows.size() != 160 || ac_rows.front().size() < 2) {
        std::fprintf(stderr, "channel_check: ac.txt holds %zu rows, expected 160\n", ac_rows.size());
        return 1;
    }

    // Compare SDD21
    std::ofstream ac_table(work / "ac_compare.csv");
    ac_table << "frequency_ghz,line_db,ngspice_db\n";
    double worst_ac = 0.0, worst_ac_frequency = 0.0, spice_8g = 0.0;
    std::printf("%10s %12s %12s %10s\n", "f_ghz", "line_db", "ngspice_db", "diff_db");
    for (const auto &row : ac_rows) {
        double f = row[0], spice = row[1];
        double line = line_loss_db(trace, f, design.pad);
        ac_table << f * 1e-9 << "," << line << "," << spice << "\n";
        if (std::fabs(spice - line) > worst_ac) {
            worst_ac = std::fabs(spice - line);
            worst_ac_frequency = f;
        }
        long ghz_tenths = std::lround(f / 1e8);
        if (ghz_tenths == 80)
            spice_8g = spice;
        if (ghz_tenths == 10 || ghz_tenths == 40 || ghz_tenths == 80 || ghz_tenths == 120 || ghz_tenths == 160)
            std::printf("%10.1f %12.3f %12.3f %10.3f\n", f * 1e-9, line, spice, spice - line);
    }
    double line_8g = line_loss_db(trace, 8e9, design.pad);
    std::printf("sdd21_8ghz_line_db = %.3f\n", line_8g);
    std::printf("sdd21_8ghz_ngspice_db = %.3f\n", spice_8g);
    std::printf("ac_worst_diff_db = %.3f\n", worst_ac);
    std::printf("ac_worst_diff_ghz = %.1f\n", worst_ac_frequency * 1e-9);
    within("sdd21_8ghz_line_db", line_8g, design.target_db - loss_tolerance_db, design.target_db + loss_tolerance_db, misses);
    within("sdd21_8ghz_ngspice_db", spice_8g, design.target_db - loss_tolerance_db, design.target_db + loss_tolerance_db, misses);
    within("ac_worst_diff_db", worst_ac, 0.0, ac_tolerance_db, misses);

    // Write and run the pulse deck
    {
        std::ofstream deck(work / "pulse.sp");
        write_bench(deck, trace_path, "channel_trace pulse response");
        deck << "* Split the 1 V differential pulse about the 0.35 V common mode.\n"
             << "Vcm cm 0 0.35\n"
             << "Vp sp cm PWL(0 0 " << pulse_start << " 0 " << pulse_start + ramp << " 0.5 "
             << pulse_start + unit_interval << " 0.5 " << pulse_start + unit_interval + ramp << " 0)\n"
             << "Vn sn cm PWL(0 0 " << pulse_start << " 0 " << pulse_start + ramp << " -0.5 "
             << pulse_start + unit_interval << " -0.5 " << pulse_start + unit_interval + ramp << " 0)\n"
             << ".tran 0.1p " << stop_time << " 0 0.1p\n"
             << ".control\nrun\nlet vdiff = v(outp)-v(outn)\nlinearize vdiff\nwrdata pulse.txt vdiff\n.endc\n.end\n";
    }
    fs::remove(work / "pulse.txt");
    if (!run_ngspice(ngspice, work, "pulse.sp"))
        return 1;
    auto pulse_rows = read_columns(work / "pulse.txt");
    if (pulse_rows.size() < 1000 || pulse_rows.back()[0] < 0.99 * stop_time) {
        std::fprintf(stderr, "channel_check: pulse.txt holds %zu rows, the transient did not finish\n",
                     pulse_rows.size());
        return 1;
    }

    // Invert the line-equation response on a 0.25 GHz grid up to 2 THz
    int points = int(std::lround(stop_time / time_step)) + 1;
    double step = 0.25e9;
    int size = int(std::lround(1.0 / (step * time_step)));
    int bins = size / 2;
    fftw_complex *spectrum = fftw_alloc_complex(bins + 1);
    double *response = fftw_alloc_real(size);
    fftw_plan plan = fftw_plan_dft_c2r_1d(size, spectrum, response, FFTW_ESTIMATE);
    for (int k = 0; k <= bins; ++k) {
        double f = k * step;
        // c2r takes the Nyquist bin once, so double it to give it the one-sided weight of the others
        double weight = (k == bins ? 2.0 : 1.0) * step;
        Complex value = pulse_spectrum(f) * s21(line_abcd(trace, f), f, design.pad) * 0.5 * weight;
        spectrum[k][0] = value.real();
        spectrum[k][1] = value.imag();
    }
    fftw_execute(plan);
    std::vector<double> line_pulse(response, response + points);
    fftw_destroy_plan(plan);
    fftw_free(spectrum);
    fftw_free(response);

    // Resample ngspice onto the same grid
    std::vector<double> spice_pulse(points, 0.0);
    std::size_t row = 0;
    for (int n = 0; n < points; ++n) {
        double t = n * time_step;
        while (row + 2 < pulse_rows.size() && pulse_rows[row + 1][0] < t)
            ++row;
        double t0 = pulse_rows[row][0], t1 = pulse_rows[row + 1][0];
        double share = t1 > t0 ? std::clamp((t - t0) / (t1 - t0), 0.0, 1.0) : 0.0;
        spice_pulse[n] = pulse_rows[row][1] + share * (pulse_rows[row + 1][1] - pulse_rows[row][1]);
    }

    // Compare the pulse responses
    auto line_peak = std::max_element(line_pulse.begin(), line_pulse.end());
    auto spice_peak = std::max_element(spice_pulse.begin(), spice_pulse.end());
    double worst_pulse = 0.0, worst_pulse_time = 0.0;
    std::ofstream pulse_table(work / "pulse_compare.csv");
    pulse_table << "time_ps,line_v,ngspice_v\n";
    for (int n = 0; n < points; ++n) {
        double difference = std::fabs(spice_pulse[n] - line_pulse[n]);
        if (difference > worst_pulse) {
            worst_pulse = difference;
            worst_pulse_time = n * time_step;
        }
        if (n % 4 == 0)
            pulse_table << n * time_step * 1e12 << "," << line_pulse[n] << "," << spice_pulse[n] << "\n";
    }
    double peak_error = (*spice_peak - *line_peak) / *line_peak;
    std::printf("pulse_peak_line_v = %.5f\n", *line_peak);
    std::printf("pulse_peak_ngspice_v = %.5f\n", *spice_peak);
    std::printf("pulse_peak_time_line_ps = %.2f\n", (line_peak - line_pulse.begin()) * time_step * 1e12);
    std::printf("pulse_peak_time_ngspice_ps = %.2f\n", (spice_peak - spice_pulse.begin()) * time_step * 1e12);
    std::printf("pulse_peak_error = %.4f\n", peak_error);
    std::printf("pulse_worst_diff_share = %.4f\n", worst_pulse / *line_peak);
    std::printf("pulse_worst_diff_time_ps = %.2f\n", worst_pulse_time * 1e12);
    // Report the cursors of the line response, one UI apart
    long peak_index = line_peak - line_pulse.begin();
    long stride = std::lround(unit_interval / time_step);
    for (int cursor = -1; cursor <= 4; ++cursor) {
        long index = peak_index + cursor * stride;
        if (index >= 0 && index < points)
            std::printf("pulse_cursor_%s%d_share = %.4f\n", cursor < 0 ? "m" : "", std::abs(cursor),
                        line_pulse[index] / *line_peak);
    }
    within("pulse_peak_error", std::fabs(peak_error), 0.0, peak_tolerance, misses);
    within("pulse_worst_diff_share", worst_pulse / *line_peak, 0.0, shape_tolerance, misses);

    std::printf("channel_check: %s (%d misses)\n", misses ? "FAIL" : "PASS", misses);
    return misses ? 1 : 0;
}
