// Baize link model

#include "link.hpp"
#include "logic_port.hpp"
#include "params.hpp"
#include "pattern_files.hpp"
#include "simulator.hpp"
#include "state_timer.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <map>
#include <memory>
#include <optional>
#include <sstream>
#include <string>
#include <tuple>
#include <vector>

using namespace model;

namespace {

const char *usage =
    "usage: baize_model COMMAND [options]\n"
    "\n"
    "  train --params FILE --ppm X [--seed N] [--rj-ps R] [--noise-mv S] [--ref-phase-ps T]\n"
    "        [--dco-offset-ppm D] [--slicer-offset-mv I:V]... [--residual-offset-mv I:V]... [--mismatch-mv M]\n"
    "        [--dco-drift-ppm D --dco-drift-rate-ppm-per-us R] [--ring-stop-after-reset]\n"
    "        [--words-after-lock N] [--write ADDR:VALUE]... [--trace FILE]\n"
    "  eye --params FILE --gain G [--peak P] --levels FILE --ui-ps U --samples FILE\n"
    "  logic-bench --params FILE [--words-after-lock N]\n"
    "  jtol --params FILE [--freq-mhz F | --sweep] [--bits N] [--rj-ps R] [--noise-mv S] [--ppm X] [--seed N]\n"
    "\n"
    "Figures are printed as 'name = number'. The exit status is non-zero on any failure or missing figure,\n"
    "and 3 for a training that never locks.\n";

struct UsageError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// Command-line options as name -> values
class Options {
public:
    Options(int argc, char **argv, const std::vector<std::string> &flags, const std::vector<std::string> &switches)
    {
        for (int i = 2; i < argc; ++i) {
            std::string name = argv[i];
            if (std::find(switches.begin(), switches.end(), name) != switches.end()) {
                values_[name].push_back("1");
                continue;
            }
            if (std::find(flags.begin(), flags.end(), name) == flags.end())
                throw UsageError("unknown option " + name);
            if (i + 1 >= argc)
                throw UsageError(name + " needs a value");
            values_[name].push_back(argv[++i]);
        }
    }

    bool has(const std::string &name) const { return values_.count(name) > 0; }

    std::string text(const std::string &name) const
    {
        if (!has(name))
            throw UsageError(name + " is required");
        if (values_.at(name).size() > 1)
            throw UsageError(name + " is given twice");
        return values_.at(name).front();
    }

    std::vector<std::string> all(const std::string &name) const
    {
        return has(name) ? values_.at(name) : std::vector<std::string>{};
    }

    double number(const std::string &name) const { return parse_number(text(name), name); }

    double number(const std::string &name, double fallback) const { return has(name) ? number(name) : fallback; }

    long integer(const std::string &name, long fallback) const
    {
        if (!has(name))
            return fallback;
        double value = number(name);
        if (value != std::floor(value))
            throw UsageError(name + " must be an integer");
        return long(value);
    }

    static double parse_number(const std::string &text, const std::string &what)
    {
        char *end = nullptr;
        errno = 0;
        double value = std::strtod(text.c_str(), &end);
        if (end == text.c_str() || *end != '\0' || errno != 0 || !std::isfinite(value))
            throw UsageError(what + ": '" + text + "' is not a number");
        return value;
    }

private:
    std::map<std::string, std::vector<std::string>> values_;
};

// exit status of a training that ends without lock
constexpr int NO_LOCK_STATUS = 3;

void print(const std::string &name, double value, int digits = 4)
{
    std::printf("%s = %.*f\n", name.c_str(), digits, value);
    std::fflush(stdout);
}

std::string number_text(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%g", value);
    return text;
}

void say(const std::string &message)
{
    std::fprintf(stderr, "baize_model: %s\n", message.c_str());
    std::fflush(stderr);
}

// The logic's own checker as read through its registers
long checker_errors(const RunResult &result)
{
    auto found = result.registers.find(logic_checker_registers().errors);
    return found == result.registers.end() ? -1 : long(found->second);
}

long checker_bits(const RunResult &result)
{
    CheckerRegisters registers = logic_checker_registers();
    auto low = result.registers.find(registers.bits_low);
    auto high = result.registers.find(registers.bits_high);
    if (low == result.registers.end() || high == result.registers.end())
        return -1;
    return long(high->second) << 16 | long(low->second);
}

// Fields of TRAINED
struct Trained {
    int gain = 0;
    int peak = 0;
    bool peak_at_end = false;
};

std::optional<Trained> trained_codes(const RunResult &result)
{
    auto found = result.registers.find(logic_control_registers().trained);
    if (found == result.registers.end())
        return std::nullopt;
    unsigned value = found->second;
    return Trained{int(value & 0x1f), int(value >> 8 & 0x7), bool(value >> 12 & 1)};
}

// Adds each INDEX:MV entry of a repeated option to the offset of slicer INDEX
void add_slicer_offsets(const Options &options, const std::string &name, std::array<double, SLICERS> &offset_mv)
{
    for (const std::string &entry : options.all(name)) {
        auto colon = entry.find(':');
        if (colon == std::string::npos)
            throw UsageError(name + " takes INDEX:MV, not '" + entry + "'");
        double index = Options::parse_number(entry.substr(0, colon), name + " index");
        if (index != std::floor(index) || index < 0 || index >= SLICERS)
            throw UsageError(name + " index must be 0.." + std::to_string(SLICERS - 1));
        offset_mv[std::size_t(index)] += Options::parse_number(entry.substr(colon + 1), name);
    }
}

// Common run options
RunOptions run_options(const Options &options, const Params &params, bool noise_from_file)
{
    RunOptions run;
    run.ppm = options.number("--ppm", 0.0);
    run.seed = unsigned(options.integer("--seed", 1));
    run.rj_ps = options.number("--rj-ps", 0.0);
    run.noise_mv = options.number("--noise-mv", noise_from_file ? params.slicer_noise_mv_rms : 0.0);
    run.ring_start_ps = options.number("--ref-phase-ps", 0.0);
    run.dco_offset_ppm = options.number("--dco-offset-ppm", 0.0);
    run.dco_drift.ppm = options.number("--dco-drift-ppm", 0.0);
    run.dco_drift.rate_ppm_per_us = options.number("--dco-drift-rate-ppm-per-us", 0.0);
    run.mismatch_mv = options.number("--mismatch-mv", 0.0);
    run.ring_stop_after_reset = options.has("--ring-stop-after-reset");
    run.words_after_lock = options.integer("--words-after-lock", 100000);
    if (options.has("--trace"))
        run.trace_path = options.text("--trace");
    if (run.rj_ps < 0 || run.noise_mv < 0 || run.mismatch_mv < 0 || run.ring_start_ps < 0)
        throw UsageError("jitter, noise, mismatch and the reference phase must not be negative");
    if (run.words_after_lock < 1)
        throw UsageError("--words-after-lock must be positive");
    if (!run.dco_drift.valid())
        throw UsageError("--dco-drift-ppm and --dco-drift-rate-ppm-per-us must both be 0 or both of one sign");

    // Run on until the drift has held for DRIFT_HOLD_US
    run.words_after_lock = std::max(run.words_after_lock, drift_words(run));

    for (const std::string &entry : options.all("--write")) {
        auto colon = entry.find(':');
        if (colon == std::string::npos)
            throw UsageError("--write takes ADDR:VALUE, not '" + entry + "'");
        double address = Options::parse_number(entry.substr(0, colon), "--write address");
        double value = Options::parse_number(entry.substr(colon + 1), "--write value");
        if (address != std::floor(address) || address < 0 || address > 0x3f)
            throw UsageError("--write address must be 0..0x3f");
        if (value != std::floor(value) || value < 0 || value > 0xffff)
            throw UsageError("--write value must be 0..0xffff");
        run.register_writes.push_back({unsigned(address), unsigned(value)});
    }

    add_slicer_offsets(options, "--slicer-offset-mv", run.offset_extra_mv);
    add_slicer_offsets(options, "--residual-offset-mv", run.residual_offset_mv);
    return run;
}

void print_assumptions(const RunOptions &run)
{
    print("seed", run.seed, 0);
    print("rj_ps_rms", run.rj_ps, 3);
    print("noise_mv_rms", run.noise_mv, 3);
    print("mismatch_mv_rms", run.mismatch_mv, 3);
}

// State codes of the logic that the cases name
constexpr int OFFSET_CAL_STATE = 3;
constexpr int CDR_ACQ_STATE = 4;
constexpr int GAIN_CAL_STATE = 5;
constexpr int OFFSET_RECAL_STATE = 6;
constexpr int CDR_REACQ_STATE = 8;
constexpr int GAIN_TOUCH_STATE = 11;

struct GainCalTime {
    std::optional<double> span_ps;
    long words = 0;
};

RunResult simulate(const Params &params, const RunOptions &run, GainCalTime *gain_cal = nullptr)
{
    StateTimer logic(make_verilated_logic(), GAIN_CAL_STATE);
    RunResult result = run_link(params, run, logic, logic_state_codes());
    if (gain_cal)
        *gain_cal = {logic.span_ps(), logic.cycles()};
    return result;
}

void print_gain_cal(const std::string &prefix, const GainCalTime &gain_cal)
{
    if (!gain_cal.span_ps)
        return;
    print(prefix + "gain_cal_us", *gain_cal.span_ps * 1e-6, 4);
    print(prefix + "gain_cal_words", double(gain_cal.words), 0);
}

// train
int train(const Options &options)
{
    Params params = load_params(options.text("--params"));
    if (!options.has("--ppm"))
        throw UsageError("--ppm is required");
    RunOptions run = run_options(options, params, false);
    CheckerRegisters checker = logic_checker_registers();
    run.read_registers = {checker.errors, checker.bits_low, checker.bits_high, logic_control_registers().trained};

    print("ppm", run.ppm, 1);
    print_assumptions(run);
    print("ref_phase_ps", run.ring_start_ps, 2);
    print("dco_offset_ppm", run.dco_offset_ppm, 1);
    // Keep a failed training running to the end of the window, so its end bounds the lock time.
    run.time_after_fail_ps = run.max_time_ps;
    say("training from reset at " + number_text(run.ppm) + " ppm");

    for (const auto &[address, value] : run.register_writes)
        say("register " + number_text(address) + " written with " + number_text(value) + " at " +
            number_text(run.register_write_ps * 1e-6) + " us");
    if (run.dco_drift.ppm != 0.0)
        say("ring drifting to " + number_text(run.dco_drift.ppm) + " ppm at " +
            number_text(run.dco_drift.rate_ppm_per_us) + " ppm/us from LOCKED, " +
            std::to_string(run.words_after_lock) + " words after lock");

    GainCalTime gain_cal;
    RunResult result = simulate(params, run, &gain_cal);
    bool complete = true;

    print("locked", result.locked, 0);
    print("fail", result.fail, 0);
    print("status", result.status, 0);
    print("end_us", result.end_ps * 1e-6, 3);
    if (result.locked_rise_ps)
        print("locked_rise_us", *result.locked_rise_ps * 1e-6, 4);
    if (result.lock_time_ps) {
        print("lock_time_us", *result.lock_time_ps * 1e-6, 4);
    } else {
        say("no lock: locked must rise and stay high, fail stay low and the words end in an error-free run");
        complete = false;
    }

    // Codes found
    const LogicOutputs &codes = result.final_codes;
    print("band", codes.band, 0);
    print("fine", codes.fine, 0);
    print("peak", codes.peak, 0);
    print("gain", codes.gain, 0);
    print("mon", codes.mon_level, 0);
    print_gain_cal("", gain_cal);
    if (auto trained = trained_codes(result)) {
        print("trained_gain", trained->gain, 0);
        print("trained_peak", trained->peak, 0);
        print("trained_peak_at_end", trained->peak_at_end, 0);
    }
    for (int i = 0; i < SLICERS; ++i)
        print("trim" + std::to_string(i), codes.trim[std::size_t(i)], 0);

    if (result.fll_residual_ppm) {
        print("fll_residual_ppm", *result.fll_residual_ppm, 1);
    } else {
        say("the frequency loop never exited");
        complete = false;
    }
    print("dco_drift_ppm", result.dco_drift_ppm, 1);

    if (result.word_clock_edges > 0) {
        print("word_clock_min_mhz", result.word_clock_min_mhz, 2);
        print("word_clock_max_mhz", result.word_clock_max_mhz, 2);
    } else {
        say("no word clock was seen in training");
        complete = false;
    }

    // After lock
    print("words_after_lock", result.words_after_lock, 0);
    if (result.phase_samples > 0 && result.eye.valid) {
        print("phase_pp_ui", result.phase_pp_ui, 4);
        if (result.settled_phase_samples > 0)
            print("phase_pp_settled_ui", result.settled_phase_pp_ui, 4);
        print("sub_eye_height_lo_mv", result.eye.lo, 2);
        print("sub_eye_height_mid_mv", result.eye.mid, 2);
        print("sub_eye_height_hi_mv", result.eye.hi, 2);
        print("sub_eye_height_mv", result.eye.smallest(), 2);
        print("threshold_margin_lo_mv", result.threshold_margin_mv[LO], 2);
        print("threshold_margin_mid_mv", result.threshold_margin_mv[MID], 2);
        print("threshold_margin_hi_mv", result.threshold_margin_mv[HI], 2);
        print("threshold_margin_mv", *std::min_element(result.threshold_margin_mv.begin(),
                                                        result.threshold_margin_mv.end()), 2);
        print("decision_errors", result.decision_errors, 0);
        print("decision_bits", result.decision_bits, 0);
        print("errors", result.word_errors, 0);
        print("bits", result.word_bits, 0);
        print("checker_errors", double(checker_errors(result)), 0);
        print("checker_bits", double(checker_bits(result)), 0);

        // Pulse at the final codes, at the loop's own instants and at the best fixed delay
        std::vector<std::pair<const char *, std::optional<double>>> figures = {
            {"h1_pct", result.h1_pct},
            {"best_delay_height_mv", result.best_delay_height_mv},
            {"best_delay_ps", result.best_delay_ps},
            {"monitor_fraction", result.monitor_fraction},
            {"data_phase0_ps", result.data_phase0_ps},
        };
        for (const auto &[name, value] : figures) {
            if (value) {
                print(name, *value, std::string(name) == "monitor_fraction" ? 5 : 3);
            } else {
                say(std::string("no ") + name + " after lock");
                complete = false;
            }
        }
    } else {
        say("no samples after lock");
        complete = false;
    }
    if (result.words_after_lock < run.words_after_lock) {
        say("the run ended " + std::to_string(run.words_after_lock - result.words_after_lock) +
            " words short of the count after lock");
        complete = false;
    }
    // A training that never locks is a result, not a failed run, and has its own status.
    if (!result.lock_time_ps)
        return NO_LOCK_STATUS;
    return complete ? 0 : 1;
}

// eye
int eye(const Options &options)
{
    Params params = load_params(options.text("--params"));
    long gain = options.integer("--gain", -1);
    if (gain < 0 || gain >= GAIN_CODES)
        throw UsageError("--gain must be 0..31");
    long peak = options.integer("--peak", params.chain_peak);
    if (peak < 0 || peak >= PEAK_CODES)
        throw UsageError("--peak must be 0..7");
    double ui_ps = options.number("--ui-ps");
    if (ui_ps <= 0)
        throw UsageError("--ui-ps must be positive");

    std::vector<SymbolAt> symbols = read_levels(options.text("--levels"), ui_ps);
    std::vector<std::pair<long, double>> samples = read_samples(options.text("--samples"));

    EyeHeights heights = pattern_eye(params, int(peak), int(gain), symbols, samples);
    if (!heights.valid)
        throw std::runtime_error("the samples do not hold every level on both sides of each threshold");
    print("samples", double(samples.size()), 0);
    print("sub_eye_height_lo_mv", heights.lo, 3);
    print("sub_eye_height_mid_mv", heights.mid, 3);
    print("sub_eye_height_hi_mv", heights.hi, 3);
    print("sub_eye_height_mv", heights.smallest(), 3);
    return 0;
}

// logic-bench
struct Case {
    std::string name;
    RunOptions run;
    std::function<bool(const RunResult &, std::string &)> judge;
    bool calfail = false;
    // case whose trained gain is written to GAIN_SET with the manual gain bit
    std::string manual_gain_from = "";
};

constexpr double LOCK_LIMIT_PS = 10.0e6;

// Offset spread of the calibration cases, so that the trims differ from slicer to slicer
constexpr double CAL_MISMATCH_MV = 10.0;

// h1 that the extra post-cursor leaves at peaking code 7, as a share of the cursor. It puts the peaking sum
// well outside the noise guard and still leaves an eye, which is small, so that case runs without noise.
constexpr double PINNING_H1 = 0.08;

// reference so slow that band 0 at fine 0 runs above its target (1.6 GHz against 1.92 GHz at tt)
constexpr double FAR_SLOW_REF_PPM = -6.0e5;
constexpr double FAST_REF_PPM = 2.0e6;
constexpr double FLL_RESIDUAL_LIMIT_PPM = 100.0;

// Ring drift after training and its rate, and the least distance of the fine code from either end after it
constexpr double DRIFT_PPM = 200000.0;
constexpr double DRIFT_RATE_PPM_PER_US = 250.0;
constexpr int DRIFT_FINE_GUARD = 256;

// Highest gain that monitor_balanced may end on. On the tt set more than 3/16 of the symbols are +3 after
// +-3 from gain 18 up at every peaking code.
constexpr int MONITOR_BALANCED_GAIN_LIMIT = 17;

bool locks_cleanly(const RunResult &result, std::string &why)
{
    if (!result.lock_time_ps) {
        why = "no lasting lock";
        return false;
    }
    if (*result.lock_time_ps > LOCK_LIMIT_PS) {
        why = "lock at " + number_text(*result.lock_time_ps * 1e-6) + " us";
        return false;
    }
    if (result.word_errors > 0 || result.word_bits == 0) {
        why = std::to_string(result.word_errors) + " word errors in " + std::to_string(result.word_bits) +
              " bits from locked on";
        return false;
    }
    if (checker_errors(result) != 0 || checker_bits(result) <= 0) {
        why = "the logic's PRBS checker counted " + std::to_string(checker_errors(result)) + " errors in " +
              std::to_string(checker_bits(result)) + " bits";
        return false;
    }
    return true;
}

bool fll_within_limit(const RunResult &result, std::string &why)
{
    if (!result.fll_residual_ppm) {
        why = "the frequency loop never exited";
        return false;
    }
    if (std::fabs(*result.fll_residual_ppm) > FLL_RESIDUAL_LIMIT_PPM) {
        why = "frequency loop exited " + number_text(*result.fll_residual_ppm) + " ppm off";
        return false;
    }
    return true;
}

std::function<bool(const RunResult &, std::string &)> ends_in_fail(unsigned status)
{
    return [status](const RunResult &result, std::string &why) {
        if (!result.fail || result.locked) {
            why = "ended with fail " + std::to_string(result.fail) + " and locked " + std::to_string(result.locked);
            return false;
        }
        if (result.status != status) {
            why = "ended with status " + std::to_string(result.status) + ", not " + std::to_string(status);
            return false;
        }
        return true;
    };
}

bool locks_with_fll(const RunResult &result, std::string &why)
{
    return fll_within_limit(result, why) && locks_cleanly(result, why);
}

// Post-cursor that leaves h1 at PINNING_H1 at peaking code 7 on any parameter set. A noise-free training
// held at code 7 gives the set's own h1 at the loop's instants there, and the post-cursor adds the rest.
double pinning_post_cursor(const Params &params, RunOptions run, const ControlRegisters &control, double &held_h1_pct)
{
    run.ppm = 300.0;
    run.noise_mv = 0.0;
    run.register_writes = {{control.peak, 7}, {control.control, control.start | control.peak_manual}};
    RunResult held = simulate(params, run);
    if (!held.h1_pct || held.final_codes.peak != 7)
        throw std::runtime_error("the training held at peaking code 7 gave no h1 there");
    held_h1_pct = *held.h1_pct;
    return std::max(0.0, PINNING_H1 - held_h1_pct / 100.0);
}

int logic_bench(const Options &options)
{
    Params params = load_params(options.text("--params"));
    RunOptions base;
    base.words_after_lock = options.integer("--words-after-lock", 2000);
    // Without slicer noise the peaking sums saturate on the few ISI values of PRBS7, and the choice between
    // the last two codes at a reversal becomes a tie.
    base.noise_mv = params.slicer_noise_mv_rms;
    CheckerRegisters checker = logic_checker_registers();
    base.read_registers = {checker.errors, checker.bits_low, checker.bits_high};
    StatusCodes statuses = logic_status_codes();
    ControlRegisters control = logic_control_registers();

    std::vector<Case> cases;
    std::map<std::string, int> gains, peaks;
    for (double ppm : {300.0, -300.0}) {
        Case entry{ppm > 0 ? "lock_plus300" : "lock_minus300", base, {}};
        entry.run.ppm = ppm;
        entry.judge = [](const RunResult &result, std::string &why) {
            return locks_cleanly(result, why) && fll_within_limit(result, why);
        };
        cases.push_back(entry);
    }
    {
        Case entry{"dco_offset_1000ppm", base, {}};
        entry.run.dco_offset_ppm = 1000.0;
        entry.judge = [](const RunResult &result, std::string &why) {
            return fll_within_limit(result, why) && locks_cleanly(result, why);
        };
        cases.push_back(entry);
    }

    // Ring 20% fast and 20% slow at fixed codes after training at 0 ppm, held by the CDR integral alone
    for (double drift : {DRIFT_PPM, -DRIFT_PPM}) {
        Case entry{drift > 0 ? "dco_drift_plus20pct" : "dco_drift_minus20pct", base, {}};
        entry.run.dco_drift = {drift, std::copysign(DRIFT_RATE_PPM_PER_US, drift)};
        entry.run.words_after_lock = std::max(entry.run.words_after_lock, drift_words(entry.run));
        entry.judge = [drift](const RunResult &result, std::string &why) {
            if (!locks_cleanly(result, why))
                return false;
            if (result.locked_falls > 0) {
                why = "locked fell " + std::to_string(result.locked_falls) + " times";
                return false;
            }
            if (result.dco_drift_ppm != drift) {
                why = "the drift reached " + number_text(result.dco_drift_ppm) + " ppm";
                return false;
            }
            int fine = result.final_codes.fine;
            if (fine < DRIFT_FINE_GUARD || fine > FINE_MAX - DRIFT_FINE_GUARD) {
                why = "fine code " + std::to_string(fine) + " at the end of the drift";
                return false;
            }
            return true;
        };
        cases.push_back(entry);
    }

    // Reference phase against the ring: every sixteenth of a 2 ns word, the even ones 8 ps from a ring edge
    for (int k = 0; k < 16; ++k) {
        double phase_ps = 125.0 * k + (k % 2 ? 0.0 : (k % 4 ? -8.0 : 8.0));
        char name[32];
        std::snprintf(name, sizeof name, "ref_phase_%02d", k);
        Case entry{name, base, {}};
        entry.run.ring_start_ps = phase_ps;
        entry.run.ppm = k % 2 ? 300.0 : -300.0;
        entry.judge = [](const RunResult &result, std::string &why) {
            return fll_within_limit(result, why) && locks_cleanly(result, why);
        };
        cases.push_back(entry);
    }

    // Offsets past the old 6-bit range of +-32 codes, one each way, trimmed within two LSB
    double reach_mv = std::min(std::fabs(params.slicer_trim_top_mv), std::fabs(params.slicer_trim_bottom_mv));
    {
        Case entry{"offset_wide_trimmed", base, {}};
        entry.run.ppm = 300.0;
        entry.run.offset_extra_mv[5] = 0.75 * reach_mv;
        entry.run.offset_extra_mv[17] = -0.75 * reach_mv;
        entry.judge = [params, reach_mv](const RunResult &result, std::string &why) {
            if (!locks_cleanly(result, why))
                return false;
            for (auto [index, extra] : {std::pair<int, double>{5, 0.75 * reach_mv}, {17, -0.75 * reach_mv}}) {
                int code = result.final_codes.trim[std::size_t(index)];
                double residual = params.slicer_offset_mv[std::size_t(index)] + extra + trim_shift_mv(params, code);
                if (std::abs(code) <= 32 || std::fabs(residual) > 2.0 * std::fabs(params.slicer_trim_lsb_mv)) {
                    why = "slicer " + std::to_string(index) + " ended at trim " + std::to_string(code) + ", " +
                          number_text(residual) + " mV off";
                    return false;
                }
            }
            return true;
        };
        cases.push_back(entry);
    }

    // Calibration that cannot succeed, past the lowest code on a data slicer and the highest on an edge slicer
    for (auto [name, index, sign] : {std::tuple<const char *, int, double>{"offset_data_slicer", 5, 1.0},
                                     {"offset_edge_slicer", 17, -1.0}}) {
        Case entry{name, base, {}, true};
        entry.run.offset_extra_mv[std::size_t(index)] = sign * 1.5 * std::max(std::fabs(params.slicer_trim_top_mv),
                                                                               std::fabs(params.slicer_trim_bottom_mv));
        int end = (sign > 0) == (params.slicer_trim_lsb_mv > 0) ? TRIM_BOTTOM : TRIM_TOP;
        entry.judge = [fails = ends_in_fail(statuses.offset), index = index, end](const RunResult &result,
                                                                                   std::string &why) {
            if (!fails(result, why))
                return false;
            if (result.final_codes.trim[std::size_t(index)] != end) {
                why = "slicer " + std::to_string(index) + " saturated at trim " +
                      std::to_string(result.final_codes.trim[std::size_t(index)]) + ", not " + std::to_string(end);
                return false;
            }
            return true;
        };
        cases.push_back(entry);
    }

    // Offset calibration with the far end sending through the open input gates, against the same case with no
    // input in calibration mode. Every trim must land within one code of that case's.
    std::map<std::string, std::string> same_trims;
    for (bool zero : {true, false}) {
        Case entry{zero ? "cal_input_zero" : "cal_data_on", base, locks_with_fll};
        entry.run.ppm = 300.0;
        entry.run.mismatch_mv = CAL_MISMATCH_MV;
        entry.run.cal_input_zero = zero;
        if (!zero)
            same_trims[entry.name] = "cal_input_zero";
        cases.push_back(entry);
    }
    {
        Case entry{"ring_stopped", base, ends_in_fail(statuses.no_clock)};
        entry.run.ring_stop_after_reset = true;
        cases.push_back(entry);
    }
    {
        Case entry{"lock_detect_stuck_off", base, {}};
        entry.run.ppm = 300.0;
        entry.run.locked_stuck_off = true;
        entry.judge = [](const RunResult &result, std::string &why) {
            if (result.lock_time_ps) {
                why = "a lock time was taken without locked";
                return false;
            }
            return true;
        };
        cases.push_back(entry);
    }
    {
        Case entry{"prop_step_at_lock", base, {}};
        entry.run.ppm = 300.0;
        entry.judge = [](const RunResult &result, std::string &why) {
            if (!result.locked_rise_ps) {
                why = "locked never rose";
                return false;
            }
            if (!result.prop_big_seen_before_lock || result.prop_big_after_lock) {
                why = std::string("prop_big ") + (result.prop_big_seen_before_lock ? "" : "never high before lock") +
                      (result.prop_big_after_lock ? "high while locked" : "");
                return false;
            }
            return true;
        };
        cases.push_back(entry);
    }

    // Gain started at either end through GAIN_SET and a restart, to train within a code of the gain from reset
    std::map<std::string, std::string> same_gain;
    for (unsigned start : {0u, 31u}) {
        Case entry{"gain_start_" + std::to_string(start), base, locks_with_fll};
        entry.run.ppm = 300.0;
        entry.run.register_writes = {{control.gain_set, start}, {control.control, control.start}};
        same_gain[entry.name] = "lock_plus300";
        cases.push_back(entry);
    }

    // Gain from 31 with the peaking started at either end, the longest walks of GAIN_CAL
    for (unsigned peak : {7u, 0u}) {
        Case entry{"peak_" + std::to_string(peak) + "_gain_31", base, locks_with_fll};
        entry.run.ppm = 300.0;
        entry.run.register_writes = {{control.gain_set, 31}, {control.peak, peak}, {control.control, control.start}};
        cases.push_back(entry);
    }

    // An extra post-cursor that no peaking code takes out holds the code at 7
    {
        say("post-cursor for peak_pinned from a training held at peaking code 7");
        double held_h1_pct = 0.0;
        Case entry{"peak_pinned", base, {}};
        entry.run.ppm = 300.0;

        // A held training that never locks fails this case, not the bench, so a broken logic still
        // counts as failed cases.
        std::string held_error;
        try {
            entry.run.post_cursor = pinning_post_cursor(params, base, control, held_h1_pct);
            print("peak_pinned_held_h1_pct", held_h1_pct, 2);
            print("peak_pinned_post_cursor", entry.run.post_cursor, 4);
        } catch (const std::runtime_error &error) {
            held_error = error.what();
            say(held_error);
        }
        entry.run.noise_mv = 0.0;
        entry.run.read_registers.push_back(control.status);
        entry.judge = [control, held_error](const RunResult &result, std::string &why) {
            if (!held_error.empty()) {
                why = held_error;
                return false;
            }
            if (!locks_with_fll(result, why))
                return false;
            auto status = result.registers.find(control.status);
            if (status == result.registers.end() || !(status->second & control.peak_at_end)) {
                why = "the status register does not show the peaking code held at an end (peaking code " +
                      std::to_string(result.final_codes.peak) + ", gain " + std::to_string(result.final_codes.gain) +
                      ")";
                return false;
            }
            if (result.final_codes.peak != 7) {
                why = "peaking code " + std::to_string(result.final_codes.peak) + ", not 7";
                return false;
            }
            return true;
        };
        cases.push_back(entry);
    }

    // Manual peaking code
    {
        Case entry{"peak_manual", base, {}};
        entry.run.ppm = -300.0;
        entry.run.register_writes = {{control.peak, 3}, {control.control, control.start | control.peak_manual}};
        entry.run.read_registers.push_back(control.trained);
        entry.judge = [control](const RunResult &result, std::string &why) {
            if (!locks_with_fll(result, why))
                return false;
            if (result.final_codes.peak != 3) {
                why = "peaking code " + std::to_string(result.final_codes.peak) + " under a manual 3";
                return false;
            }
            auto trained = trained_codes(result);
            if (!trained || trained->gain != result.final_codes.gain) {
                why = "TRAINED does not read back the gain found";
                return false;
            }
            if (trained->peak != 3 || trained->peak_at_end) {
                why = "TRAINED reads peaking code " + std::to_string(trained->peak) +
                      (trained->peak_at_end ? " held at an end" : "") + " under a manual 3";
                return false;
            }
            return true;
        };
        cases.push_back(entry);
    }

    // Manual gain at the codes that lock_minus300 trained. Manual gain also holds the peaking code at PEAK.
    {
        Case entry{"gain_manual", base, {}};
        entry.run.ppm = -300.0;
        entry.manual_gain_from = "lock_minus300";
        entry.run.read_registers.push_back(control.trained);
        entry.judge = [&gains, &peaks](const RunResult &result, std::string &why) {
            if (!locks_with_fll(result, why))
                return false;
            int manual = gains["lock_minus300"];
            int held = peaks["lock_minus300"];
            if (result.final_codes.gain != manual || result.final_codes.peak != held) {
                why = "gain " + std::to_string(result.final_codes.gain) + ", peaking " +
                      std::to_string(result.final_codes.peak) + " under a manual gain " + std::to_string(manual) +
                      " and PEAK " + std::to_string(held);
                return false;
            }
            auto trained = trained_codes(result);
            if (!trained || trained->gain != manual || trained->peak != held || trained->peak_at_end) {
                why = "TRAINED does not read back the manual gain and the held peaking code";
                return false;
            }
            return true;
        };
        cases.push_back(entry);
    }

    // Every state held to its time-out by its environment. A reference three times too fast from a state on
    // expires the time-outs of the states that count words.
    auto environment = [&base](const char *name, unsigned status, int state) {
        Case entry{name, base, ends_in_fail(status)};
        entry.run.environment_state = state;
        return entry;
    };
    {
        Case entry = environment("band_short", statuses.band_short, -1);
        entry.run.ref_ppm = 1.0e6;
        cases.push_back(entry);
    }
    {
        Case entry = environment("fll_timeout", statuses.fll_timeout, -1);
        entry.run.ref_ppm = FAR_SLOW_REF_PPM;
        cases.push_back(entry);
    }
    {
        Case entry = environment("offset_timeout", statuses.offset_timeout, OFFSET_CAL_STATE);
        entry.run.ref_ppm = FAST_REF_PPM;
        cases.push_back(entry);
    }
    {
        Case entry = environment("cdr_timeout", statuses.cdr_timeout, CDR_ACQ_STATE);
        entry.run.quiet = true;
        entry.run.noise_mv = 0.0;
        cases.push_back(entry);
    }
    // GAIN_CAL ends within its bound on any monitor, so the case takes the longest start of peak_7_gain_31.
    {
        Case entry = environment("gain_timeout", statuses.gain_timeout, GAIN_CAL_STATE);
        entry.run.ref_ppm = FAST_REF_PPM;
        entry.run.register_writes = {{control.gain_set, 31}, {control.peak, 7}, {control.control, control.start}};
        cases.push_back(entry);
    }
    {
        Case entry = environment("gain_saturated", statuses.gain_saturated, GAIN_CAL_STATE);
        entry.run.monitor_share = 0.0;
        cases.push_back(entry);
    }
    // A monitor that reads one eighth at any gain, as the compressed outer level did at high peaking on the
    // ss_hot set, must not hold the gain at 31 while the data slicers take +1 symbols for +3.
    {
        Case entry{"monitor_balanced", base, {}};
        entry.run.ppm = 300.0;
        entry.run.environment_state = GAIN_CAL_STATE;
        entry.run.monitor_share = 0.125;
        entry.run.register_writes = {{control.gain_set, 31}, {control.control, control.start}};
        entry.judge = [](const RunResult &result, std::string &why) {
            if (result.fail) {
                why = "ended in fail with status " + std::to_string(result.status);
                return false;
            }
            if (result.final_codes.gain > MONITOR_BALANCED_GAIN_LIMIT) {
                why = "gain " + std::to_string(result.final_codes.gain) + " above " +
                      std::to_string(MONITOR_BALANCED_GAIN_LIMIT);
                return false;
            }
            return true;
        };
        cases.push_back(entry);
    }
    {
        Case entry = environment("recal_timeout", statuses.recal_timeout, OFFSET_RECAL_STATE);
        entry.run.ref_ppm = FAST_REF_PPM;
        cases.push_back(entry);
    }
    {
        Case entry = environment("reacq_timeout", statuses.reacq_timeout, CDR_REACQ_STATE);
        entry.run.quiet = true;
        entry.run.noise_mv = 0.0;
        cases.push_back(entry);
    }
    {
        Case entry = environment("touch_timeout", statuses.touch_timeout, GAIN_TOUCH_STATE);
        entry.run.ref_ppm = FAST_REF_PPM;
        entry.run.monitor_share = 0.0;
        cases.push_back(entry);
    }

    int failures = 0, calfail_cases = 0;
    std::map<std::string, std::array<int, SLICERS>> trims;
    for (const Case &entry : cases) {
        say("case " + entry.name);
        RunOptions run = entry.run;
        if (!entry.manual_gain_from.empty()) {
            unsigned gain = unsigned(gains.count(entry.manual_gain_from) ? gains[entry.manual_gain_from] : 0);
            unsigned peak = unsigned(peaks.count(entry.manual_gain_from) ? peaks[entry.manual_gain_from] : 0);
            run.register_writes = {{control.gain_set, gain}, {control.peak, peak},
                                   {control.control, control.start | control.gain_manual}};
            print(entry.name + "_set", gain, 0);
            print(entry.name + "_peak_set", peak, 0);
        }
        GainCalTime gain_cal;
        RunResult result = simulate(params, run, &gain_cal);
        std::string why;
        bool pass = entry.judge(result, why);
        gains[entry.name] = result.final_codes.gain;
        peaks[entry.name] = result.final_codes.peak;
        if (pass && same_gain.count(entry.name)) {
            auto reference = gains.find(same_gain[entry.name]);
            if (reference == gains.end()) {
                pass = false;
                why = "case " + same_gain[entry.name] + " has not run";
            } else if (std::abs(result.final_codes.gain - reference->second) > 1) {
                pass = false;
                why = "gain " + std::to_string(result.final_codes.gain) + " at peaking " +
                      std::to_string(result.final_codes.peak) + " against " + std::to_string(reference->second) +
                      " at peaking " + std::to_string(peaks[same_gain[entry.name]]) + " from reset";
            }
        }
        trims[entry.name] = result.final_codes.trim;
        if (pass && same_trims.count(entry.name)) {
            auto reference = trims.find(same_trims[entry.name]);
            if (reference == trims.end()) {
                pass = false;
                why = "case " + same_trims[entry.name] + " has not run";
            } else {
                why = trims_apart(result.final_codes.trim, reference->second, 1);
                pass = why.empty();
            }
        }
        if (pass && entry.calfail)
            ++calfail_cases;
        if (!pass) {
            ++failures;
            say("case " + entry.name + " missed: " + why);
        }
        print(entry.name + "_pass", pass, 0);
        print(entry.name + "_status", result.status, 0);
        print(entry.name + "_gain", result.final_codes.gain, 0);
        print(entry.name + "_peak", result.final_codes.peak, 0);
        if (same_trims.count(entry.name) && trims.count(same_trims[entry.name])) {
            int apart = 0;
            for (int i = 0; i < SLICERS; ++i)
                apart = std::max(apart, std::abs(result.final_codes.trim[std::size_t(i)] -
                                                 trims[same_trims[entry.name]][std::size_t(i)]));
            print(entry.name + "_trim_apart_max", apart, 0);
        }
        if (result.h1_pct)
            print(entry.name + "_h1_pct", *result.h1_pct, 2);
        if (result.lock_time_ps)
            print(entry.name + "_lock_time_us", *result.lock_time_ps * 1e-6, 4);
        if (result.fll_residual_ppm)
            print(entry.name + "_fll_residual_ppm", *result.fll_residual_ppm, 1);
        if (run.dco_drift.ppm != 0.0) {
            print(entry.name + "_dco_drift_ppm", result.dco_drift_ppm, 1);
            print(entry.name + "_fine", result.final_codes.fine, 0);
        }
        print_gain_cal(entry.name + "_", gain_cal);
        if (result.locked_rise_ps) {
            print(entry.name + "_checker_errors", double(checker_errors(result)), 0);
            print(entry.name + "_checker_bits", double(checker_bits(result)), 0);
        }
    }
    print("cases", double(cases.size()), 0);
    print("failures", failures, 0);
    print("calfail_cases", calfail_cases, 0);
    return 0;
}

// jtol
bool tolerates(const Params &params, RunOptions run, double uipp, long bits)
{
    run.sj_uipp = uipp;
    run.sj_bits = bits;
    RunResult result = simulate(params, run);
    bool pass = result.sj_done && result.sj_errors == 0 && result.word_errors == 0 && result.locked && !result.fail;
    say("  " + number_text(uipp) + " UIpp: " + (pass ? "no errors" : "errors or loss of lock") + " (" +
        std::to_string(result.sj_errors) + " in " + std::to_string(result.sj_bits) + " bits)");
    return pass;
}

double jitter_limit(const Params &params, const RunOptions &run, long bits)
{
    const double coarse = 0.1, fine = 0.01, ceiling = 2.0;
    double pass = 0.0;
    double fail = -1.0;
    for (double amplitude = coarse; amplitude <= ceiling + 1e-9; amplitude += coarse) {
        if (tolerates(params, run, amplitude, bits)) {
            pass = amplitude;
        } else {
            fail = amplitude;
            break;
        }
    }
    if (fail < 0)
        return pass;
    while (fail - pass > fine + 1e-9) {
        double middle = 0.5 * (pass + fail);
        if (tolerates(params, run, middle, bits))
            pass = middle;
        else
            fail = middle;
    }
    if (pass == 0.0)
        say("errors even at " + number_text(fail) + " UIpp, the smallest amplitude tried");
    return pass;
}

int jtol(const Options &options)
{
    Params params = load_params(options.text("--params"));
    RunOptions run = run_options(options, params, true);
    run.words_after_lock = 1;
    long bits = options.integer("--bits", 200000);
    if (bits < 1000)
        throw UsageError("--bits must be at least 1000");

    std::vector<double> frequencies = {options.number("--freq-mhz", 20.0)};
    if (options.has("--sweep"))
        frequencies = {1.0, 2.0, 5.0, 10.0, 20.0, 50.0, 100.0};

    print("ppm", run.ppm, 1);
    print_assumptions(run);
    print("jtol_bits", double(bits), 0);
    for (double mhz : frequencies) {
        run.sj_hz = mhz * 1e6;
        say("sinusoidal jitter at " + number_text(mhz) + " MHz");
        double limit = jitter_limit(params, run, bits);
        char name[48];
        std::snprintf(name, sizeof name, "jtol_%gmhz_uipp", mhz);
        print(name, limit, 3);
    }
    return 0;
}

} // namespace

int main(int argc, char **argv)
{
    if (argc < 2 || std::string(argv[1]) == "--help" || std::string(argv[1]) == "-h") {
        std::fputs(usage, argc < 2 ? stderr : stdout);
        return argc < 2 ? 2 : 0;
    }
    std::string command = argv[1];
    const std::vector<std::string> run_flags = {"--params", "--ppm", "--seed", "--rj-ps", "--noise-mv",
                                                "--ref-phase-ps", "--dco-offset-ppm", "--dco-drift-ppm",
                                                "--dco-drift-rate-ppm-per-us", "--slicer-offset-mv",
                                                "--residual-offset-mv", "--mismatch-mv", "--words-after-lock", "--write", "--trace"};
    try {
        if (command == "train")
            return train(Options(argc, argv, run_flags, {"--ring-stop-after-reset"}));
        if (command == "eye")
            return eye(Options(argc, argv, {"--params", "--gain", "--peak", "--levels", "--ui-ps", "--samples"}, {}));
        if (command == "logic-bench")
            return logic_bench(Options(argc, argv, {"--params", "--words-after-lock"}, {}));
        if (command == "jtol")
            return jtol(Options(argc, argv,
                                {"--params", "--freq-mhz", "--bits", "--rj-ps", "--noise-mv", "--ppm", "--seed",
                                 "--mismatch-mv"},
                                {"--sweep"}));
        throw UsageError("unknown command " + command);
    } catch (const UsageError &error) {
        say(error.what());
        std::fputs(usage, stderr);
        return 2;
    } catch (const std::exception &error) {
        say(error.what());
        return 1;
    }
}
