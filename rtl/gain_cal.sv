// Gain and peaking calibration on the monitor slicers

module gain_cal (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         preset,
    input  logic [4:0]   start_gain,
    input  logic [2:0]   start_peak,
    input  logic         active,
    input  logic         touch_up,
    input  logic         gain_manual,
    input  logic         peak_manual,
    // The edge bits take no part in either loop.
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [159:0] symbols,
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [4:0]   gain,
    output logic [2:0]   peak,
    output logic         peak_at_end,
    output logic         done,
    output logic         fail
);

    localparam logic [4:0]  SETTLE_WORDS = 5'd7;
    localparam logic [4:0]  COARSE_SETTLE_WORDS = 5'd5;
    localparam logic [10:0] TARGET = 11'd128;
    localparam logic [10:0] BAND = 11'd16;
    localparam logic [10:0] FEW = 11'd96;
    localparam logic [10:0] MANY = 11'd160;
    localparam logic [10:0] FEWEST = 11'd32;
    localparam logic [10:0] MOST = 11'd256;
    localparam logic [10:0] CROWDED = 11'd192;
    localparam logic [1:0]  FINAL_GAIN_WINDOW = 2'd2;
    localparam logic [1:0]  FINAL_COARSE_WINDOW = 2'd1;

    typedef enum logic [2:0] {IDLE, SETTLE, COUNT, WEIGH, DECIDE, HOLD} phase_t;
    typedef enum logic [2:0] {COARSE, GAIN, PEAKING, LAST_GAIN, TOUCH} stage_t;

    phase_t             phase;
    stage_t             stage;
    logic [4:0]         words;
    logic [4:0]         last_word;
    logic [4:0]         settle_end;
    logic               short_window;
    logic               long_window;
    logic [1:0]         gain_windows;
    logic [1:0]         coarse_windows;
    logic               coarse_capped;
    logic               have_coarse;
    logic               coarse_up;
    logic               peak_moved;
    logic               second;
    logic               closing;

    logic [2:0]         last_code;
    logic [31:0]        monitor;
    logic [31:0]        follows_outer;
    logic [31:0]        agrees;
    logic [5:0]         word_over;
    logic [5:0]         word_counted;
    logic [5:0]         word_agree;
    logic [10:0]        over;
    logic [10:0]        counted;
    logic [10:0]        agree;

    logic [10:0]        scaled;
    logic [10:0]        outer_scaled;
    logic               overdriven;
    logic [10:0]        size;
    logic               coarse_low;
    logic               coarse_high;
    logic               coarse_reversal;
    logic               coarse_saturated;
    logic [4:0]         coarse_next;
    logic               low;
    logic               high;
    logic               gain_reversal;
    logic               gain_saturated;
    logic               gain_capped;
    logic [4:0]         gain_next;
    logic               have_previous;
    logic               previous_up;
    logic [4:0]         previous_gain;
    logic [10:0]        previous_size;

    logic signed [12:0] sum;
    logic [10:0]        magnitude;
    logic [21:0]        square;
    logic [21:0]        guard;
    logic [21:0]        weighed;
    logic [21:0]        previous_weighed;
    logic [21:0]        square_held;
    logic [21:0]        weighed_held;
    logic [21:0]        previous_weighed_held;
    logic [10:0]        spread;
    logic [21:0]        spread_square;
    logic [21:0]        tie_guard;
    logic               peak_tie;
    logic               peak_up;
    logic               peak_quiet;
    logic               peak_reversal;
    logic               peak_pinned;
    logic               have_peak_previous;
    logic               previous_peak_up;
    logic [2:0]         previous_peak;
    logic [4:0]         previous_peak_gain;
    logic [10:0]        previous_magnitude;
    logic [10:0]        previous_counted;

    // Peaking votes of the +3 decisions that follow a +-3 decision. The first symbol of the word
    // follows the last one of the word before.
    for (genvar s = 0; s < 32; s++) begin : symbol
        logic [2:0] prior;
        logic [2:0] code;
        if (s == 0) begin : first
            assign prior = last_code;
        end else begin : later
            assign prior = symbols[5*s-5 +: 3];
        end
        assign code = symbols[5*s +: 3];
        assign monitor[s] = symbols[5*s+3];
        assign follows_outer[s] = code == 3'b111 && (prior == 3'b111 || prior == 3'b000);
        assign agrees[s] = follows_outer[s] && monitor[s] == prior[2];
    end

    // counts of this word
    always_comb begin
        word_over = '0;
        word_counted = '0;
        word_agree = '0;
        for (int s = 0; s < 32; s++) begin
            word_over = word_over + {5'd0, monitor[s]};
            word_counted = word_counted + {5'd0, follows_outer[s]};
            word_agree = word_agree + {5'd0, agrees[s]};
        end
    end

    // Coarse windows count 4 words, peaking windows and the last two gain windows 32, the others 16.
    assign short_window = stage == COARSE;
    assign long_window = stage == PEAKING || stage == LAST_GAIN;
    assign last_word = short_window ? 5'd3 : long_window ? 5'd31 : 5'd15;

    // A coarse window may take a word from the previous gain, which only delays the next step, because
    // every step of a pass goes the same way. A word from the previous peaking code could end the pass
    // early, so the first window after a peaking step settles for the full 8 words.
    assign settle_end = short_window && !peak_moved ? COARSE_SETTLE_WORDS : SETTLE_WORDS;

    // monitor hits scaled to a 1024-symbol window
    assign scaled = short_window ? {over[7:0], 3'd0} : long_window ? over : {over[9:0], 1'b0};

    // +3 decisions after a +-3 decision, scaled like the monitor hits
    assign outer_scaled = short_window ? {counted[7:0], 3'd0} : long_window ? counted : {counted[9:0], 1'b0};

    // More than 3/16 of the symbols +3 after +-3, against 1/8 in PRBS7, means that the +1 level has crossed
    // the upper data slicer. The gain then counts as too high even where the monitor reads near 1/8, as it
    // does when the compressed outer level falls back at high peaking and high gain. A monitor under 1/32
    // is not overruled, so that a dead monitor still runs the gain to its end and fails.
    assign overdriven = outer_scaled > CROWDED && scaled >= FEWEST;

    // One eighth of all symbols lie above +3 Delta when the outer level sits on the monitor threshold.
    // Under manual gain every window counts as balanced.
    assign size = overdriven ? '1 : scaled > TARGET ? scaled - TARGET : TARGET - scaled;
    assign low = !gain_manual && !overdriven && scaled < TARGET - BAND;
    assign high = !gain_manual && (overdriven || scaled > TARGET + BAND);
    assign coarse_low = !gain_manual && !overdriven && scaled < FEW;
    assign coarse_high = !gain_manual && (overdriven || scaled > MANY);

    // Coarse step of two codes below 1/32, from 1/4 on, where every +3 symbol lies above the monitor and
    // the fraction no longer moves with the gain, and while overdriven. The step stops at either end of
    // the range.
    assign coarse_reversal = have_coarse && (coarse_low || coarse_high) && coarse_low != coarse_up;
    assign coarse_saturated = (coarse_low && gain == 5'd31) || (coarse_high && gain == 5'd0);
    always_comb
        if (coarse_low)
            coarse_next = scaled < FEWEST && gain != 5'd30 ? gain + 5'd2 : gain + 5'd1;
        else
            coarse_next = (scaled >= MOST || overdriven) && gain != 5'd1 ? gain - 5'd2 : gain - 5'd1;

    // gain step, or the better of the last two codes at a reversal
    assign gain_reversal = have_previous && (low || high) && low != previous_up;
    assign gain_saturated = (low && gain == 5'd31) || (high && gain == 5'd0);

    // At most three gain windows before a peaking window. The last one keeps its code rather than step to
    // one that no window has judged, because the peaking window follows at that gain.
    assign gain_capped = stage == GAIN && gain_windows == FINAL_GAIN_WINDOW;
    always_comb
        if (!low && !high)
            gain_next = gain;
        else if (gain_reversal)
            gain_next = previous_size < size ? previous_gain : gain;
        else
            gain_next = low ? gain + 5'd1 : gain - 5'd1;

    // A positive sum means h1 > 0 at the sampling instant, too little peaking.
    assign sum = $signed({1'b0, agree, 1'b0}) - $signed({2'b0, counted});
    assign magnitude = sum < 0 ? 11'(-sum) : 11'(sum);
    assign square = 22'(magnitude) * 22'(magnitude);
    assign guard = {9'd0, counted, 2'd0};
    assign weighed = 22'(magnitude) * 22'(previous_counted);
    assign previous_weighed = 22'(previous_magnitude) * 22'(counted);
    assign peak_up = sum > 0;

    // Two sums of N1 and N2 votes differ by up to 2 sqrt(N1 + N2) on noise alone.
    assign spread = magnitude > previous_magnitude ? magnitude - previous_magnitude : previous_magnitude - magnitude;
    assign spread_square = 22'(spread) * 22'(spread);
    assign tie_guard = {8'd0, 12'(counted) + 12'(previous_counted), 2'd0};

    // The dead band of 2 sqrt(N) is a noise guard only. The sum weighs 3 h1 against the spread of
    // the other ISI, so its size does not measure h1, and the code settles on the sign reversal.
    // Peaking sums need the gain loop's balance, so manual gain holds the peaking code as well.
    assign peak_quiet = peak_manual || gain_manual || square_held <= guard;
    assign peak_reversal = have_peak_previous && peak_up != previous_peak_up;
    assign peak_pinned = (peak_up && peak == 3'd7) || (!peak_up && peak == 3'd0);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            phase <= IDLE;
            stage <= COARSE;
            words <= '0;
            gain_windows <= '0;
            coarse_windows <= '0;
            coarse_capped <= 1'b0;
            have_coarse <= 1'b0;
            coarse_up <= 1'b0;
            peak_moved <= 1'b0;
            second <= 1'b0;
            closing <= 1'b0;
            last_code <= '0;
            over <= '0;
            counted <= '0;
            agree <= '0;
            gain <= 5'd8;
            have_previous <= 1'b0;
            previous_up <= 1'b0;
            previous_gain <= '0;
            previous_size <= '0;
            peak <= 3'd5;
            peak_at_end <= 1'b0;
            have_peak_previous <= 1'b0;
            previous_peak_up <= 1'b0;
            previous_peak <= '0;
            previous_peak_gain <= '0;
            previous_magnitude <= '0;
            previous_counted <= '0;
            square_held <= '0;
            weighed_held <= '0;
            previous_weighed_held <= '0;
            peak_tie <= 1'b0;
            done <= 1'b0;
            fail <= 1'b0;
        end else begin
            last_code <= symbols[157:155];
            done <= 1'b0;
            fail <= 1'b0;

            if (preset) begin
                phase <= IDLE;
                gain <= start_gain;
                peak <= start_peak;
                peak_at_end <= 1'b0;
            end else if (!active && !touch_up) begin
                phase <= IDLE;
            end else begin
                case (phase)
                    IDLE: begin
                        phase <= SETTLE;
                        if (touch_up)
                            stage <= TOUCH;
                        else
                            stage <= COARSE;
                        words <= '0;
                        gain_windows <= '0;
                        coarse_windows <= '0;
                        coarse_capped <= 1'b0;
                        have_coarse <= 1'b0;
                        peak_moved <= 1'b0;
                        second <= 1'b0;
                        closing <= 1'b0;
                        have_previous <= 1'b0;
                        have_peak_previous <= 1'b0;
                    end

                    SETTLE: begin
                        words <= words + 5'd1;
                        if (words == settle_end && closing) begin
                            done <= 1'b1;
                            phase <= HOLD;
                        end else if (words == settle_end) begin
                            phase <= COUNT;
                            words <= '0;
                            over <= '0;
                            counted <= '0;
                            agree <= '0;
                            peak_moved <= 1'b0;
                        end
                    end

                    COUNT: begin
                        words <= words + 5'd1;
                        over <= over + {5'd0, word_over};
                        counted <= counted + {5'd0, word_counted};
                        agree <= agree + {5'd0, word_agree};
                        if (words == last_word && stage == PEAKING)
                            phase <= WEIGH;
                        else if (words == last_word)
                            phase <= DECIDE;
                    end

                    // The products take a word of their own to keep them off the decision path.
                    WEIGH: begin
                        phase <= DECIDE;
                        square_held <= square;
                        weighed_held <= weighed;
                        previous_weighed_held <= previous_weighed;
                        peak_tie <= spread_square <= tie_guard;
                    end

                    DECIDE: begin
                        phase <= SETTLE;
                        words <= '0;

                        case (stage)
                            // Short windows while the fraction lies outside 3/32 to 5/32. A pass ends inside,
                            // at its first change of direction, or after two windows when it follows a
                            // peaking step, and the gain windows take over.
                            COARSE: begin
                                coarse_windows <= coarse_windows + 2'd1;
                                if (!coarse_low && !coarse_high || coarse_reversal) begin
                                    stage <= GAIN;
                                    gain_windows <= '0;
                                    have_previous <= 1'b0;
                                end else if (coarse_saturated) begin
                                    fail <= 1'b1;
                                    phase <= HOLD;
                                end else begin
                                    gain <= coarse_next;
                                    have_coarse <= 1'b1;
                                    coarse_up <= coarse_low;
                                    if (coarse_capped && coarse_windows == FINAL_COARSE_WINDOW) begin
                                        stage <= GAIN;
                                        gain_windows <= '0;
                                        have_previous <= 1'b0;
                                    end
                                end
                            end

                            PEAKING: begin
                                if (peak_quiet) begin
                                    stage <= LAST_GAIN;
                                end else if (peak_reversal) begin
                                    // Keep the code of negative sum when the two sums tie within the noise.
                                    // Going back to the previous code also takes back the gain its window
                                    // was judged at.
                                    if (peak_tie ? peak_up : previous_weighed_held < weighed_held) begin
                                        peak <= previous_peak;
                                        gain <= previous_peak_gain;
                                        have_previous <= 1'b0;
                                    end
                                    stage <= LAST_GAIN;
                                end else if (peak_pinned) begin
                                    peak_at_end <= 1'b1;
                                    stage <= LAST_GAIN;
                                end else begin
                                    peak <= peak_up ? peak + 3'd1 : peak - 3'd1;
                                    have_peak_previous <= 1'b1;
                                    previous_peak_up <= peak_up;
                                    previous_peak <= peak;
                                    previous_peak_gain <= gain;
                                    previous_magnitude <= magnitude;
                                    previous_counted <= counted;
                                    stage <= COARSE;
                                    coarse_windows <= '0;
                                    coarse_capped <= 1'b1;
                                    have_coarse <= 1'b0;
                                    peak_moved <= 1'b1;
                                end
                            end

                            // gain windows: step, or settle at balance or at a reversal
                            default:
                                if ((low || high) && !gain_reversal && gain_saturated) begin
                                    fail <= 1'b1;
                                    phase <= HOLD;
                                end else begin
                                    if (!low && !high || gain_reversal) begin
                                        gain <= gain_next;
                                        have_previous <= 1'b0;
                                    end else if (!gain_capped) begin
                                        gain <= gain_next;
                                        have_previous <= 1'b1;
                                        previous_up <= low;
                                        previous_gain <= gain;
                                        previous_size <= size;
                                    end

                                    case (stage)
                                        GAIN: begin
                                            gain_windows <= gain_windows + 2'd1;
                                            if (!low && !high || gain_reversal || gain_capped)
                                                stage <= PEAKING;
                                        end
                                        LAST_GAIN: begin
                                            second <= 1'b1;
                                            if (second) begin
                                                done <= 1'b1;
                                                phase <= HOLD;
                                            end
                                        end
                                        // At most two codes. A change in the last window settles for 8 more
                                        // words, so that the first words after LOCKED come from the final gain.
                                        TOUCH: begin
                                            second <= second || low || high;
                                            if (!low && !high || gain_reversal || second) begin
                                                if (gain_next == gain) begin
                                                    done <= 1'b1;
                                                    phase <= HOLD;
                                                end else begin
                                                    closing <= 1'b1;
                                                end
                                            end
                                        end
                                        default: ;
                                    endcase
                                end
                        endcase
                    end

                    HOLD: phase <= HOLD;

                    default: phase <= IDLE;
                endcase
            end

            // A manual bit holds the code at its register, so TRAINED reads the code applied.
            if (gain_manual)
                gain <= start_gain;
            if (peak_manual || gain_manual) begin
                peak <= start_peak;
                peak_at_end <= 1'b0;
            end
        end

endmodule
