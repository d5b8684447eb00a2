// Verilated training logic

#include "link.hpp"
#include "logic_port.hpp"

#include "Vbaize_logic.h"
#include "verilated.h"

namespace model {

namespace {

// Sequencer and status codes of rtl/sequencer.sv and rtl/baize_logic.sv. While fail is low, status
// carries the state.
constexpr int FLL_STATE = 2;
constexpr int LOCKED_STATE = 9;
constexpr int OFFSET_CAL_STATE = 3;
constexpr int FAIL_STATE = 10;
constexpr unsigned BAND_SHORT = 2;
constexpr unsigned FLL_TIMEOUT = 3;
constexpr unsigned OFFSET_TIMEOUT = 4;
constexpr unsigned OFFSET_SATURATED = 5;
constexpr unsigned CDR_TIMEOUT = 6;
constexpr unsigned GAIN_TIMEOUT = 7;
constexpr unsigned GAIN_SATURATED = 8;
constexpr unsigned RECAL_TIMEOUT = 9;
constexpr unsigned REACQ_TIMEOUT = 11;
constexpr unsigned NO_CLOCK = 12;
constexpr unsigned TOUCH_TIMEOUT = 13;

// rtl/register_file.sv and the status word of rtl/baize_logic.sv
constexpr unsigned CONTROL = 0x00;
constexpr unsigned STATUS = 0x01;
constexpr unsigned GAIN_SET = 0x04;
constexpr unsigned PEAK = 0x05;
constexpr unsigned TRAINED = 0x15;
constexpr unsigned START_BIT = 1u << 0;
constexpr unsigned GAIN_MANUAL_BIT = 1u << 4;
constexpr unsigned PEAK_MANUAL_BIT = 1u << 10;
constexpr unsigned PEAK_AT_END_BIT = 1u << 13;
constexpr unsigned PRBS_ERRORS = 0x12;
constexpr unsigned PRBS_BITS_LOW = 0x13;
constexpr unsigned PRBS_BITS_HIGH = 0x14;

class VerilatedLogic : public Logic {
public:
    VerilatedLogic() : context_(new VerilatedContext), top_(new Vbaize_logic(context_.get(), "baize_logic"))
    {
        context_->debug(0);
    }

    ~VerilatedLogic() override { top_->final(); }

    void eval(const LogicInputs &in, double time_ps) override
    {
        context_->time(std::uint64_t(time_ps < 0 ? 0 : time_ps));
        top_->clk_word = in.clk_word;
        top_->ref_clk = in.ref_clk;
        top_->rst_n = in.rst_n;
        top_->reg_addr = in.reg_addr & 0x3f;
        top_->reg_wdata = in.reg_wdata & 0xffff;
        top_->reg_we = in.reg_we;
        for (int i = 0; i < 3; ++i)
            top_->dout[i] = in.dout[std::size_t(i)] & (i == 2 ? 0xffffu : 0xffffffffu);
        top_->ref_phase = in.ref_phase & 0x7ff;
        top_->eval();
    }

    LogicOutputs outputs() const override
    {
        LogicOutputs out;
        out.reg_rdata = top_->reg_rdata;
        out.word = top_->word;
        out.word_valid = top_->word_valid;
        out.locked = top_->locked;
        out.fail = top_->fail;
        out.status = top_->status;
        out.dco_en = top_->dco_en;
        out.div_rst = top_->div_rst;
        out.band = top_->band;
        out.fine = top_->fine;
        out.prop_up = top_->prop_up;
        out.prop_dn = top_->prop_dn;
        out.prop_big = top_->prop_big;
        out.peak = top_->peak;
        out.gain = top_->gain;
        out.mon_level = top_->mon_level;
        out.cal_mode = top_->cal_mode;
        for (int i = 0; i < 20; ++i) {
            int bit = TRIM_BITS * i;
            std::uint64_t low = top_->trim[bit / 32] >> (bit % 32);
            if (bit % 32 > 32 - TRIM_BITS)
                low |= std::uint64_t(top_->trim[bit / 32 + 1]) << (32 - bit % 32);
            out.trim[std::size_t(i)] = trim_code(low);
        }
        out.state = out.fail ? FAIL_STATE : int(out.status);
        return out;
    }

private:
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vbaize_logic> top_;
};

} // namespace

StateCodes logic_state_codes() { return {FLL_STATE, LOCKED_STATE, OFFSET_CAL_STATE}; }

StatusCodes logic_status_codes()
{
    return {OFFSET_SATURATED, NO_CLOCK, BAND_SHORT, FLL_TIMEOUT, OFFSET_TIMEOUT, CDR_TIMEOUT,
            GAIN_TIMEOUT, GAIN_SATURATED, RECAL_TIMEOUT, REACQ_TIMEOUT, TOUCH_TIMEOUT};
}

CheckerRegisters logic_checker_registers() { return {PRBS_ERRORS, PRBS_BITS_LOW, PRBS_BITS_HIGH}; }

ControlRegisters logic_control_registers()
{
    return {CONTROL, STATUS, GAIN_SET, PEAK, TRAINED, START_BIT, GAIN_MANUAL_BIT, PEAK_MANUAL_BIT, PEAK_AT_END_BIT};
}

std::unique_ptr<Logic> make_verilated_logic() { return std::make_unique<VerilatedLogic>(); }

} // namespace model
