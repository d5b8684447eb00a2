// Gain calibration on the monitor slicers

module gain_cal (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         preset,
    input  logic [4:0]   start_gain,
    input  logic         active,
    input  logic [159:0] symbols,
    output logic [4:0]   gain,
    output logic         done,
    output logic         fail
);

    localparam logic [4:0]  SETTLE_WORDS = 5'd7;
    localparam logic [4:0]  COUNT_WORDS = 5'd31;
    localparam logic [10:0] FEW_OUTER = 11'd64;

    typedef enum logic [2:0] {IDLE, SETTLE, COUNT, DECIDE, HOLD} phase_t;

    phase_t             phase;
    logic [4:0]         words;
    logic [5:0]         word_outer;
    logic [5:0]         word_over;
    logic [10:0]        outer;
    logic [10:0]        over;
    logic [11:0]        twice;
    logic [11:0]        size;
    logic [11:0]        margin;
    logic               low;
    logic               high;
    logic               have_previous;
    logic               previous_up;
    logic [4:0]         previous_gain;
    logic [11:0]        previous_size;

    // +3 decisions and those above the monitor threshold in this word
    always_comb begin
        word_outer = '0;
        word_over = '0;
        for (int s = 0; s < 32; s++) begin
            word_outer = word_outer + {5'd0, &symbols[5*s +: 3]};
            word_over = word_over + {5'd0, &symbols[5*s +: 4]};
        end
    end

    // The monitor fraction among +3 symbols is one half when the outer level sits on the
    // monitor threshold. Too few +3 symbols means too little gain.
    assign twice = {over, 1'b0};
    assign size = twice > {1'b0, outer} ? twice - {1'b0, outer} : {1'b0, outer} - twice;
    assign margin = {4'd0, outer[10:3]};
    assign low = outer < FEW_OUTER || (twice < {1'b0, outer} && size > margin);
    assign high = !low && twice > {1'b0, outer} && size > margin;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            phase <= IDLE;
            words <= '0;
            outer <= '0;
            over <= '0;
            gain <= 5'd8;
            have_previous <= 1'b0;
            previous_up <= 1'b0;
            previous_gain <= '0;
            previous_size <= '0;
            done <= 1'b0;
            fail <= 1'b0;
        end else if (preset) begin
            phase <= IDLE;
            gain <= start_gain;
            done <= 1'b0;
            fail <= 1'b0;
        end else if (!active) begin
            phase <= IDLE;
            done <= 1'b0;
            fail <= 1'b0;
        end else begin
            done <= 1'b0;
            fail <= 1'b0;
            case (phase)
                IDLE: begin
                    phase <= SETTLE;
                    words <= '0;
                    have_previous <= 1'b0;
                end

                SETTLE: begin
                    words <= words + 5'd1;
                    if (words == SETTLE_WORDS) begin
                        phase <= COUNT;
                        words <= '0;
                        outer <= '0;
                        over <= '0;
                    end
                end

                COUNT: begin
                    words <= words + 5'd1;
                    outer <= outer + {5'd0, word_outer};
                    over <= over + {5'd0, word_over};
                    if (words == COUNT_WORDS)
                        phase <= DECIDE;
                end

                // one step a window, and stop at balance or at the first reversal
                DECIDE: begin
                    phase <= SETTLE;
                    words <= '0;
                    if (!low && !high) begin
                        done <= 1'b1;
                        phase <= HOLD;
                    end else if (have_previous && low != previous_up) begin
                        if (previous_size < size)
                            gain <= previous_gain;
                        done <= 1'b1;
                        phase <= HOLD;
                    end else if ((low && gain == 5'd31) || (high && gain == 5'd0)) begin
                        fail <= 1'b1;
                        phase <= HOLD;
                    end else begin
                        gain <= low ? gain + 5'd1 : gain - 5'd1;
                        have_previous <= 1'b1;
                        previous_up <= low;
                        previous_gain <= gain;
                        previous_size <= size;
                    end
                end

                HOLD: phase <= HOLD;

                default: phase <= IDLE;
            endcase
        end

endmodule
