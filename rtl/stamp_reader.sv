// Reference tick and stamp reader

module stamp_reader (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        tick_toggle,
    input  logic [10:0] stamp_even,
    input  logic [10:0] stamp_odd,
    output logic        tick,
    output logic        delta_valid,
    output logic [10:0] delta,
    output logic [7:0]  tick_cycles
);

    logic        toggle_sync;
    logic        toggle_last;
    logic        tick_now;
    logic [10:0] stamp_gray;
    logic [10:0] stamp_binary;
    logic [10:0] previous;
    logic        primed;
    logic [7:0]  cycles;

    bit_sync toggle_synchroniser (
        .clk   (clk),
        .rst_n (rst_n),
        .in    (tick_toggle),
        .out   (toggle_sync)
    );

    assign tick_now = toggle_sync != toggle_last;

    // The copy named by the toggle was written with it and holds for 32 ns.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            toggle_last <= 1'b0;
            tick <= 1'b0;
            stamp_gray <= '0;
        end else begin
            toggle_last <= toggle_sync;
            tick <= tick_now;
            if (tick_now)
                stamp_gray <= toggle_sync ? stamp_even : stamp_odd;
        end

    // Gray to binary
    always_comb
        for (int i = 0; i < 11; i++)
            stamp_binary[i] = ^(stamp_gray >> i);

    // difference modulo 2048
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            previous <= '0;
            primed <= 1'b0;
            delta <= '0;
            delta_valid <= 1'b0;
        end else begin
            delta_valid <= tick && primed;
            if (tick) begin
                delta <= stamp_binary - previous;
                previous <= stamp_binary;
                primed <= 1'b1;
            end
        end

    // word cycles between ticks
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            cycles <= '0;
            tick_cycles <= '0;
        end else if (tick_now) begin
            tick_cycles <= cycles;
            cycles <= 8'd1;
        end else if (cycles != 8'hff) begin
            cycles <= cycles + 8'd1;
        end

endmodule
