// Reference clock domain

module ref_domain (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        word_beat,
    input  logic [10:0] ref_phase,
    output logic        dco_en,
    output logic        div_rst,
    output logic        tick_toggle,
    output logic [10:0] stamp_even,
    output logic [10:0] stamp_odd,
    output logic        no_clock
);

    localparam logic [3:0] ENABLE_EDGE = 4'd3;
    localparam logic [3:0] RELEASE_EDGE = 4'd11;
    localparam logic [5:0] WATCHDOG_EDGES = 6'd63;

    logic       ref_rst_n;
    logic [3:0] startup;
    logic       ref_half;
    logic       beat_sync;
    logic       beat_last;
    logic [5:0] idle;

    reset_sync ref_reset (
        .clk    (ref_clk),
        .arst_n (rst_n),
        .rst_n  (ref_rst_n)
    );

    // ring start and divider release
    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            startup <= '0;
            dco_en <= 1'b0;
            div_rst <= 1'b1;
        end else begin
            if (startup != RELEASE_EDGE)
                startup <= startup + 4'd1;
            dco_en <= startup >= ENABLE_EDGE;
            div_rst <= startup < RELEASE_EDGE;
        end

    // divide by two
    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n)
            ref_half <= 1'b0;
        else
            ref_half <= !ref_half;

    // Take the stamp on the falling edge, 4 ns into its stable window, and only on every
    // second reference edge. Alternate between two copies so that each one holds for 32 ns,
    // long enough for the word domain to read it after the toggle at 150 MHz.
    always_ff @(negedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            tick_toggle <= 1'b0;
            stamp_even <= '0;
            stamp_odd <= '0;
        end else if (ref_half) begin
            if (tick_toggle)
                stamp_odd <= ref_phase;
            else
                stamp_even <= ref_phase;
            tick_toggle <= !tick_toggle;
        end

    // word clock watchdog
    bit_sync beat_synchroniser (
        .clk   (ref_clk),
        .rst_n (ref_rst_n),
        .in    (word_beat),
        .out   (beat_sync)
    );

    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            beat_last <= 1'b0;
            idle <= '0;
            no_clock <= 1'b0;
        end else begin
            beat_last <= beat_sync;
            if (div_rst || beat_sync != beat_last)
                idle <= '0;
            else if (idle != WATCHDOG_EDGES)
                idle <= idle + 6'd1;
            if (idle == WATCHDOG_EDGES)
                no_clock <= 1'b1;
        end

endmodule
