// Ports of the training logic as the model drives them
#pragma once

#include <array>
#include <cstdint>
#include <memory>

namespace model {

struct LogicInputs {
    bool clk_word = false;
    bool ref_clk = false;
    bool rst_n = false;
    unsigned reg_addr = 0;
    unsigned reg_wdata = 0;
    bool reg_we = false;
    std::array<std::uint32_t, 3> dout{};
    unsigned ref_phase = 0;
};

struct LogicOutputs {
    unsigned reg_rdata = 0;
    std::uint64_t word = 0;
    bool word_valid = false;
    bool locked = false;
    bool fail = false;
    unsigned status = 0;
    bool dco_en = false;
    bool div_rst = true;
    int band = 0;
    int fine = 0;
    int prop_up = 0, prop_dn = 0, prop_big = 0;
    int peak = 0;
    int gain = 0;
    int mon_level = 0;
    std::array<int, 20> trim{};
    bool cal_mode = false;
    int state = -1;
};

class Logic {
public:
    virtual ~Logic() = default;
    virtual void eval(const LogicInputs &inputs, double time_ps) = 0;
    virtual LogicOutputs outputs() const = 0;
};

// Sequencer state and status codes of the logic
struct StateCodes {
    int fll = -1;
    int locked = -1;
    int after_fll = -1;
};

struct StatusCodes {
    unsigned offset = 0;
    unsigned no_clock = 0;
    unsigned band_short = 0;
    unsigned fll_timeout = 0;
    unsigned offset_timeout = 0;
    unsigned cdr_timeout = 0;
    unsigned gain_timeout = 0;
    unsigned gain_saturated = 0;
    unsigned recal_timeout = 0;
    unsigned reacq_timeout = 0;
    unsigned touch_timeout = 0;
};

// Control registers and their bits
struct ControlRegisters {
    unsigned control = 0;
    unsigned status = 0;
    unsigned gain_set = 0;
    unsigned peak = 0;
    unsigned trained = 0;
    unsigned start = 0;
    unsigned gain_manual = 0;
    unsigned peak_manual = 0;
    unsigned peak_at_end = 0;
};

// Registers of the logic's own PRBS checker, cleared when locked rises
struct CheckerRegisters {
    unsigned errors = 0;
    unsigned bits_low = 0;
    unsigned bits_high = 0;
};

StateCodes logic_state_codes();
StatusCodes logic_status_codes();
CheckerRegisters logic_checker_registers();
ControlRegisters logic_control_registers();

// Verilated baize_logic, one instance with its own context
std::unique_ptr<Logic> make_verilated_logic();

} // namespace model
