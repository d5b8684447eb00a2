// Closed-loop link simulation around the logic

#include "simulator.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <limits>
#include <memory>
#include <random>
#include <stdexcept>

namespace model {

namespace {

constexpr double NEVER = std::numeric_limits<double>::infinity();
constexpr double REF_HZ = 125e6;
constexpr double NOMINAL_RING_PS = 250.0;
constexpr int FINE_CARRY = 4096;
constexpr int HISTORY = 64;
constexpr double FLL_WINDOW_PS = 1.0e6;
constexpr long SETTLE_WORDS = 1000;

double wrap_ui(double phase)
{
    phase -= std::floor(phase + 0.5);
    return phase;
}

class LinkRun {
public:
    LinkRun(const Params &params, const RunOptions &options, Logic &logic, const StateCodes &states)
        : params_(params), options_(options), logic_(logic), states_(states), levels_(prbs7_levels(options.data_seed)),
          jitter_rng_(options.seed * 3 + 1), noise_rng_(options.seed * 3 + 2), monitor_rng_(options.seed * 3 + 4),
          has_pair_post_cursor_(params.slicer_pair_post_cursor[0] != 0.0 || params.slicer_pair_post_cursor[1] != 0.0 ||
                                params.slicer_pair_post_cursor[2] != 0.0)
    {
        ui_ps_ = UI_PS / (1.0 + options.ppm * 1e-6);

        // Slicer offsets: systematic, seeded mismatch and the case's own
        std::mt19937_64 mismatch_rng(options.seed * 3 + 3);
        for (int i = 0; i < SLICERS; ++i)
            offset_mv_[i] = params.slicer_offset_mv[i] + options.mismatch_mv * normal_(mismatch_rng) +
                            options.offset_extra_mv[i];

        // Whole ring cycles from the last sampling instant of a group to its dout change
        double latency = params.deser_latency_ps / NOMINAL_RING_PS;
        deser_lag_ = std::max(0L, long(std::ceil(latency - 1.0 / 8.0)));

        cycle_index_.fill(-1);
        symbol_cache_index_.fill(std::numeric_limits<long>::min());
        if (!options.trace_path.empty()) {
            trace_.open(options.trace_path);
            if (!trace_)
                throw std::runtime_error("cannot write " + options.trace_path);
            trace_ << "time_us,state,band,fine,freq_error_ppm,phase_error_ui\n";
        }
    }

    RunResult run()
    {
        if (options_.environment_state < 0)
            start_environment();
        next_ref_ps_ = ref_period_ps_ / 2;
        if (!options_.read_registers.empty())
            inputs_.reg_addr = options_.read_registers.front();
        double ring_stop_ps = options_.ring_stop_after_reset ? options_.reset_ps + options_.ring_stop_delay_ps : NEVER;
        bool reset_pending = true;

        // Drive rst_n high, then low, so that every flop sees the edge of its asynchronous reset
        inputs_.rst_n = true;
        evaluate();
        inputs_.rst_n = false;
        evaluate();

        while (!finished()) {
            // Earliest event
            double ring_ps = NEVER;
            if (ring_on_ && freq_per_ps_ > 0)
                ring_ps = std::max(t_, t_ + (double(next_step_) / 8.0 - phi_) / freq_per_ps_);
            double start_ps = ring_start_ps_ ? *ring_start_ps_ : NEVER;
            double reset_ps = reset_pending ? options_.reset_ps : NEVER;
            double next = std::min({ring_ps, next_ref_ps_, start_ps, reset_ps, ring_stop_ps});
            if (next == NEVER)
                throw std::runtime_error("no event left to simulate");
            advance(next);

            if (next == reset_ps) {
                reset_pending = false;
                inputs_.rst_n = true;
                evaluate();
            } else if (next == ring_stop_ps) {
                ring_stop_ps = NEVER;
                ring_dead_ = true;
                ring_on_ = false;
                ring_start_ps_.reset();
            } else if (next == start_ps) {
                ring_start_ps_.reset();
                ring_on_ = true;
                phi_ = 0.0;
                next_step_ = 0;
                update_frequency();
            } else if (next == ring_ps) {
                ring_step();
            } else {
                reference_edge();
            }
        }
        return finish();
    }

private:
    // Ring phase and time
    void advance(double time_ps)
    {
        if (ring_on_)
            phi_ += freq_per_ps_ * (time_ps - t_);
        if (fll_window_) {
            fll_hz_ps_ += integral_hz_ * (time_ps - t_);
            fll_ps_ += time_ps - t_;
        }
        t_ = time_ps;
    }

    // The fine code dithers through its sigma-delta, so the residual is an average from FLL exit until the
    // next state ends, at most 1 us
    void close_fll_window()
    {
        fll_window_ = false;
        if (fll_ps_ > 0)
            result_.fll_residual_ppm = (fll_hz_ps_ / fll_ps_ / (32.0 * REF_HZ) - 1.0) * 1e6;
    }

    void update_frequency()
    {
        const LogicOutputs &out = outputs_;
        double hz = dco_frequency_hz(params_, out.band, out.fine, out.prop_up, out.prop_dn, out.prop_big,
                                     options_.dco_offset_ppm, drift_ppm_);
        freq_per_ps_ = ring_on_ ? hz * 1e-12 : 0.0;
    }

    double jitter() { return options_.rj_ps > 0 ? options_.rj_ps * normal_(jitter_rng_) : 0.0; }
    double noise() { return options_.noise_mv > 0 ? options_.noise_mv * normal_(noise_rng_) : 0.0; }

    // Far-end symbol times with the sinusoidal jitter
    double symbol_time(long k)
    {
        auto slot = std::size_t(k & 255);
        if (symbol_cache_index_[slot] == k)
            return symbol_cache_[slot];
        double nominal = double(k) * ui_ps_;
        double time = nominal;
        if (sj_start_ps_ && nominal > *sj_start_ps_)
            time += 0.5 * options_.sj_uipp * ui_ps_ * std::sin(2.0 * M_PI * options_.sj_hz * 1e-12 * (nominal - *sj_start_ps_));
        symbol_cache_index_[slot] = k;
        symbol_cache_[slot] = time;
        return time;
    }

    int level(long k) const { return k < 0 ? 0 : levels_[std::size_t(k % 127)]; }

    // Chain at a peaking and gain code, built when the logic first sets them
    const Chain &chain_at(int peak, int gain, bool cal_mode = false)
    {
        peak = std::clamp(peak, 0, PEAK_CODES - 1);
        gain = std::clamp(gain, 0, GAIN_CODES - 1);
        auto &slot = (cal_mode ? cal_chains_ : chains_)[std::size_t(peak * GAIN_CODES + gain)];
        if (!slot)
            slot = std::make_unique<Chain>(params_, peak, gain, cal_mode);
        return *slot;
    }

    const Chain &chain() { return chain_at(outputs_.peak, outputs_.gain); }

    // Summed waveform at the slicer inputs before compression
    double raw_waveform(double t) { return raw_waveform(chain(), t); }

    double raw_waveform(const Chain &chain, double t)
    {
        double slack = sj_start_ps_ ? options_.sj_uipp * ui_ps_ : 0.0;
        long first = std::max(0L, long(std::ceil((t - chain.span_end_ps() - slack) / ui_ps_)));
        long last = long(std::floor((t - chain.span_begin_ps() + slack) / ui_ps_));
        double sum = 0.0;
        for (long k = first; k <= last; ++k) {
            if (quiet_ps_ && symbol_time(k) >= *quiet_ps_)
                break;
            sum += (level(k) + options_.post_cursor * level(k - 1)) * chain.pulse(t - symbol_time(k));
        }
        return sum;
    }

    // Waveform of each tap pair
    PairValues pair_waveforms(double t)
    {
        // In calibration mode every slicer sits on the (2,2) pair and sees what the open input gates pass.
        if (outputs_.cal_mode) {
            if (options_.cal_input_zero)
                return {0.0, 0.0, 0.0};
            double v = raw_waveform(chain_at(outputs_.peak, outputs_.gain, true), t);
            return {v, v, v};
        }
        double earlier = has_pair_post_cursor_ ? raw_waveform(t - UI_PS) : 0.0;
        return pair_values(chain(), params_, raw_waveform(t), earlier);
    }

    bool decide(int index, double v_mv)
    {
        double threshold = slicer_threshold_mv(index, params_.delta_mv, outputs_.mon_level, outputs_.cal_mode) +
                           offset_mv_[index] + trim_shift_mv(params_, outputs_.trim[index]);
        if (!outputs_.cal_mode)
            threshold += options_.residual_offset_mv[std::size_t(index)];
        return slicer_sample_gain(params_, index) * v_mv + noise() > threshold;
    }

    // Symbol whose centre at the slicers is nearest to a sampling instant
    long nearest_symbol(double ts, double &phase_ui)
    {
        double peak = chain().peak_time_ps();
        long guess = std::lround((ts - peak) / ui_ps_);
        long best = guess;
        double best_gap = NEVER;
        for (long k = guess - 1; k <= guess + 1; ++k) {
            double gap = ts - (symbol_time(k) + peak);
            if (std::fabs(gap) < std::fabs(best_gap))
                best = k, best_gap = gap;
        }
        phase_ui = best_gap / ui_ps_;
        return best;
    }

    // One eighth of a ring cycle
    void ring_step()
    {
        long step = next_step_++;
        long cycle = step / 8;
        int clock = int(step % 8);
        auto slot = std::size_t(cycle % HISTORY);

        if (clock == 0) {
            cycle_index_[slot] = cycle;
            cycle_bits_[slot] = 0;
        }

        // Slicers on this clock
        double instant = t_ + params_.clock_phase_error_ps[clock] + jitter() + params_.slicer_aperture_offset_ps;
        PairValues v = pair_waveforms(instant);
        if (clock % 2 == 0) {
            int phase = clock / 2;
            for (int kind = LO; kind <= MON; ++kind) {
                int index = slicer_index(phase, kind);
                bool bit = kind == MON && environment_on_ && options_.monitor_share >= 0 && !outputs_.cal_mode
                               ? uniform_(monitor_rng_) < options_.monitor_share
                               : decide(index, v[std::size_t(slicer_pair(index))]);
                if (bit)
                    cycle_bits_[slot] |= 1u << index;
            }
            score_data(phase, instant, v, cycle_bits_[slot] >> (4 * phase));
        } else {
            int phase = clock / 2;
            if (decide(slicer_index(phase, EDGE), v[1]))
                cycle_bits_[slot] |= 1u << slicer_index(phase, EDGE);
        }

        if (clock == 0)
            divider_edge(cycle);
    }

    // Statistics of the data samples after locked rises
    void score_data(int phase, double instant, const PairValues &v, unsigned bits)
    {
        if (outputs_.cal_mode)
            return;
        double phase_ui = 0.0;
        long symbol = nearest_symbol(instant, phase_ui);
        int sent = level(symbol);
        if (phase == 0 && !result_.locked_rise_ps)
            last_phase_ = phase_ui;
        if (symbol < 0 || !result_.locked_rise_ps)
            return;

        eye_.add(sent, v);
        offset_sum_ps_[std::size_t(phase)] += instant - symbol_time(symbol);
        ++offset_count_[std::size_t(phase)];
        if (outputs_.locked) {
            monitor_above_ += (bits >> MON) & 1u;
            ++monitor_symbols_;
        }

        // Margin of each data slicer against its own threshold
        for (int kind = LO; kind <= HI; ++kind) {
            int index = slicer_index(phase, kind);
            double threshold = slicer_threshold_mv(index, params_.delta_mv, outputs_.mon_level, false) +
                               offset_mv_[index] + trim_shift_mv(params_, outputs_.trim[index]) +
                               options_.residual_offset_mv[std::size_t(index)];
            int boundary = 2 * kind - 2;
            double sampled = slicer_sample_gain(params_, index) * v[std::size_t(kind)];
            double margin = sent > boundary ? sampled - threshold : threshold - sampled;
            result_.threshold_margin_mv[kind] = std::min(result_.threshold_margin_mv[kind], margin);
        }
        int count = int(bits & 1u) + int((bits >> 1) & 1u) + int((bits >> 2) & 1u);
        int msb = count >= 2, lsb = count == 1 || count == 2;
        int sent_msb = sent > 0, sent_lsb = sent == -1 || sent == 1;
        long errors = (msb != sent_msb) + (lsb != sent_lsb);
        result_.decision_errors += errors;
        result_.decision_bits += 2;
        if (sj_start_ps_ && instant > *sj_start_ps_) {
            result_.sj_errors += errors;
            result_.sj_bits += 2;
        }

        if (phase == 0) {
            if (result_.phase_samples == 0)
                unwrapped_ = phase_ui;
            else
                unwrapped_ += wrap_ui(phase_ui - last_phase_);
            last_phase_ = phase_ui;
            phase_min_ = std::min(phase_min_, unwrapped_);
            phase_max_ = std::max(phase_max_, unwrapped_);
            ++result_.phase_samples;
            if (result_.words_after_lock >= SETTLE_WORDS) {
                settled_min_ = std::min(settled_min_, unwrapped_);
                settled_max_ = std::max(settled_max_, unwrapped_);
                ++result_.settled_phase_samples;
            }
        }
    }

    // Dividers: clk_1g toggles every two ring cycles, clk_word on its rising edge
    void divider_edge(long cycle)
    {
        if (divider_pending_) {
            divider_pending_ = false;
            divider_on_ = true;
            divider_origin_ = cycle;
            clk_1g_ = false;
            return;
        }
        if (!divider_on_)
            return;
        long count = cycle - divider_origin_;
        if (count <= 0 || count % 2 != 0)
            return;

        clk_1g_ = !clk_1g_;
        if (!clk_1g_) {
            update_dout(cycle);
            return;
        }
        inputs_.clk_word = !inputs_.clk_word;
        evaluate();
        if (inputs_.clk_word)
            word_clock_rise();
    }

    void update_dout(long cycle)
    {
        long first = cycle - 4 - deser_lag_;
        inputs_.dout.fill(0);
        for (int symbol = 0; symbol < 16; ++symbol) {
            long source = first + symbol / 4;
            int phase = symbol % 4;
            auto slot = std::size_t(((source % HISTORY) + HISTORY) % HISTORY);
            unsigned bits = source >= 0 && cycle_index_[slot] == source ? cycle_bits_[slot] : 0u;
            for (int kind = LO; kind <= EDGE; ++kind) {
                if ((bits >> slicer_index(phase, kind)) & 1u) {
                    int bit = 5 * symbol + kind;
                    inputs_.dout[std::size_t(bit / 32)] |= 1u << (bit % 32);
                }
            }
        }
    }

    void word_clock_rise()
    {
        // Word clock seen in training
        if (last_word_rise_ps_ && !result_.locked_rise_ps) {
            double mhz = 1e6 / (t_ - *last_word_rise_ps_);
            if (result_.word_clock_edges == 0)
                result_.word_clock_min_mhz = result_.word_clock_max_mhz = mhz;
            result_.word_clock_min_mhz = std::min(result_.word_clock_min_mhz, mhz);
            result_.word_clock_max_mhz = std::max(result_.word_clock_max_mhz, mhz);
            ++result_.word_clock_edges;
        }
        last_word_rise_ps_ = t_;

        // Register writes, then reads in turn, each answered on the next rising edge
        if (write_turn_ < options_.register_writes.size() && t_ >= options_.register_write_ps) {
            inputs_.reg_we = true;
            inputs_.reg_addr = options_.register_writes[write_turn_].first;
            inputs_.reg_wdata = options_.register_writes[write_turn_].second;
            ++write_turn_;
            reading_ = false;
        } else {
            inputs_.reg_we = false;
            if (!options_.read_registers.empty()) {
                if (reading_)
                    result_.registers[inputs_.reg_addr] = outputs_.reg_rdata;
                register_turn_ = (register_turn_ + 1) % options_.read_registers.size();
                inputs_.reg_addr = options_.read_registers[register_turn_];
                reading_ = true;
            }
        }

        // Received words
        if (!outputs_.word_valid) {
            recurrence_.restart();
            return;
        }
        bool clean = recurrence_.word(outputs_.word);
        evidence_.words.push_back({t_, clean});
        if (result_.locked_rise_ps) {
            sequence_.word(outputs_.word);
            ++result_.words_after_lock;
        }
    }

    // Reference clock and its phase sampler
    void reference_edge()
    {
        inputs_.ref_clk = !inputs_.ref_clk;
        next_ref_ps_ += ref_period_ps_ / 2;
        if (inputs_.ref_clk) {
            stamp_old_ = visible_stamp();
            stamp_new_ = reference_stamp(phi_);
            stamp_edge_ps_ = t_;
            stamp_valid_ps_ = t_ + params_.ref_sampler_delay_ps;
            write_trace();
        }
        evaluate();
    }

    // A stamp read while the sampler settles is garbled on purpose, so that an early read shows up
    unsigned visible_stamp() const
    {
        if (t_ >= stamp_valid_ps_)
            return stamp_new_;
        if (t_ <= stamp_edge_ps_)
            return stamp_old_;
        return stamp_old_ ^ stamp_new_;
    }

    void write_trace()
    {
        if (!trace_.is_open())
            return;
        const LogicOutputs &out = outputs_;
        double hz = dco_frequency_hz(params_, out.band, out.fine, out.prop_up, out.prop_dn, out.prop_big,
                                     options_.dco_offset_ppm, drift_ppm_);
        double error_ppm = ring_on_ ? (hz / (32.0 * REF_HZ) - 1.0) * 1e6 : std::nan("");
        char line[160];
        std::snprintf(line, sizeof line, "%.4f,%d,%d,%d,%.1f,%.4f\n", t_ * 1e-6, out.state, out.band, out.fine,
                      error_ppm, last_phase_);
        trace_ << line;
    }

    void start_environment()
    {
        environment_on_ = true;
        ref_period_ps_ = REF_PERIOD_PS / (1.0 + options_.ref_ppm * 1e-6);
        if (options_.quiet)
            quiet_ps_ = t_;
    }

    // The logic at this instant
    void evaluate()
    {
        inputs_.ref_phase = visible_stamp();
        logic_.eval(inputs_, t_);
        apply(logic_.outputs());
    }

    void apply(LogicOutputs next)
    {
        if (options_.locked_stuck_off)
            next.locked = false;
        LogicOutputs previous = outputs_;
        outputs_ = next;

        // Ring enable and divider reset
        if (next.dco_en && !previous.dco_en && !ring_dead_ && !ring_on_)
            ring_start_ps_ = t_ + options_.ring_start_ps;
        if (!next.dco_en) {
            ring_on_ = false;
            ring_start_ps_.reset();
            divider_on_ = divider_pending_ = false;
        }
        if (next.div_rst) {
            divider_on_ = divider_pending_ = false;
            clk_1g_ = false;
        } else if (!divider_on_ && !divider_pending_) {
            divider_pending_ = true;
        }

        // Phase kick at the fine carry
        bool crossed_up = previous.fine < FINE_CARRY && next.fine >= FINE_CARRY;
        bool crossed_down = previous.fine >= FINE_CARRY && next.fine < FINE_CARRY;
        if (ring_on_ && (crossed_up || crossed_down)) {
            double kick_ps = crossed_up ? params_.ring_carry_phase_step_ps : -params_.ring_carry_phase_step_ps;
            phi_ -= kick_ps * freq_per_ps_;
        }

        // The drift is stepped at every evaluation of the logic, at most a word clock edge apart, which leaves
        // its ramp within a small fraction of a ppm.
        if (!drift_start_ps_ && states_.locked >= 0 && next.state == states_.locked)
            drift_start_ps_ = t_;
        if (drift_start_ps_)
            drift_ppm_ = options_.dco_drift.at((t_ - *drift_start_ps_) * 1e-6);
        update_frequency();

        // Sequencer milestones
        if (next.locked && !previous.locked) {
            result_.locked_rise_ps = t_;
            locked_fell_ = false;
            if (options_.sj_uipp > 0 && !sj_start_ps_)
                sj_start_ps_ = t_;
        }
        if (!next.locked && previous.locked) {
            locked_fell_ = true;
            ++result_.locked_falls;
        }
        if (next.fail && !previous.fail && !result_.fail_rise_ps)
            result_.fail_rise_ps = t_;
        integral_hz_ = dco_frequency_hz(params_, next.band, next.fine, 0, 0, 0, options_.dco_offset_ppm, drift_ppm_);
        if (fll_window_ && fll_ps_ >= FLL_WINDOW_PS)
            close_fll_window();
        if (next.state != previous.state) {
            if (next.state == options_.environment_state && !environment_on_)
                start_environment();
            if (fll_window_)
                close_fll_window();
            // A restart leaves FLL for RESET with the band search ahead of it, which is no exit of the loop.
            bool into_training = states_.after_fll < 0 || next.state == states_.after_fll;
            if (previous.state == states_.fll && states_.fll >= 0 && !next.fail && into_training && !fll_seen_exit_ &&
                ring_on_) {
                fll_seen_exit_ = true;
                fll_window_ = true;
            }
            if (std::find(result_.states_seen.begin(), result_.states_seen.end(), next.state) ==
                result_.states_seen.end())
                result_.states_seen.push_back(next.state);
        }
        if (inputs_.rst_n && !next.locked && next.prop_big && !result_.locked_rise_ps)
            result_.prop_big_seen_before_lock = true;
        if (result_.locked_rise_ps && next.locked && next.prop_big)
            result_.prop_big_after_lock = true;
    }

    bool finished()
    {
        if (result_.locked_rise_ps) {
            if (options_.sj_uipp > 0)
                return result_.sj_bits >= options_.sj_bits ||
                       t_ > *result_.locked_rise_ps + double(options_.sj_bits) * ui_ps_ + 2e6;
            return result_.words_after_lock >= options_.words_after_lock ||
                   t_ > *result_.locked_rise_ps + 2.0 * 2000.0 * double(options_.words_after_lock) + 1e6;
        }
        if (result_.fail_rise_ps)
            return t_ > *result_.fail_rise_ps + options_.time_after_fail_ps;
        return t_ > options_.max_time_ps;
    }

    RunResult finish()
    {
        if (fll_window_)
            close_fll_window();
        result_.end_ps = t_;
        result_.locked = outputs_.locked;
        result_.fail = outputs_.fail;
        result_.status = outputs_.status;
        result_.final_codes = outputs_;
        result_.dco_drift_ppm = drift_ppm_;
        result_.eye = eye_.heights(params_.slicer_sample_gain);
        result_.phase_pp_ui = result_.phase_samples ? phase_max_ - phase_min_ : 0.0;
        result_.settled_phase_pp_ui = result_.settled_phase_samples ? settled_max_ - settled_min_ : 0.0;
        result_.word_errors = sequence_.errors();
        result_.word_bits = sequence_.bits();
        result_.sj_done = options_.sj_uipp > 0 && result_.sj_bits >= options_.sj_bits;

        after_lock_figures();

        evidence_.locked_rise_ps = result_.locked_rise_ps;
        evidence_.locked_to_end = outputs_.locked && !locked_fell_;
        evidence_.fail_low_to_end = !result_.fail_rise_ps && !outputs_.fail;
        result_.lock_time_ps = lock_time_ps(evidence_);
        return result_;
    }

    // Cursor and first post-cursor of the final chain at each data phase's mean instant, the mean instant of
    // phase 0 after its symbol's start, the monitor count and the eye at the best fixed delay
    void after_lock_figures()
    {
        const Chain &last = chain_at(outputs_.peak, outputs_.gain);
        double cursor = 0.0, post = 0.0;
        int phases = 0;
        for (int phase = 0; phase < 4; ++phase) {
            long count = offset_count_[std::size_t(phase)];
            if (count == 0)
                continue;
            double offset = offset_sum_ps_[std::size_t(phase)] / double(count);
            cursor += last.pulse(offset);
            post += last.pulse(offset + ui_ps_);
            ++phases;
            if (phase == 0)
                result_.data_phase0_ps = offset;
        }
        if (phases == 4 && cursor != 0.0)
            result_.h1_pct = 100.0 * post / cursor;
        if (monitor_symbols_ > 0)
            result_.monitor_fraction = double(monitor_above_) / double(monitor_symbols_);
        if (result_.locked_rise_ps) {
            FixedDelayEye best = best_delay_eye(last, levels_, ui_ps_, params_.chain_dt_ps,
                                                params_.slicer_sample_gain, params_.slicer_pair_post_cursor);
            if (best.valid) {
                result_.best_delay_height_mv = best.height_mv;
                result_.best_delay_ps = best.delay_ps;
            }
        }
    }

    const Params &params_;
    const RunOptions &options_;
    Logic &logic_;
    StateCodes states_;
    std::array<std::unique_ptr<Chain>, PEAK_CODES * GAIN_CODES> chains_;
    std::array<std::unique_ptr<Chain>, PEAK_CODES * GAIN_CODES> cal_chains_;
    std::vector<int> levels_;
    double ui_ps_ = UI_PS;
    std::array<double, SLICERS> offset_mv_{};
    std::mt19937_64 jitter_rng_, noise_rng_;
    std::normal_distribution<double> normal_{0.0, 1.0};
    std::mt19937_64 monitor_rng_;
    std::uniform_real_distribution<double> uniform_{0.0, 1.0};
    bool environment_on_ = false;
    std::optional<double> quiet_ps_;
    double ref_period_ps_ = REF_PERIOD_PS;
    std::size_t write_turn_ = 0;
    bool reading_ = true;
    long deser_lag_ = 0;

    double t_ = 0.0;
    bool ring_on_ = false, ring_dead_ = false;
    std::optional<double> ring_start_ps_;
    double phi_ = 0.0, freq_per_ps_ = 0.0;
    long next_step_ = 0;
    std::optional<double> drift_start_ps_;
    double drift_ppm_ = 0.0;

    bool divider_pending_ = false, divider_on_ = false, clk_1g_ = false;
    long divider_origin_ = 0;
    std::array<unsigned, HISTORY> cycle_bits_{};
    std::array<long, HISTORY> cycle_index_{};

    double next_ref_ps_ = 0.0;
    unsigned stamp_old_ = 0, stamp_new_ = 0;
    double stamp_edge_ps_ = -NEVER, stamp_valid_ps_ = -NEVER;

    std::optional<double> sj_start_ps_;
    std::array<long, 256> symbol_cache_index_{};
    std::array<double, 256> symbol_cache_{};

    LogicInputs inputs_;
    LogicOutputs outputs_;
    bool locked_fell_ = false;
    std::optional<double> last_word_rise_ps_;
    std::size_t register_turn_ = 0;
    bool fll_window_ = false, fll_seen_exit_ = false;
    double integral_hz_ = 0.0, fll_hz_ps_ = 0.0, fll_ps_ = 0.0;

    RunResult result_;
    EyeAccumulator eye_;
    bool has_pair_post_cursor_;
    RecurrenceCheck recurrence_;
    SequenceCheck sequence_;
    LockEvidence evidence_;
    double unwrapped_ = 0.0, last_phase_ = 0.0;
    double phase_min_ = NEVER, phase_max_ = -NEVER;
    double settled_min_ = NEVER, settled_max_ = -NEVER;
    std::array<double, 4> offset_sum_ps_{};
    std::array<long, 4> offset_count_{};
    long monitor_above_ = 0, monitor_symbols_ = 0;
    std::ofstream trace_;
};

} // namespace

RunResult run_link(const Params &params, const RunOptions &options, Logic &logic, const StateCodes &states)
{
    LinkRun run(params, options, logic, states);
    return run.run();
}

long drift_words(const RunOptions &options)
{
    if (options.dco_drift.ppm == 0.0)
        return 0;
    double word_ps = 32.0 * UI_PS / (1.0 + options.ppm * 1e-6);
    return long(std::ceil((options.dco_drift.ramp_us() + DRIFT_HOLD_US) * 1e6 / word_ps));
}

namespace {

double pattern_sum(const Chain &chain, const std::vector<SymbolAt> &symbols, double t_ps)
{
    double sum = 0.0;
    for (const SymbolAt &symbol : symbols) {
        double age = t_ps - symbol.start_ps;
        if (age >= chain.span_begin_ps() && age <= chain.span_end_ps())
            sum += symbol.level * chain.pulse(age);
    }
    return sum;
}

} // namespace

double pattern_waveform(const Chain &chain, const std::vector<SymbolAt> &symbols, double t_ps)
{
    return chain.compress(pattern_sum(chain, symbols, t_ps));
}

EyeHeights pattern_eye(const Params &params, int peak, int gain, const std::vector<SymbolAt> &symbols,
                       const std::vector<std::pair<long, double>> &samples)
{
    Chain chain(params, peak, gain);
    EyeAccumulator eye;
    for (const auto &[index, offset_ps] : samples) {
        if (index < 0 || std::size_t(index) >= symbols.size())
            throw std::runtime_error("sample of symbol " + std::to_string(index) + " is outside the pattern");
        const SymbolAt &symbol = symbols[std::size_t(index)];
        double t = symbol.start_ps + offset_ps;
        eye.add(symbol.level,
                pair_values(chain, params, pattern_sum(chain, symbols, t), pattern_sum(chain, symbols, t - UI_PS)));
    }
    return eye.heights(params.slicer_sample_gain);
}

FixedDelayEye best_delay_eye(const Chain &chain, const std::vector<int> &levels, double ui_ps, double step_ps,
                             const PairGains &gains, const PairValues &post_cursor)
{
    FixedDelayEye best;
    long period = long(levels.size());
    if (period == 0 || ui_ps <= 0 || step_ps <= 0)
        return best;
    int half = int(std::floor(0.5 * ui_ps / step_ps));
    for (int step = -half; step <= half; ++step) {
        double delay = chain.peak_time_ps() + step * step_ps;

        // Every symbol of the repeating pattern at this delay, with the symbols around it
        long first = long(std::ceil((chain.span_begin_ps() - delay) / ui_ps));
        long last = long(std::floor((chain.span_end_ps() - delay) / ui_ps));
        EyeAccumulator eye;
        for (long k = 0; k < period; ++k) {
            double sum = 0.0, earlier = 0.0;
            for (long j = first - 2; j <= last + 2; ++j) {
                int level = levels[std::size_t(((k - j) % period + period) % period)];
                sum += level * chain.pulse(delay + double(j) * ui_ps);
                earlier += level * chain.pulse(delay - UI_PS + double(j) * ui_ps);
            }
            PairValues v;
            for (std::size_t pair = 0; pair < 3; ++pair)
                v[pair] = chain.compress(sum + post_cursor[pair] * earlier);
            eye.add(levels[std::size_t(k)], v);
        }
        EyeHeights heights = eye.heights(gains);
        if (heights.valid && (!best.valid || heights.smallest() > best.height_mv))
            best = {true, heights.smallest(), delay};
    }
    return best;
}

} // namespace model
