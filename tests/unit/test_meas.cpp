// Measurement library tests
#include "meas/cli.hpp"
#include "meas/energy.hpp"
#include "meas/eye.hpp"
#include "meas/prbs.hpp"
#include "meas/timing.hpp"
#include "meas/waveform.hpp"

#include <sys/wait.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <map>
#include <set>
#include <sstream>
#include <string>
#include <vector>

using namespace meas;

namespace {

std::string tool_dir;
std::string scratch_dir;
std::string fixture_dir;

struct Failure {
    std::string message;
};

void check(bool condition, const std::string& what)
{
    if (!condition)
        throw Failure{what};
}

void check_near(double got, double want, double tolerance, const std::string& what)
{
    if (!(std::fabs(got - want) <= tolerance)) {
        std::ostringstream text;
        text << what << ": got " << got << ", want " << want << " +- " << tolerance;
        throw Failure{text.str()};
    }
}

template <typename Body>
void check_throws(Body body, const std::string& fragment, const std::string& what)
{
    try {
        body();
    } catch (const std::exception& error) {
        if (std::string(error.what()).find(fragment) == std::string::npos)
            throw Failure{what + ": message '" + error.what() + "' lacks '" + fragment + "'"};
        return;
    }
    throw Failure{what + ": no error"};
}

// Tool runs

struct ToolRun {
    int status = -1;
    std::map<std::string, double> figures;
    std::string error;
};

std::string quote(const std::string& text)
{
    std::string quoted = "'";
    for (char c : text)
        quoted += c == '\'' ? std::string("'\\''") : std::string(1, c);
    return quoted + "'";
}

ToolRun run_tool(const std::string& tool, const std::vector<std::string>& arguments)
{
    std::string command = quote(tool_dir + "/" + tool);
    for (const std::string& argument : arguments)
        command += " " + quote(argument);
    const std::string error_file = scratch_dir + "/stderr.txt";
    command += " 2>" + quote(error_file);

    ToolRun run;
    FILE* pipe = popen(command.c_str(), "r");
    check(pipe != nullptr, "cannot start " + tool);
    std::string output;
    char buffer[512];
    while (std::fgets(buffer, sizeof buffer, pipe))
        output += buffer;
    const int status = pclose(pipe);
    run.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;

    // figures as name = number
    std::istringstream lines(output);
    std::string line;
    while (std::getline(lines, line)) {
        std::istringstream fields(line);
        std::string name;
        std::string equals;
        double value = 0;
        if (fields >> name >> equals >> value && equals == "=")
            run.figures[name] = value;
    }
    std::ifstream error(error_file);
    std::getline(error, run.error, '\0');
    return run;
}

double figure(const ToolRun& run, const std::string& name)
{
    check(run.status == 0, "tool failed: " + run.error);
    const auto found = run.figures.find(name);
    check(found != run.figures.end(), "tool printed no " + name);
    return found->second;
}

void check_fails(const ToolRun& run, const std::string& fragment, const std::string& what)
{
    check(run.status != 0, what + ": exit status 0");
    check(run.error.find(fragment) != std::string::npos, what + ": stderr '" + run.error + "' lacks '" + fragment + "'");
}

// Waveform files

struct Column {
    std::string name;
    std::function<double(double)> value;
};

void write_wave(const std::string& path, const std::vector<double>& times_ps, const std::vector<Column>& columns)
{
    std::FILE* file = std::fopen(path.c_str(), "w");
    check(file != nullptr, "cannot write " + path);
    std::fprintf(file, " time");
    for (const Column& column : columns)
        std::fprintf(file, "  %s", column.name.c_str());
    std::fprintf(file, "\n");
    for (double t : times_ps) {
        std::fprintf(file, " %.15e", t * 1e-12);
        for (const Column& column : columns)
            std::fprintf(file, "  %.15e", column.value(t));
        std::fprintf(file, "\n");
    }
    std::fclose(file);
}

std::vector<double> grid(double from_ps, double to_ps, double step_ps)
{
    std::vector<double> times;
    const long steps = std::lround((to_ps - from_ps) / step_ps);
    for (long k = 0; k <= steps; ++k)
        times.push_back(from_ps + k * step_ps);
    return times;
}

void write_text(const std::string& path, const std::string& text)
{
    std::ofstream file(path);
    file << text;
    check(static_cast<bool>(file), "cannot write " + path);
}

// Piecewise-linear signal from corner points
struct Pwl {
    std::vector<double> t;
    std::vector<double> v;

    void add(double time, double value)
    {
        t.push_back(time);
        v.push_back(value);
    }

    double operator()(double time) const
    {
        if (time <= t.front())
            return v.front();
        if (time >= t.back())
            return v.back();
        const std::size_t k = static_cast<std::size_t>(std::upper_bound(t.begin(), t.end(), time) - t.begin());
        return v[k - 1] + (v[k] - v[k - 1]) * (time - t[k - 1]) / (t[k] - t[k - 1]);
    }
};

// Square wave with 10 ps edges whose mid-swing crossings are the given times
Pwl square(const std::vector<double>& changes, bool start_high, double vdd)
{
    Pwl wave;
    bool high = start_high;
    wave.add(0, high ? vdd : 0);
    for (double change : changes) {
        wave.add(change - 5, high ? vdd : 0);
        high = !high;
        wave.add(change + 5, high ? vdd : 0);
    }
    return wave;
}

std::vector<double> corner_times(const std::vector<Pwl>& waves, double end_ps)
{
    std::set<double> times{0.0, end_ps};
    for (const Pwl& wave : waves)
        times.insert(wave.t.begin(), wave.t.end());
    return {times.begin(), times.end()};
}

// Synthetic PAM4 at a slicer input
//
// Symbol k reaches the input at start + delay + k*ui and ramps linearly from the
// previous level over rise, then holds. With every ordered pair of levels in the
// pattern, eye i (levels L) has height g = L[i+1] - L[i] and, with S the full
// swing, width ui + rise*(g - S)/(S + g). The flat top is centred on delay + rise/2.
struct Pam4 {
    double levels[4] = {-0.150, -0.050, 0.050, 0.150};
    double ui = 62.5;
    double rise = 20.0;
    double start = 100.0;
    double delay = 73.25;
    std::vector<int> symbols;

    Pam4()
    {
        static const int de_bruijn[16] = {0, 0, 1, 0, 2, 0, 3, 1, 1, 2, 1, 3, 2, 2, 3, 3};
        for (int repeat = 0; repeat < 4; ++repeat)
            symbols.insert(symbols.end(), de_bruijn, de_bruijn + 16);
    }

    double operator()(double t) const
    {
        const double since = t - start - delay;
        const long n = static_cast<long>(symbols.size());
        const long k = static_cast<long>(std::floor(since / ui));
        if (k < 0)
            return levels[symbols.front()];
        if (k >= n)
            return levels[symbols.back()];
        const double into = since - k * ui;
        const double now = levels[symbols[k]];
        const double before = k > 0 ? levels[symbols[k - 1]] : now;
        return into < rise ? before + (now - before) * into / rise : now;
    }

    double end() const { return start + delay + (symbols.size() + 2) * ui; }

    double swing() const { return levels[3] - levels[0]; }
    double gap(int eye) const { return levels[eye + 1] - levels[eye]; }
    double width_ui(int eye) const { return (ui + rise * (gap(eye) - swing()) / (swing() + gap(eye))) / ui; }
    double best_delay() const { return delay + rise / 2; }

    // Width where no sample is on the wrong side of a threshold, from the same worst-case ramps
    double threshold_width_ui(int eye, double threshold) const
    {
        const double above = levels[eye + 1];
        const double below = levels[eye];
        const double opens = std::max((threshold - levels[0]) / (above - levels[0]),
                                      (levels[3] - threshold) / (levels[3] - below));
        const double closes = std::min((above - threshold) / (above - levels[0]),
                                       (threshold - below) / (levels[3] - below));
        return (ui + rise * (closes - opens)) / ui;
    }

    std::vector<int> sent_levels() const
    {
        std::vector<int> sent;
        for (int symbol : symbols)
            sent.push_back(2 * symbol - 3);
        return sent;
    }

    std::string level_file(const std::string& path) const
    {
        std::string text;
        for (int level : sent_levels())
            text += std::to_string(level) + "\n";
        write_text(path, text);
        return path;
    }

    // Differential in d, the same as p/n about 0.5 V, and copies centred on the outer eyes
    std::string wave_file(const std::string& path) const
    {
        const Pam4& wave = *this;
        const double lower_centre = 0.5 * (levels[0] + levels[1]);
        const double upper_centre = 0.5 * (levels[2] + levels[3]);
        write_wave(path, grid(0, end(), 0.25),
                   {{"v(d)", [&](double t) { return wave(t); }},
                    {"v(p)", [&](double t) { return 0.5 + 0.5 * wave(t); }},
                    {"v(n)", [&](double t) { return 0.5 - 0.5 * wave(t); }},
                    {"v(lop)", [&](double t) { return 0.45 + 0.5 * (wave(t) - lower_centre); }},
                    {"v(lon)", [&](double t) { return 0.45 - 0.5 * (wave(t) - lower_centre); }},
                    {"v(hi)", [&](double t) { return wave(t) - upper_centre; }}});
        return path;
    }
};

SymbolTiming window_of(const Pam4& wave)
{
    SymbolTiming timing;
    timing.start_ps = wave.start;
    timing.ui_ps = wave.ui;
    timing.first = 2;
    timing.count = 60;
    return timing;
}

std::vector<std::string> eye_arguments(const Pam4& wave, const std::string& file, const std::string& levels)
{
    return {"--file", file, "--levels", levels, "--start", std::to_string(wave.start) + "p",
            "--ui", std::to_string(wave.ui) + "p", "--first", "2", "--count", "60",
            "--delay-min", "40p", "--delay-max", "140p"};
}

std::vector<std::string> plus(std::vector<std::string> list, const std::vector<std::string>& more)
{
    list.insert(list.end(), more.begin(), more.end());
    return list;
}

// Tests

void test_real_wrdata()
{
    const Table table = read_wrdata(fixture_dir + "/wrdata_rc.txt");
    check(table.names.size() == 5 && table.names[0] == "time", "five columns, time first");
    check(table.rows() == 81, "81 rows");

    // 0.7 V pulse of 50 ps period, 7 kohm on the supply
    const Frequency pulse = measure_frequency(trace(table, "V(A)"), 0.35, 1);
    check_near(pulse.period_ps, 50.0, 0.01, "pulse period");
    const Energy supply = measure_energy(trace(table, "i(vdd)"), CurrentSign::source, 0.7, 10, 90, 1);
    check_near(supply.power_mw, 0.07, 1e-6, "supply power");
    check(trace(table, "c").value.size() == 81, "v( ) dropped in the column name");
    check(trace(table, "vdd#branch").value.front() < 0, "vdd#branch finds i(vdd)");
}

void test_missing_and_garbled_input()
{
    check_throws([] { read_wrdata(scratch_dir + "/no_such_file.txt"); }, "cannot open", "missing file");

    const std::string good = " time  v(a)  v(b)\n 0  0.1  0.2\n 1e-12  0.2  0.3\n";
    std::istringstream fine(good);
    const Table table = parse_wrdata(fine, "good");
    check_throws([&] { table.column("v(c)"); }, "no column 'v(c)'", "missing column");

    auto parse = [](const std::string& text) {
        std::istringstream in(text);
        parse_wrdata(in, "text");
    };
    check_throws([&] { parse(good + " 2e-12  0.3x  0.4\n"); }, "line 4: cannot read '0.3x'", "garbled number");
    check_throws([&] { parse(good + " 2e-12  0.3\n"); }, "line 4: 2 values, expected 3", "short row");
    check_throws([&] { parse(good + " 2e-12  nan  0.4\n"); }, "not finite", "NaN");
    check_throws([&] { parse(good + " 0.5e-12  0.3  0.4\n"); }, "time runs backwards", "time order");
    check_throws([&] { parse(" time  v(a)\n 0  0.1\n"); }, "1 samples, need at least 2", "one sample");
    check_throws([&] { parse(" time  v(a)  time  v(b)\n 0 0 0 0\n 1 1 1 1\n"); }, "wr_singlescale", "scale columns");
    check_throws([&] { read_levels(scratch_dir + "/no_such_levels.txt"); }, "cannot open", "missing symbols");

    // symbol files in both forms
    write_text(scratch_dir + "/plain_levels.txt", "-3\n1\n\n+3\n-1\n");
    check(read_levels(scratch_dir + "/plain_levels.txt") == std::vector<int>({-3, 1, 3, -1}), "plain levels");
    write_text(scratch_dir + "/indexed_levels.txt",
               "# symbol level start_s centre_s\n0 -1 1e-9 1.04e-9\n1 3 1.06e-9 1.1e-9\n");
    check(read_levels(scratch_dir + "/indexed_levels.txt") == std::vector<int>({-1, 3}), "indexed levels");
    write_text(scratch_dir + "/bad_levels.txt", "-3\n2\n");
    check_throws([&] { read_levels(scratch_dir + "/bad_levels.txt"); }, "line 2: '2' is not a PAM4 level", "level 2");
    write_text(scratch_dir + "/gap_levels.txt", "0 -1 0 0\n2 3 0 0\n");
    check_throws([&] { read_levels(scratch_dir + "/gap_levels.txt"); }, "expected 1", "index gap");
}

void test_tools_fail_on_bad_input()
{
    const std::string wave = scratch_dir + "/small.txt";
    write_text(wave, " time  v(a)\n 0  0\n 1e-10  0.7\n 2e-10  0\n 3e-10  0.7\n");
    const std::string garbled = scratch_dir + "/garbled.txt";
    write_text(garbled, " time  v(a)\n 0  0\n 1e-10  0.7\n 2e-10  #REF\n 3e-10  0.7\n");

    check(figure(run_tool("freq_meas", {"--file", wave, "--column", "v(a)", "--level", "0.35", "--cycles", "1"}),
                 "cycles") == 1, "freq_meas runs on the good file");
    check_fails(run_tool("freq_meas", {"--file", scratch_dir + "/absent.txt", "--column", "v(a)", "--level", "0.35",
                                       "--cycles", "1"}), "cannot open", "freq_meas, missing file");
    check_fails(run_tool("freq_meas", {"--file", wave, "--column", "v(b)", "--level", "0.35", "--cycles", "1"}),
                "no column 'v(b)'", "freq_meas, missing column");
    check_fails(run_tool("freq_meas", {"--file", garbled, "--column", "v(a)", "--level", "0.35", "--cycles", "1"}),
                "line 4", "freq_meas, garbled row");
    check_fails(run_tool("freq_meas", {"--file", wave, "--column", "v(a)", "--level", "0.35", "--cycles", "2"}),
                "need 3", "freq_meas, too few crossings");
    check_fails(run_tool("energy_meas", {"--file", garbled, "--column", "v(a)", "--load-sign", "--vdd", "0.7",
                                         "--from", "0", "--to", "100p", "--bits", "2"}), "line 4", "energy_meas, garbled row");
    check_fails(run_tool("dout_capture", {"--file", wave, "--pattern", "v(dout%d)", "--width", "2", "--clock", "v(a)",
                                          "--level", "0.35", "--out", scratch_dir + "/unused.txt"}),
                "no column 'v(dout0)'", "dout_capture, missing column");

    const Pam4 pam4;
    const std::string levels = pam4.level_file(scratch_dir + "/bad_eye_levels.txt");
    check_fails(run_tool("eye_meas", plus(eye_arguments(pam4, scratch_dir + "/absent.txt", levels),
                                          {"--middle", "v(d)"})), "cannot open", "eye_meas, missing file");
    check_fails(run_tool("eye_meas", plus(eye_arguments(pam4, wave, levels), {"--middle", "v(x)", "v(y)"})),
                "no column 'v(x)'", "eye_meas, missing column");
    check_fails(run_tool("eye_meas", plus(eye_arguments(pam4, garbled, levels), {"--middle", "v(a)"})),
                "line 4", "eye_meas, garbled row");
    check_fails(run_tool("eye_meas", plus(eye_arguments(pam4, wave, levels), {"--middle", "v(a)"})),
                "outside the waveform", "eye_meas, too few samples");
    check_fails(run_tool("eye_meas", {"--file", wave, "--bogus", "1"}), "unknown option --bogus", "unknown option");
}

void test_eye_closed_form()
{
    const Pam4 wave;
    const Table table = read_wrdata(wave.wave_file(scratch_dir + "/pam4.txt"));
    const Trace input = trace(table, "v(d)");
    const std::vector<int> sent = wave.sent_levels();
    DelayScan scan;
    scan.min_ps = 40;
    scan.max_ps = 140;

    // every eye of equal levels: 100 mV, ui - rise/2 wide
    for (int i = 0; i < 3; ++i) {
        const Eye eye(input, sent, i, window_of(wave));
        const double centre = 0.5 * (wave.levels[i] + wave.levels[i + 1]);
        const EyeFigures figures = eye.measure(scan, centre);
        const std::string name = "eye " + std::to_string(i);
        check_near(figures.height_v, 0.100, 0.0005, name + " height");
        check_near(figures.width_ui, (62.5 - 10.0) / 62.5, 0.005, name + " width");
        check_near(figures.best_delay_ps, wave.best_delay(), 0.3, name + " best delay");
        check_near(figures.margin_v, 0.050, 0.0005, name + " margin");
        check_near(figures.threshold_width_ui, wave.threshold_width_ui(i, centre), 0.005, name + " width at the threshold");
    }

    // reversed polarity closes the eye
    const Eye reversed(difference(table, "v(n)", "v(p)"), sent, 1, window_of(wave));
    const EyeFigures closed = reversed.measure(scan, 0);
    check(closed.height_v < -0.05, "swapped inputs give a closed eye");
    check(closed.width_ui == 0, "a closed eye has no width");
}

void test_eye_threshold_and_sample()
{
    const Pam4 wave;
    const Table table = read_wrdata(scratch_dir + "/pam4.txt");
    const Trace input = trace(table, "v(d)");
    const Eye eye(input, wave.sent_levels(), 1, window_of(wave));
    DelayScan scan;
    scan.min_ps = 40;
    scan.max_ps = 140;

    // threshold 20 mV above centre: margin 30 mV, opens at 0.85 rise, closes 0.15 rise into the next
    const EyeFigures figures = eye.measure(scan, 0.020);
    check_near(figures.margin_v, 0.030, 0.0005, "margin off centre");
    check_near(figures.threshold_width_ui, (62.5 - 0.70 * 20) / 62.5, 0.005, "width at the threshold");
    check_near(wave.threshold_width_ui(1, 0.020), (62.5 - 0.70 * 20) / 62.5, 1e-9, "threshold width formula");
    check_near(figures.width_ui, (62.5 - 10.0) / 62.5, 0.005, "width does not depend on the threshold");

    // sample at 0.9 rise into the ramp: 0.9 * 100 mV - 0.1 * 300 mV
    const double sample_time = wave.start + 10.5 * wave.ui + wave.delay + 0.9 * wave.rise - 0.5 * wave.ui;
    const double delay = eye.sample_delay(sample_time, figures.best_delay_ps);
    check_near(delay, wave.delay + 0.9 * wave.rise - 0.5 * wave.ui, 1e-9, "sampling delay");
    check_near(eye.samples(delay).opening(), 0.060, 0.0005, "opening at the sampling delay");

    // fixed delay is taken as given
    DelayScan fixed;
    fixed.fixed = true;
    fixed.min_ps = fixed.max_ps = delay;
    const EyeFigures pinned = eye.measure(fixed, 0);
    check_near(pinned.best_delay_ps, delay, 1e-9, "fixed delay");
    check_near(pinned.height_v, 0.060, 0.0005, "height at a fixed delay");
}

void test_eye_tool_single()
{
    const Pam4 wave;
    const std::string file = scratch_dir + "/pam4.txt";
    const std::string levels = wave.level_file(scratch_dir + "/pam4_levels.txt");
    const double sample_time = wave.start + 10.5 * wave.ui + wave.delay + 0.9 * wave.rise - 0.5 * wave.ui;
    const ToolRun run = run_tool("eye_meas", plus(eye_arguments(wave, file, levels),
                                                  {"--eye", "1", "--pos", "v(p)", "--neg", "v(n)",
                                                   "--sample-time", std::to_string(sample_time) + "p"}));
    check_near(figure(run, "height_mv"), 100.0, 0.5, "height_mv");
    check_near(figure(run, "width_ui"), 0.84, 0.005, "width_ui");
    check_near(figure(run, "best_delay_ps"), wave.best_delay(), 0.3, "best_delay_ps");
    check_near(figure(run, "height_at_sample_mv"), 60.0, 0.5, "height_at_sample_mv");
    check(figure(run, "symbols") == 60, "symbols");

    // default delay range
    const ToolRun wide = run_tool("eye_meas", {"--file", file, "--levels", levels, "--start", "100p", "--ui", "62.5p",
                                               "--first", "2", "--count", "60", "--eye", "1", "--diff", "v(d)"});
    check_near(figure(wide, "height_mv"), 100.0, 0.5, "height_mv over the default range");
    check_near(figure(wide, "best_delay_ps"), wave.best_delay(), 0.3, "best_delay_ps over the default range");
}

void check_three_eyes(const Pam4& wave, const std::string& tag, int smallest)
{
    const std::string file = wave.wave_file(scratch_dir + "/pam4_" + tag + ".txt");
    const std::string levels = wave.level_file(scratch_dir + "/pam4_" + tag + "_levels.txt");
    const ToolRun run = run_tool("eye_meas", plus(eye_arguments(wave, file, levels),
                                                  {"--lower", "v(lop)", "v(lon)", "--middle", "v(p)", "v(n)",
                                                   "--upper", "v(hi)"}));
    const char* names[3] = {"lower", "middle", "upper"};
    for (int i = 0; i < 3; ++i) {
        const std::string name = tag + " " + names[i];
        check_near(figure(run, std::string(names[i]) + "_height_mv"), 1e3 * wave.gap(i), 0.5, name + " height");
        check_near(figure(run, std::string(names[i]) + "_width_ui"), wave.width_ui(i), 0.005, name + " width");
    }
    check_near(figure(run, "sub_eye_height_mv"), 80.0, 0.5, tag + " sub_eye_height_mv");
    check_near(figure(run, "sub_eye_width_ui"), wave.width_ui(smallest), 0.005, tag + " sub_eye_width_ui");
    check(wave.width_ui(smallest) < wave.width_ui(1) - 0.02, tag + " smallest eye is clearly narrower");

    // one delay for every eye, in place of the search range
    std::vector<std::string> fixed = eye_arguments(wave, file, levels);
    fixed.resize(fixed.size() - 4);
    const ToolRun pinned = run_tool("eye_meas", plus(fixed,
                                                     {"--lower", "v(lop)", "v(lon)", "--middle", "v(d)",
                                                      "--upper", "v(hi)", "--delay", "80p"}));
    for (int i = 0; i < 3; ++i)
        check_near(figure(pinned, std::string(names[i]) + "_best_delay_ps"), 80.0, 1e-6, tag + " fixed delay");
    check_near(figure(pinned, "sub_eye_height_mv"), 80.0, 0.5, tag + " sub_eye_height_mv at a fixed delay");
}

void test_eye_tool_smallest_of_three()
{
    // outer level pulled in on one side: that sub-eye is 80 mV
    Pam4 upper_small;
    upper_small.levels[3] = 0.130;
    check_three_eyes(upper_small, "upper_small", 2);

    Pam4 lower_small;
    lower_small.levels[0] = -0.130;
    check_three_eyes(lower_small, "lower_small", 0);
}

void test_frequency()
{
    // three slow cycles of 300 ps, then 250.5 ps
    std::vector<double> rising;
    double t = 40;
    for (int k = 0; k < 3; ++k, t += 300)
        rising.push_back(t);
    for (int k = 0; k < 8; ++k, t += 250.5)
        rising.push_back(t);
    std::vector<double> changes;
    for (double edge : rising) {
        changes.push_back(edge);
        changes.push_back(edge + 100);
    }
    const Pwl clock = square(changes, false, 0.7);
    const std::string file = scratch_dir + "/clock.txt";
    write_wave(file, corner_times({clock}, t + 50), {{"v(clk)", clock}});

    const ToolRun run = run_tool("freq_meas", {"--file", file, "--column", "v(clk)", "--level", "0.35",
                                               "--cycles", "6"});
    check_near(figure(run, "period_ps"), 250.5, 0.001, "period of the last cycles");
    check_near(figure(run, "freq_ghz"), 1e3 / 250.5, 1e-5, "frequency");
    const ToolRun all = run_tool("freq_meas", {"--file", file, "--column", "v(clk)", "--level", "0.35",
                                               "--cycles", "10"});
    check_near(figure(all, "period_ps"), (3 * 300 + 7 * 250.5) / 10, 0.001, "period over every cycle");
    check_fails(run_tool("freq_meas", {"--file", file, "--column", "v(clk)", "--level", "0.35", "--cycles", "11"}),
                "need 12", "too few cycles");
}

void test_energy()
{
    // 2 mA drawn from 0.7 V for 1000 ps carrying 32 bits: 1.4 mW, 43.75 fJ a bit
    const std::string file = scratch_dir + "/supply.txt";
    write_wave(file, grid(0, 2000, 1.0),
               {{"i(vdd)", [](double) { return -2e-3; }},
                {"i(load)", [](double) { return 2e-3; }},
                {"i(ramp)", [](double t) { return -(1e-3 + 1e-3 * t / 1000); }}});
    const std::vector<std::string> window = {"--vdd", "0.7", "--from", "500p", "--to", "1.5n", "--bits", "32"};

    const ToolRun source = run_tool("energy_meas", plus({"--file", file, "--column", "i(vdd)", "--source-sign"}, window));
    check_near(figure(source, "power_mw"), 1.4, 1e-6, "power, source sign");
    check_near(figure(source, "energy_pj_per_bit"), 0.04375, 1e-6, "energy a bit");
    const ToolRun load = run_tool("energy_meas", plus({"--file", file, "--column", "i(load)", "--load-sign"}, window));
    check_near(figure(load, "power_mw"), 1.4, 1e-6, "power, load sign");
    const ToolRun ramp = run_tool("energy_meas", plus({"--file", file, "--column", "i(ramp)", "--source-sign"}, window));
    check_near(figure(ramp, "power_mw"), 1.4, 1e-6, "power of a ramp, mean 2 mA");

    check_fails(run_tool("energy_meas", plus({"--file", file, "--column", "i(vdd)", "--load-sign"}, window)),
                "negative", "wrong sign flag");
    check_fails(run_tool("energy_meas", plus({"--file", file, "--column", "i(vdd)"}, window)),
                "--source-sign or --load-sign", "no sign flag");
    check_fails(run_tool("energy_meas", {"--file", file, "--column", "i(vdd)", "--source-sign", "--vdd", "0.7",
                                         "--from", "1.5n", "--to", "2.5n", "--bits", "32"}),
                "outside the waveform", "window past the end");
}

void test_dout_capture()
{
    // capture on both edges every 1000 ps; bit b changes 500 + 30*b ps after each edge, bit 4 never
    const int width = 5;
    std::vector<double> clock_changes;
    for (int k = 1; k <= 6; ++k)
        clock_changes.push_back(1000.0 * k);
    std::vector<Pwl> waves;
    waves.push_back(square(clock_changes, false, 0.7));
    for (int b = 0; b < width - 1; ++b) {
        std::vector<double> changes;
        for (int k = 0; k <= 6; ++k)
            changes.push_back(500.0 + 30.0 * b + 1000.0 * k);
        waves.push_back(square(changes, b % 2 == 1, 0.7));
    }
    waves.push_back(square({}, true, 0.7));

    std::vector<Column> columns = {{"v(clk_word)", waves[0]}};
    for (int b = 0; b < width; ++b)
        columns.push_back({"v(dout" + std::to_string(b) + ")", waves[b + 1]});
    const std::string file = scratch_dir + "/bus.txt";
    write_wave(file, corner_times(waves, 7500), columns);

    const std::string words = scratch_dir + "/words.txt";
    const ToolRun run = run_tool("dout_capture", {"--file", file, "--pattern", "v(dout%d)", "--width", "5",
                                                  "--clock", "v(clk_word)", "--level", "0.35", "--edges", "both",
                                                  "--out", words});
    check_near(figure(run, "setup_margin_ps"), 410.0, 0.01, "setup margin");
    check_near(figure(run, "hold_margin_ps"), 500.0, 0.01, "hold margin");
    check(figure(run, "setup_bit") == 3 && figure(run, "hold_bit") == 0, "limiting bits");
    check(figure(run, "words") == 6, "six capture edges");
    check_near(figure(run, "first_edge_ps"), 1000.0, 0.01, "first edge");

    // bits toggle after every edge, odd bits start high
    std::ifstream in(words);
    std::string word;
    for (int k = 1; k <= 6; ++k) {
        check(static_cast<bool>(std::getline(in, word)), "word " + std::to_string(k));
        std::string want;
        for (int b = 0; b < width - 1; ++b)
            want += ((k + b) % 2 == 1) ? '1' : '0';
        want += '1';
        check(word == want, "word " + std::to_string(k) + " is " + word + ", want " + want);
    }

    const ToolRun rising = run_tool("dout_capture", {"--file", file, "--pattern", "v(dout%d)", "--width", "5",
                                                     "--clock", "v(clk_word)", "--level", "0.35", "--edges",
                                                     "rising", "--out", words});
    check(figure(rising, "words") == 3, "three rising edges");
    check_near(figure(rising, "setup_margin_ps"), 410.0, 0.01, "setup margin on rising edges");

    // a bus that settled long before the captured edges gives no constraint
    const Pwl early = square({100.0}, false, 0.7);
    const std::string quiet = scratch_dir + "/quiet_bus.txt";
    write_wave(quiet, corner_times({waves[0], early}, 7500), {{"v(clk_word)", waves[0]}, {"v(dout0)", early}});
    check_fails(run_tool("dout_capture", {"--file", quiet, "--pattern", "v(dout%d)", "--width", "1", "--clock",
                                          "v(clk_word)", "--level", "0.35", "--from", "2500p", "--out", words}),
                "unconstrained", "quiet bus");
}

void test_crossing_phase_tool()
{
    // symmetric crossings fall at start + delay + rise/2 + k*ui; clock edges every 4 ui from 50 ps
    const Pam4 wave;
    const std::vector<int> sent = wave.sent_levels();
    std::vector<double> edges;
    for (double t = 50; t < wave.end(); t += 4 * wave.ui)
        edges.push_back(t);
    std::vector<double> changes;
    for (double edge : edges) {
        changes.push_back(edge);
        changes.push_back(edge + 2 * wave.ui);
    }
    const Pwl clock = square(changes, false, 0.7);
    const Pam4& data = wave;
    const std::string file = scratch_dir + "/crossing.txt";
    write_wave(file, grid(0, wave.end(), 0.25),
               {{"v(d)", [&](double t) { return data(t); }}, {"v(clk1)", clock}});
    const std::string levels = wave.level_file(scratch_dir + "/crossing_levels.txt");

    const double expected = std::fmod(wave.start + wave.best_delay() - 50.0, wave.ui) / wave.ui;
    const ToolRun run = run_tool("crossing_phase", {"--file", file, "--diff", "v(d)", "--clock", "v(clk1)",
                                                    "--level", "0.35", "--levels", levels, "--start", "100p",
                                                    "--ui", "62.5p", "--first", "2", "--count", "60"});
    check(figure(run, "slots") == 4, "four crossing slots per clock period");
    check_near(figure(run, "delay_ps"), wave.best_delay(), 0.01, "delay of the crossings");
    check_near(figure(run, "phase"), expected, 0.001, "mean phase");
    check_near(figure(run, "first_phase"), expected, 0.001, "first phase");
    check_near(figure(run, "last_phase"), expected, 0.001, "last phase");
    std::size_t symmetric = 0;
    for (std::size_t k = 2; k + 1 < 62; ++k)
        symmetric += sent[k] == -sent[k + 1] ? 1 : 0;
    check(figure(run, "crossings") == symmetric, "one crossing for each symmetric transition");

    check(figure(run, "phase_spread") < 0.001, "symmetric crossings all at one phase");

    // asymmetric transitions cross rise/4 early or late
    const ToolRun every = run_tool("crossing_phase", {"--file", file, "--diff", "v(d)", "--clock", "v(clk1)",
                                                      "--level", "0.35", "--slots", "4"});
    check_near(figure(every, "phase_spread"), 0.5 * wave.rise / wave.ui, 0.002, "spread of every crossing");
}

void test_crossing_phase_wraps()
{
    // phases either side of the clock edge average to the edge, not to half a period
    const std::vector<double> edges = {0, 100, 200, 300, 400};
    const CrossingPhase near_edge = crossing_phase({98, 102, 197, 303}, edges, 1);
    check(near_edge.mean < 0.005 || near_edge.mean > 0.995, "circular mean near 0");
    check_near(near_edge.first, 0.98, 1e-9, "first phase");
    check_near(near_edge.last, 0.03, 1e-9, "last phase");
    check_near(near_edge.spread, 0.06, 1e-9, "spread");

    const CrossingPhase folded = crossing_phase({110, 135, 160, 185}, edges, 4);
    check_near(folded.mean, 0.4, 1e-9, "folded into four slots");
    check_near(folded.first_edge_ps, 100, 1e-9, "edge before the first crossing");
}

// Received words for a sent bit stream, with lead-in symbols that are not part of it
std::vector<std::string> words_for(const std::vector<int>& sent, std::size_t lead, std::size_t total)
{
    std::vector<int> levels;
    unsigned junk = 12345;
    for (std::size_t k = 0; k < total; ++k) {
        junk = junk * 1103515245u + 12345u;
        const std::size_t bit = 2 * (k - lead);
        if (k >= lead && bit + 1 < sent.size())
            levels.push_back(gray_level(sent[bit], sent[bit + 1]));
        else
            levels.push_back(static_cast<int>((junk >> 16) & 3));
    }
    std::vector<std::string> words;
    for (std::size_t w = 0; w * symbols_per_word < total; ++w) {
        std::string word(word_bits, '0');
        for (std::size_t s = 0; s < symbols_per_word; ++s) {
            const int level = levels[w * symbols_per_word + s];
            word[5 * s + 0] = level >= 1 ? '1' : '0';
            word[5 * s + 1] = level >= 2 ? '1' : '0';
            word[5 * s + 2] = level >= 3 ? '1' : '0';
            word[5 * s + 3] = (s % 3 == 0) ? '1' : '0';
            word[5 * s + 4] = (s % 2 == 0) ? '1' : '0';
        }
        words.push_back(word);
    }
    return words;
}

void set_level(std::vector<std::string>& words, std::size_t symbol, int lo, int mid, int hi)
{
    std::string& word = words[symbol / symbols_per_word];
    const std::size_t slot = 5 * (symbol % symbols_per_word);
    word[slot] = lo ? '1' : '0';
    word[slot + 1] = mid ? '1' : '0';
    word[slot + 2] = hi ? '1' : '0';
}

void test_prbs7_and_gray()
{
    // period 127 with 64 ones, the seed first, MSB first
    const std::vector<int> bits = prbs7(0x7f, 400);
    int ones = 0;
    for (int k = 0; k < 127; ++k)
        ones += bits[k];
    check(ones == 64, "64 ones a period");
    for (int k = 0; k + 127 < 400; ++k)
        check(bits[k] == bits[k + 127], "period 127");
    check(std::vector<int>(bits.begin(), bits.begin() + 14)
              == std::vector<int>({1, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0, 0, 1}),
          "first bits from seed 0x7f");
    check(prbs7(0x5a, 7) == std::vector<int>({1, 0, 1, 1, 0, 1, 0}), "first bits are the seed");
    for (int period = 1; period < 127; ++period) {
        bool repeats = true;
        for (int k = 0; k < 127 && repeats; ++k)
            repeats = bits[k] == bits[k + period];
        check(!repeats, "no shorter period than 127");
    }
    check_throws([] { prbs7(0, 10); }, "seed", "zero seed");

    // Gray map both ways
    const int msb_of[4] = {0, 0, 1, 1};
    const int lsb_of[4] = {0, 1, 1, 0};
    for (int level = 0; level < 4; ++level) {
        int msb = -1;
        int lsb = -1;
        gray_bits(level, msb, lsb);
        check(msb == msb_of[level] && lsb == lsb_of[level], "Gray bits of level " + std::to_string(level));
        check(gray_level(msb, lsb) == level, "Gray level of its bits");
    }
    check(pam4_levels({0, 0, 0, 1, 1, 1, 1, 0}) == std::vector<int>({-3, -1, 1, 3}), "sent levels");

    // thermometer
    bool valid = false;
    check(thermometer_level(1, 1, 0, valid) == 2 && valid, "110 is level 2");
    check(thermometer_level(0, 1, 0, valid) == 1 && !valid, "010 is a violation, decoded as 1");
    check(thermometer_level(1, 0, 1, valid) == 2 && !valid, "101 is a violation, decoded as 2");
}

void test_prbs_alignment()
{
    const std::vector<int> sent = prbs7(0x5a, 254);

    // lead of 9 symbols: sent bit 0 lines up with received bit 18
    std::vector<std::string> words = words_for(sent, 9, 160);
    Alignment clean = align(decode_words(words), sent, 254, 0);
    check(clean.errors == 0 && clean.code_errors == 0, "clean stream has no errors");
    check(clean.bits == 254 && clean.offset_bits == 18 && clean.first_symbol == 9 && clean.last_symbol == 135,
          "clean alignment at offset 18");

    // word boundary inside the pattern
    const Alignment shifted = align(decode_words(words_for(sent, 23, 160)), sent, 254, 0);
    check(shifted.errors == 0 && shifted.offset_bits == 46 && shifted.first_symbol == 23, "shift of 23 symbols");

    // one level step of one symbol flips exactly one Gray bit
    std::size_t target = 9 + 40;
    const int sent_level = gray_level(sent[80], sent[81]);
    const int wrong_level = sent_level == 3 ? 2 : sent_level + 1;
    set_level(words, target, wrong_level >= 1, wrong_level >= 2, wrong_level >= 3);
    const Alignment one = align(decode_words(words), sent, 254, 0);
    check(one.errors == 1 && one.offset_bits == 18, "one flipped bit counts once, got "
                                                      + std::to_string(one.errors));

    // thermometer violation that still decodes to the sent level
    std::size_t level_one = 0;
    for (std::size_t p = 60; p < 127; ++p)
        if (gray_level(sent[2 * p], sent[2 * p + 1]) == 1) {
            level_one = p;
            break;
        }
    check(level_one != 0, "a level-1 symbol to corrupt");
    set_level(words, 9 + level_one, 0, 1, 0);
    const Alignment coded = align(decode_words(words), sent, 254, 0);
    check(coded.errors == 2 && coded.code_errors == 1, "violation counts as an error");

    // too short to compare, and the same through the tool
    const std::vector<std::string> short_words(words.begin(), words.begin() + 7);
    check_throws([&] { align(decode_words(short_words), sent, 254, 0); }, "need 254", "too few bits");
    check_throws([&] { align(decode_words(words), sent, 254, 40); }, "need 254", "too few after skipping");
}

void test_prbs_tool()
{
    const std::vector<int> sent = prbs7(0x5a, 254);
    const std::vector<std::string> words = words_for(sent, 23, 176);
    std::string text;
    for (const std::string& word : words)
        text += word + "\n";
    const std::string word_file = scratch_dir + "/prbs_words.txt";
    write_text(word_file, text);
    std::string bits;
    for (int bit : sent)
        bits += std::to_string(bit) + "\n";
    const std::string bit_file = scratch_dir + "/prbs_bits.txt";
    write_text(bit_file, bits);

    const ToolRun by_file = run_tool("prbs_check", {"--words", word_file, "--bits", bit_file});
    check(figure(by_file, "errors") == 0 && figure(by_file, "bits") == 254, "sent bits from a file");
    check(figure(by_file, "offset_bits") == 46 && figure(by_file, "first_symbol") == 23, "offset from a file");
    const ToolRun by_seed = run_tool("prbs_check", {"--words", word_file, "--seed", "0x5a", "--min-bits", "200"});
    check(figure(by_seed, "errors") == 0 && figure(by_seed, "offset_bits") == 46, "sent bits from the seed");

    std::string inverted;
    for (int bit : sent)
        inverted += bit ? "0" : "1";
    write_text(scratch_dir + "/prbs_inverted.txt", inverted + "\n");
    const ToolRun wrong = run_tool("prbs_check", {"--words", word_file, "--bits", scratch_dir + "/prbs_inverted.txt"});
    check(figure(wrong, "errors") > 60, "inverted pattern does not match");

    write_text(scratch_dir + "/short_words.txt", words[0] + "\n" + words[1] + "\n");
    check_fails(run_tool("prbs_check", {"--words", scratch_dir + "/short_words.txt", "--bits", bit_file}),
                "need 254", "too few bits to compare");
    write_text(scratch_dir + "/bad_words.txt", words[0] + "\n" + words[1].substr(0, 79) + "2\n");
    check_fails(run_tool("prbs_check", {"--words", scratch_dir + "/bad_words.txt", "--bits", bit_file}),
                "line 2", "garbled word");
    check_fails(run_tool("prbs_check", {"--words", scratch_dir + "/absent.txt", "--bits", bit_file}),
                "cannot open", "missing word file");
}

void test_number_parsing()
{
    check_near(parse_number("62.5p"), 62.5e-12, 1e-24, "62.5p");
    check_near(parse_number("1.2n"), 1.2e-9, 1e-21, "1.2n");
    check_near(parse_number("5mV"), 5e-3, 1e-15, "5mV");
    check_near(parse_number("2meg"), 2e6, 1e-6, "2meg");
    check_near(parse_number("6.25e-11"), 6.25e-11, 1e-23, "6.25e-11");
    check_near(parse_number("-0.35"), -0.35, 1e-15, "-0.35");
    check_throws([] { parse_number("abc"); }, "not a number", "letters");
    check_throws([] { parse_number("1.5p3"); }, "not a number", "digits after the suffix");
    check(parse_integer("0x7F") == 127, "hex integer");
}

}

int main(int argc, char** argv)
{
    // tools sit beside this binary, scratch files go next to the build tree
    std::string self = argv[0];
    const std::size_t slash = self.rfind('/');
    tool_dir = slash == std::string::npos ? "." : self.substr(0, slash);
    scratch_dir = tool_dir + "/../test_meas";
    fixture_dir = tool_dir + "/../../tests/fixtures";
    if (argc > 1)
        fixture_dir = argv[1];
    std::system(("mkdir -p '" + scratch_dir + "'").c_str());

    const std::vector<std::pair<const char*, void (*)()>> tests = {
        {"real wrdata file", test_real_wrdata},
        {"missing and garbled input", test_missing_and_garbled_input},
        {"tools fail on bad input", test_tools_fail_on_bad_input},
        {"eye height and width, closed form", test_eye_closed_form},
        {"eye threshold width and sampling delay", test_eye_threshold_and_sample},
        {"eye_meas, one eye", test_eye_tool_single},
        {"eye_meas, smallest of three in both orders", test_eye_tool_smallest_of_three},
        {"freq_meas", test_frequency},
        {"energy_meas", test_energy},
        {"dout_capture setup and hold", test_dout_capture},
        {"crossing_phase on symmetric transitions", test_crossing_phase_tool},
        {"crossing phase wraps around the edge", test_crossing_phase_wraps},
        {"PRBS7 and Gray decode", test_prbs7_and_gray},
        {"PRBS alignment", test_prbs_alignment},
        {"prbs_check", test_prbs_tool},
        {"number parsing", test_number_parsing},
    };

    int passed = 0;
    int failed = 0;
    for (const auto& [name, body] : tests) {
        std::printf("test_meas: %s ... ", name);
        std::fflush(stdout);
        try {
            body();
            std::printf("ok\n");
            ++passed;
        } catch (const Failure& failure) {
            std::printf("FAILED\n    %s\n", failure.message.c_str());
            ++failed;
        } catch (const std::exception& error) {
            std::printf("FAILED\n    unexpected error: %s\n", error.what());
            ++failed;
        }
    }
    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
