// Training sequencer

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       tick,
    input  logic       start,
    input  logic       halt,
    input  logic       band_done,
    input  logic       band_fail,
    input  logic       fll_done,
    input  logic       offset_done,
    input  logic       offset_fail,
    input  logic       lock,
    input  logic       gain_done,
    input  logic       gain_fail,
    output logic [3:0] state,
    output logic [3:0] fail_code
);

    // states
    localparam logic [3:0] RESET = 4'd0;
    localparam logic [3:0] BAND = 4'd1;
    localparam logic [3:0] FLL = 4'd2;
    localparam logic [3:0] OFFSET_CAL = 4'd3;
    localparam logic [3:0] CDR_ACQ = 4'd4;
    localparam logic [3:0] GAIN_CAL = 4'd5;
    localparam logic [3:0] OFFSET_RECAL = 4'd6;
    localparam logic [3:0] WAIT = 4'd7;
    localparam logic [3:0] CDR_REACQ = 4'd8;
    localparam logic [3:0] LOCKED = 4'd9;
    localparam logic [3:0] FAIL = 4'd10;
    localparam logic [3:0] GAIN_TOUCH = 4'd11;

    // fail codes
    localparam logic [3:0] BAND_TIMEOUT = 4'd1;
    localparam logic [3:0] BAND_SHORT = 4'd2;
    localparam logic [3:0] FLL_TIMEOUT = 4'd3;
    localparam logic [3:0] OFFSET_TIMEOUT = 4'd4;
    localparam logic [3:0] OFFSET_SATURATED = 4'd5;
    localparam logic [3:0] CDR_TIMEOUT = 4'd6;
    localparam logic [3:0] GAIN_TIMEOUT = 4'd7;
    localparam logic [3:0] GAIN_SATURATED = 4'd8;
    localparam logic [3:0] RECAL_TIMEOUT = 4'd9;
    localparam logic [3:0] RECAL_SATURATED = 4'd10;
    localparam logic [3:0] REACQ_TIMEOUT = 4'd11;
    localparam logic [3:0] TOUCH_TIMEOUT = 4'd13;
    localparam logic [3:0] TOUCH_SATURATED = 4'd14;

    // limits in reference ticks of 16 ns
    localparam logic [7:0] READY_TICKS = 8'd2;
    localparam logic [7:0] BAND_TICKS = 8'd62;
    localparam logic [7:0] FLL_TICKS = 8'd125;
    // The 7-bit search ends 195 words after entry with 16-word windows and 131 with 8-word
    // windows, and 31 ticks expire 240 words after entry at the earliest.
    localparam logic [7:0] OFFSET_TICKS = 8'd31;
    localparam logic [7:0] CDR_TICKS = 8'd125;
    // GAIN_CAL ends within 1540 words from any start, 3.08 us at -300 ppm.
    localparam logic [7:0] GAIN_TICKS = 8'd196;
    localparam logic [7:0] WAIT_TICKS = 8'd8;
    localparam logic [7:0] REACQ_TICKS = 8'd16;
    localparam logic [7:0] TOUCH_TICKS = 8'd13;

    logic [7:0] elapsed;
    logic [7:0] limit;
    logic       expired;
    logic [3:0] next_state;
    logic [3:0] next_code;

    // time-out of the present state
    always_comb
        case (state)
            RESET:        limit = READY_TICKS;
            BAND:         limit = BAND_TICKS;
            FLL:          limit = FLL_TICKS;
            OFFSET_CAL:   limit = OFFSET_TICKS;
            CDR_ACQ:      limit = CDR_TICKS;
            GAIN_CAL:     limit = GAIN_TICKS;
            OFFSET_RECAL: limit = OFFSET_TICKS;
            WAIT:         limit = WAIT_TICKS;
            CDR_REACQ:    limit = REACQ_TICKS;
            GAIN_TOUCH:   limit = TOUCH_TICKS;
            default:      limit = 8'hff;
        endcase

    assign expired = tick && elapsed == limit - 8'd1;

    always_comb begin
        next_state = state;
        next_code = fail_code;
        case (state)
            RESET:
                if (!halt && elapsed >= READY_TICKS)
                    next_state = BAND;
            BAND:
                if (band_done)
                    next_state = FLL;
                else if (band_fail)
                    {next_state, next_code} = {FAIL, BAND_SHORT};
                else if (expired)
                    {next_state, next_code} = {FAIL, BAND_TIMEOUT};
            FLL:
                if (fll_done)
                    next_state = OFFSET_CAL;
                else if (expired)
                    {next_state, next_code} = {FAIL, FLL_TIMEOUT};
            OFFSET_CAL:
                if (offset_done)
                    next_state = CDR_ACQ;
                else if (offset_fail)
                    {next_state, next_code} = {FAIL, OFFSET_SATURATED};
                else if (expired)
                    {next_state, next_code} = {FAIL, OFFSET_TIMEOUT};
            CDR_ACQ:
                if (lock)
                    next_state = GAIN_CAL;
                else if (expired)
                    {next_state, next_code} = {FAIL, CDR_TIMEOUT};
            GAIN_CAL:
                if (gain_done)
                    next_state = OFFSET_RECAL;
                else if (gain_fail)
                    {next_state, next_code} = {FAIL, GAIN_SATURATED};
                else if (expired)
                    {next_state, next_code} = {FAIL, GAIN_TIMEOUT};
            OFFSET_RECAL:
                if (offset_done)
                    next_state = WAIT;
                else if (offset_fail)
                    {next_state, next_code} = {FAIL, RECAL_SATURATED};
                else if (expired)
                    {next_state, next_code} = {FAIL, RECAL_TIMEOUT};
            WAIT:
                if (expired)
                    next_state = CDR_REACQ;
            CDR_REACQ:
                if (lock)
                    next_state = GAIN_TOUCH;
                else if (expired)
                    {next_state, next_code} = {FAIL, REACQ_TIMEOUT};
            GAIN_TOUCH:
                if (gain_done)
                    next_state = LOCKED;
                else if (gain_fail)
                    {next_state, next_code} = {FAIL, TOUCH_SATURATED};
                else if (expired)
                    {next_state, next_code} = {FAIL, TOUCH_TIMEOUT};
            LOCKED, FAIL:
                next_state = state;
            default:
                next_state = RESET;
        endcase

        // restart or hold from anywhere
        if (start || halt) begin
            next_state = RESET;
            next_code = '0;
        end
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state <= RESET;
            fail_code <= '0;
            elapsed <= '0;
        end else begin
            state <= next_state;
            fail_code <= next_code;
            if (next_state != state || (start && state == RESET))
                elapsed <= '0;
            else if (tick && elapsed != 8'hff)
                elapsed <= elapsed + 8'd1;
        end

endmodule
