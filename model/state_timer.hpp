// Time spent in one state of the logic
#pragma once

#include "logic_port.hpp"

#include <memory>
#include <optional>
#include <utility>

namespace model {

// Wraps the logic and keeps the time and the word-clock rising edges of the last visit to one state, as the
// logic's own status shows it
class StateTimer : public Logic {
public:
    StateTimer(std::unique_ptr<Logic> inner, int state) : inner_(std::move(inner)), state_(state) {}

    void eval(const LogicInputs &inputs, double time_ps) override
    {
        inner_->eval(inputs, time_ps);
        outputs_ = inner_->outputs();
        bool inside = outputs_.state == state_;
        if (inside && !inside_) {
            visited_ = true;
            entry_ps_ = time_ps;
            cycles_ = 0;
        }
        if (!inside && inside_)
            exit_ps_ = time_ps;
        if (inside && inputs.clk_word && !clock_)
            ++cycles_;
        clock_ = inputs.clk_word;
        inside_ = inside;
        last_ps_ = time_ps;
    }

    LogicOutputs outputs() const override { return outputs_; }

    // Until the last evaluation if the state has not been left
    std::optional<double> span_ps() const
    {
        if (!visited_)
            return std::nullopt;
        return (inside_ ? last_ps_ : exit_ps_) - entry_ps_;
    }

    long cycles() const { return cycles_; }

private:
    std::unique_ptr<Logic> inner_;
    int state_;
    LogicOutputs outputs_;
    bool inside_ = false;
    bool clock_ = false;
    long cycles_ = 0;
    bool visited_ = false;
    double entry_ps_ = 0.0;
    double exit_ps_ = 0.0;
    double last_ps_ = 0.0;
};

} // namespace model
