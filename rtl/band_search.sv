// Ring band search

module band_search (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        preset,
    input  logic        active,
    input  logic        delta_valid,
    input  logic [10:0] delta,
    input  logic [7:0]  tick_cycles,
    output logic [3:0]  band,
    output logic        done,
    output logic        fail,
    output logic [7:0]  cycles_low,
    output logic [7:0]  cycles_high,
    output logic [10:0] stamp_low,
    output logic [10:0] stamp_high
);

    // 32 ring cycles of eighths in 16 ns at 4 GHz
    localparam logic [10:0] TARGET = 11'd512;

    logic [1:0] reads;
    logic       finished;
    logic       first;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            band <= '0;
            reads <= '0;
            finished <= 1'b0;
            first <= 1'b1;
            done <= 1'b0;
            fail <= 1'b0;
            cycles_low <= '0;
            cycles_high <= '0;
            stamp_low <= '0;
            stamp_high <= '0;
        end else if (preset || !active) begin
            if (preset)
                band <= '0;
            reads <= '0;
            finished <= 1'b0;
            first <= 1'b1;
            done <= 1'b0;
            fail <= 1'b0;
        end else begin
            done <= 1'b0;
            fail <= 1'b0;

            // Skip two stamps after each band change, so that the third difference lies
            // wholly in the new band down to a 210 MHz word clock.
            if (!finished && delta_valid) begin
                if (reads != 2'd2) begin
                    reads <= reads + 2'd1;
                end else begin
                    reads <= '0;
                    first <= 1'b0;

                    // lowest and highest counts seen
                    if (first || tick_cycles < cycles_low)
                        cycles_low <= tick_cycles;
                    if (first || tick_cycles > cycles_high)
                        cycles_high <= tick_cycles;
                    if (first || delta < stamp_low)
                        stamp_low <= delta;
                    if (first || delta > stamp_high)
                        stamp_high <= delta;

                    // first band that reaches the target at the search code
                    if (delta >= TARGET) begin
                        finished <= 1'b1;
                        done <= 1'b1;
                    end else if (band == 4'd15) begin
                        finished <= 1'b1;
                        fail <= 1'b1;
                    end else begin
                        band <= band + 4'd1;
                    end
                end
            end
        end

endmodule
