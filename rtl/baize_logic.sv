// Baize training logic

module baize_logic (
    input  logic         clk_word,
    input  logic         ref_clk,
    input  logic         rst_n,
    input  logic [5:0]   reg_addr,
    input  logic [15:0]  reg_wdata,
    input  logic         reg_we,
    input  logic [79:0]  dout,
    input  logic [10:0]  ref_phase,
    output logic [15:0]  reg_rdata,
    output logic [63:0]  word,
    output logic         word_valid,
    output logic         locked,
    output logic         fail,
    output logic [3:0]   status,
    output logic         dco_en,
    output logic         div_rst,
    output logic [3:0]   band,
    output logic [12:0]  fine,
    output logic         prop_up,
    output logic         prop_dn,
    output logic         prop_big,
    output logic [2:0]   peak,
    output logic [4:0]   gain,
    output logic [4:0]   mon_level,
    output logic [139:0] trim,
    output logic         cal_mode
);

    // sequencer states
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
    localparam logic [3:0] NO_CLOCK = 4'd12;

    // Band search compares at fine 3200. Adjacent bands lie up to about 7% apart there, so the trained code lands
    // between about 2500 and 3200. That keeps about 1.45:1 of range above and below it for the die to warm,
    // cool or see its supply move after training, which the fast corner with R and C high needs.
    localparam logic [20:0] SEARCH = 21'd3200 << 8;

    logic         word_rst_n;
    logic [4:0]   beat;
    logic         tick_toggle;
    logic [10:0]  stamp_even;
    logic [10:0]  stamp_odd;
    logic         no_clock;
    logic         no_clock_sync;

    logic         tick;
    logic         delta_valid;
    logic [10:0]  delta;
    logic [7:0]   tick_cycles;

    logic [159:0] symbols;
    logic [63:0]  rx_word;
    logic         rx_valid;

    logic [3:0]   state;
    logic [3:0]   fail_code;
    logic         acquiring;
    logic         tracking;
    logic         calibrating;
    logic         was_locked;

    logic         start;
    logic         halt;
    logic         band_manual;
    logic         fine_manual;
    logic         gain_manual;
    logic         peak_manual;
    logic         trim_manual;
    logic         cal_force;
    logic         loopback;
    logic         clear;
    logic         inject;
    logic [3:0]   band_set;
    logic [12:0]  fine_set;
    logic [4:0]   gain_set;
    logic [2:0]   peak_set;
    logic [4:0]   mon_set;
    logic [3:0]   acquire_shift;
    logic [3:0]   track_shift;
    logic [1:0]   lock_size;
    logic [1:0]   fll_gain_shift;
    logic [3:0]   fll_tolerance;
    logic [139:0] trim_set;

    logic [3:0]   band_found;
    logic         band_done;
    logic         band_fail;
    logic [7:0]   cycles_low;
    logic [7:0]   cycles_high;
    logic [10:0]  stamp_low;
    logic [10:0]  stamp_high;

    logic         fll_load;
    logic [20:0]  fll_value;
    logic         fll_done;
    logic [15:0]  fll_error;

    logic         vote_up;
    logic         vote_dn;
    logic         loop_load;
    logic [20:0]  loop_value;
    logic [20:0]  integral;
    logic [12:0]  fine_loop;
    logic         lock;
    logic         balanced;
    logic         window_pass;
    logic         coarse;
    logic         last_up;
    logic         voted;
    logic         reversal;

    logic [139:0] trim_found;
    logic         offset_done;
    logic         offset_fail;
    logic [4:0]   gain_found;
    logic [2:0]   peak_found;
    logic         peak_at_end;
    logic         gain_done;
    logic         gain_fail;

    logic [63:0]  pattern;
    logic [15:0]  prbs_errors;
    logic [31:0]  prbs_bits;
    logic [3:0]   status_word;
    logic         fail_word;

    // Hold the word domain in reset until the dividers run, then release it on clk_word.
    reset_sync word_reset (
        .clk    (clk_word),
        .arst_n (rst_n && !div_rst),
        .rst_n  (word_rst_n)
    );

    // slow beat for the watchdog
    always_ff @(posedge clk_word or negedge word_rst_n)
        if (!word_rst_n)
            beat <= '0;
        else
            beat <= beat + 5'd1;

    ref_domain reference (
        .ref_clk     (ref_clk),
        .rst_n       (rst_n),
        .word_beat   (beat[4]),
        .ref_phase   (ref_phase),
        .dco_en      (dco_en),
        .div_rst     (div_rst),
        .tick_toggle (tick_toggle),
        .stamp_even  (stamp_even),
        .stamp_odd   (stamp_odd),
        .no_clock    (no_clock)
    );

    stamp_reader stamps (
        .clk         (clk_word),
        .rst_n       (word_rst_n),
        .tick_toggle (tick_toggle),
        .stamp_even  (stamp_even),
        .stamp_odd   (stamp_odd),
        .tick        (tick),
        .delta_valid (delta_valid),
        .delta       (delta),
        .tick_cycles (tick_cycles)
    );

    bit_sync no_clock_synchroniser (
        .clk   (clk_word),
        .rst_n (word_rst_n),
        .in    (no_clock),
        .out   (no_clock_sync)
    );

    // word path
    word_capture capture (
        .clk        (clk_word),
        .rst_n      (word_rst_n),
        .dout       (dout),
        .quiet      (cal_mode || state == WAIT),
        .symbols    (symbols),
        .word       (rx_word),
        .word_valid (rx_valid)
    );

    assign word = rx_word;
    assign word_valid = rx_valid;

    register_file registers (
        .clk            (clk_word),
        .rst_n          (word_rst_n),
        .reg_addr       (reg_addr),
        .reg_wdata      (reg_wdata),
        .reg_we         (reg_we),
        .reg_rdata      (reg_rdata),
        .start          (start),
        .halt           (halt),
        .band_manual    (band_manual),
        .fine_manual    (fine_manual),
        .gain_manual    (gain_manual),
        .peak_manual    (peak_manual),
        .trim_manual    (trim_manual),
        .cal_force      (cal_force),
        .loopback       (loopback),
        .clear          (clear),
        .inject         (inject),
        .band_set       (band_set),
        .fine_set       (fine_set),
        .gain_set       (gain_set),
        .peak_set       (peak_set),
        .mon_set        (mon_set),
        .acquire_shift  (acquire_shift),
        .track_shift    (track_shift),
        .lock_size      (lock_size),
        .fll_gain_shift (fll_gain_shift),
        .fll_tolerance  (fll_tolerance),
        .trim_set       (trim_set),
        .status         ({2'd0, peak_at_end, prop_big, balanced, no_clock_sync, locked, state == FAIL, fail_code,
                          state}),
        .band           (band),
        .fine           (fine),
        .gain           (gain),
        .trained        ({3'd0, peak_at_end, 1'b0, peak_found, 3'd0, gain_found}),
        .analog         ({prop_big, prop_dn, prop_up, cal_mode, 1'b0, peak, 3'd0, mon_level}),
        .integral       (integral[20:5]),
        .cycles_low     (cycles_low),
        .cycles_high    (cycles_high),
        .stamp_low      (stamp_low),
        .stamp_high     (stamp_high),
        .fll_error      (fll_error),
        .prbs_errors    (prbs_errors),
        .prbs_bits_low  (prbs_bits[15:0]),
        .prbs_bits_high (prbs_bits[31:16]),
        .trim           (trim)
    );

    sequencer control (
        .clk         (clk_word),
        .rst_n       (word_rst_n),
        .tick        (tick),
        .start       (start),
        .halt        (halt),
        .band_done   (band_done),
        .band_fail   (band_fail),
        .fll_done    (fll_done),
        .offset_done (offset_done),
        .offset_fail (offset_fail),
        .lock        (lock),
        .gain_done   (gain_done),
        .gain_fail   (gain_fail),
        .state       (state),
        .fail_code   (fail_code)
    );

    assign acquiring = state == CDR_ACQ || state == CDR_REACQ;
    assign tracking = (acquiring || state == GAIN_CAL || state == GAIN_TOUCH || state == LOCKED) && !fine_manual;
    assign calibrating = state == OFFSET_CAL || state == OFFSET_RECAL;

    // training engines
    band_search bands (
        .clk         (clk_word),
        .rst_n       (word_rst_n),
        .preset      (state == RESET),
        .active      (state == BAND),
        .delta_valid (delta_valid),
        .delta       (delta),
        .tick_cycles (tick_cycles),
        .band        (band_found),
        .done        (band_done),
        .fail        (band_fail),
        .cycles_low  (cycles_low),
        .cycles_high (cycles_high),
        .stamp_low   (stamp_low),
        .stamp_high  (stamp_high)
    );

    frequency_loop frequency (
        .clk         (clk_word),
        .rst_n       (word_rst_n),
        .active      (state == FLL),
        .delta_valid (delta_valid),
        .delta       (delta),
        .gain_shift  (fll_gain_shift),
        .tolerance   (fll_tolerance),
        .integral    (integral),
        .load        (fll_load),
        .load_value  (fll_value),
        .done        (fll_done),
        .error_sum   (fll_error)
    );

    offset_cal offsets (
        .clk         (clk_word),
        .rst_n       (word_rst_n),
        .preset      (state == RESET),
        .active      (calibrating),
        .long_window (state == OFFSET_CAL),
        .symbols     (symbols),
        .trim        (trim_found),
        .done        (offset_done),
        .fail        (offset_fail)
    );

    gain_cal gains (
        .clk         (clk_word),
        .rst_n       (word_rst_n),
        .preset      (state == RESET),
        .start_gain  (gain_set),
        .start_peak  (peak_set),
        .active      (state == GAIN_CAL),
        .touch_up    (state == GAIN_TOUCH),
        .gain_manual (gain_manual),
        .peak_manual (peak_manual),
        .symbols     (symbols),
        .gain        (gain_found),
        .peak        (peak_found),
        .peak_at_end (peak_at_end),
        .done        (gain_done),
        .fail        (gain_fail)
    );

    // CDR
    phase_detector detector (
        .clk     (clk_word),
        .rst_n   (word_rst_n),
        .symbols (symbols),
        .enable  (tracking),
        .prop_up (vote_up),
        .prop_dn (vote_dn)
    );

    assign loop_load = state == RESET || state == BAND || fll_load;
    assign loop_value = fll_load ? fll_value : SEARCH;

    // The frequency is already acquired when CDR_REACQ starts, so it takes the tracking
    // integral step once the pull-in is over.
    loop_filter filter (
        .clk        (clk_word),
        .rst_n      (word_rst_n),
        .enable     (tracking),
        .shift      (state == CDR_ACQ || (acquiring && coarse) ? acquire_shift : track_shift),
        .prop_up    (vote_up),
        .prop_dn    (vote_dn),
        .load       (loop_load),
        .load_value (loop_value),
        .integral   (integral),
        .fine       (fine_loop)
    );

    // Leave the big step in CDR_ACQ after the first lock-detect window that passes with it,
    // because near half a UI the votes are random and an early reversal can leave the small step
    // slipping against the whole data offset. CDR_REACQ starts with the frequency acquired and
    // leaves the big step at the first reversal of the votes, to fit its short time-out.
    assign reversal = voted && (vote_up || vote_dn) && last_up != vote_up;

    always_ff @(posedge clk_word or negedge word_rst_n)
        if (!word_rst_n) begin
            coarse <= 1'b0;
            last_up <= 1'b0;
            voted <= 1'b0;
        end else if (!acquiring || fine_manual) begin
            coarse <= 1'b1;
            voted <= 1'b0;
        end else begin
            if (state == CDR_ACQ ? window_pass : reversal)
                coarse <= 1'b0;
            if (vote_up || vote_dn) begin
                last_up <= vote_up;
                voted <= 1'b1;
            end
        end

    // restart the windows when CDR_REACQ leaves the big step
    lock_detect lock_detector (
        .clk      (clk_word),
        .rst_n    (word_rst_n),
        .active   (acquiring && !(state == CDR_REACQ && coarse)),
        .size     (lock_size),
        .pairs    (state == CDR_REACQ),
        .prop_up  (vote_up),
        .prop_dn  (vote_dn),
        .integral (integral),
        .lock     (window_pass),
        .balanced (balanced)
    );

    // lock counts only with the small step
    assign lock = window_pass && !coarse;

    assign prop_up = vote_up;
    assign prop_dn = vote_dn;

    // PRBS, counted from lock on or in loopback
    prbs7_gen generator (
        .clk    (clk_word),
        .rst_n  (word_rst_n),
        .inject (inject),
        .word   (pattern)
    );

    prbs7_check prbs_checker (
        .clk          (clk_word),
        .rst_n        (word_rst_n),
        .word         (loopback ? pattern : rx_word),
        .word_valid   (loopback || rx_valid),
        .count_enable (loopback || locked),
        .clear        (clear || (locked && !was_locked)),
        .errors       (prbs_errors),
        .bits         (prbs_bits)
    );

    // analog controls
    always_ff @(posedge clk_word or negedge word_rst_n)
        if (!word_rst_n) begin
            band <= '0;
            fine <= 13'd4096;
            gain <= 5'd8;
            peak <= 3'd5;
            mon_level <= 5'd16;
            trim <= '0;
            cal_mode <= 1'b0;
            prop_big <= 1'b0;
        end else begin
            band <= band_manual ? band_set : band_found;
            fine <= fine_manual ? fine_set : fine_loop;
            gain <= gain_manual ? gain_set : gain_found;
            peak <= peak_manual ? peak_set : peak_found;
            mon_level <= mon_set;
            trim <= trim_manual ? trim_set : trim_found;
            cal_mode <= cal_force || calibrating;
            prop_big <= acquiring && coarse;
        end

    // state outputs
    always_ff @(posedge clk_word or negedge word_rst_n)
        if (!word_rst_n) begin
            locked <= 1'b0;
            was_locked <= 1'b0;
            fail_word <= 1'b0;
            status_word <= RESET;
        end else begin
            locked <= state == LOCKED;
            was_locked <= locked;
            fail_word <= state == FAIL;
            status_word <= state == FAIL ? fail_code : state;
        end

    // The watchdog speaks for a stopped word clock, which cannot update its own outputs.
    assign fail = fail_word || no_clock;
    assign status = no_clock ? NO_CLOCK : status_word;

endmodule
