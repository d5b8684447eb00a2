// Closed-loop link simulation around the logic
#pragma once

#include "checks.hpp"
#include "link.hpp"
#include "logic_port.hpp"
#include "params.hpp"

#include <array>
#include <map>
#include <optional>
#include <string>
#include <vector>

namespace model {

struct RunOptions {
    double ppm = 0.0;
    unsigned data_seed = 0x55;
    unsigned seed = 1;
    double rj_ps = 0.0;
    double noise_mv = 0.0;
    double mismatch_mv = 0.0;
    double ring_start_ps = 0.0;
    double dco_offset_ppm = 0.0;
    DcoDrift dco_drift;
    std::array<double, SLICERS> offset_extra_mv{};
    // Offset that calibration does not see (left after trim), added outside calibration mode only
    std::array<double, SLICERS> residual_offset_mv{};
    // Zero input in calibration mode, as an ideal isolation would give, in place of chain_cal_fir
    bool cal_input_zero = false;
    bool ring_stop_after_reset = false;
    double ring_stop_delay_ps = 1.0e6;
    double reset_ps = 20000.0;

    // Sinusoidal jitter on the data, switched on when locked rises
    double sj_uipp = 0.0;
    double sj_hz = 20e6;
    long sj_bits = 0;

    double max_time_ps = 20.0e6;
    long words_after_lock = 100000;
    double time_after_fail_ps = 1.0e6;
    std::string trace_path;

    // Masks the logic's locked output, as a lock detect stuck off would
    bool locked_stuck_off = false;

    // Bench environment of the logic, from the start or from the first entry to a state: a reference offset,
    // data that stops, and monitor slicers that fire at random on a share of their samples (0 never fires,
    // negative leaves them on the waveform). The extra post-cursor, a share of the pulse one UI late,
    // holds throughout.
    int environment_state = -1;
    double ref_ppm = 0.0;
    bool quiet = false;
    double monitor_share = -1.0;
    double post_cursor = 0.0;

    // Register writes (address, data), one a word from the first word-clock edge after the given time
    std::vector<std::pair<unsigned, unsigned>> register_writes;
    double register_write_ps = 0.5e6;

    // Register addresses read in turn on the word clock
    std::vector<unsigned> read_registers;
};

struct RunResult {
    bool locked = false;
    bool fail = false;
    unsigned status = 0;
    std::optional<double> locked_rise_ps;
    long locked_falls = 0;
    std::optional<double> fail_rise_ps;
    std::optional<double> lock_time_ps;
    double end_ps = 0.0;

    LogicOutputs final_codes;
    std::optional<double> fll_residual_ppm;
    double dco_drift_ppm = 0.0;
    std::vector<int> states_seen;

    double word_clock_min_mhz = 0.0;
    double word_clock_max_mhz = 0.0;
    long word_clock_edges = 0;

    // after locked rises
    double phase_pp_ui = 0.0;
    long phase_samples = 0;
    double settled_phase_pp_ui = 0.0;
    long settled_phase_samples = 0;
    EyeHeights eye;
    std::array<double, 3> threshold_margin_mv{1e300, 1e300, 1e300};
    long decision_errors = 0;
    long decision_bits = 0;
    long word_errors = 0;
    long word_bits = 0;
    long words_after_lock = 0;

    // proportional step around locked
    bool prop_big_seen_before_lock = false;
    bool prop_big_after_lock = false;

    // last value read from each register
    std::map<unsigned, unsigned> registers;

    // jitter tolerance window
    long sj_errors = 0;
    long sj_bits = 0;
    bool sj_done = false;

    // pulse at the final codes against the loop's own sampling instants, after locked rises
    std::optional<double> h1_pct;
    std::optional<double> data_phase0_ps;
    std::optional<double> monitor_fraction;
    std::optional<double> best_delay_height_mv;
    std::optional<double> best_delay_ps;
};

RunResult run_link(const Params &params, const RunOptions &options, Logic &logic, const StateCodes &states);

// Words after lock that cover the DCO drift's ramp and a hold of DRIFT_HOLD_US, at the word rate of the data
constexpr double DRIFT_HOLD_US = 20.0;
long drift_words(const RunOptions &options);

// Sub-eye heights for a pattern sampled at listed instants (the eye subcommand)
struct SymbolAt {
    int level;
    double start_ps;
};

double pattern_waveform(const Chain &chain, const std::vector<SymbolAt> &symbols, double t_ps);

EyeHeights pattern_eye(const Params &params, int peak, int gain, const std::vector<SymbolAt> &symbols,
                       const std::vector<std::pair<long, double>> &samples);

// Smallest sub-eye of a repeating pattern sampled at one delay after every symbol's start, at the delay
// within half a UI of the pulse's largest sample that opens it most
struct FixedDelayEye {
    bool valid = false;
    double height_mv = 0.0;
    double delay_ps = 0.0;
};

FixedDelayEye best_delay_eye(const Chain &chain, const std::vector<int> &levels, double ui_ps, double step_ps,
                             const PairGains &gains = UNIT_GAINS, const PairValues &post_cursor = {0.0, 0.0, 0.0});

} // namespace model
