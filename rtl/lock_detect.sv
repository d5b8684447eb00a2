// CDR lock detector

module lock_detect (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        active,
    input  logic [1:0]  size,
    input  logic        prop_up,
    input  logic        prop_dn,
    input  logic [17:0] integral,
    output logic        lock,
    output logic        balanced
);

    localparam logic [18:0] QUIET = 19'd256;

    logic [7:0]  words;
    logic [7:0]  last_word;
    logic [7:0]  ups;
    logic [7:0]  downs;
    logic [17:0] start;
    logic [8:0]  total;
    logic [7:0]  spread;
    logic [18:0] drift;
    logic        pass;

    assign last_word = (8'd16 << size) - 8'd1;
    assign total = {1'b0, ups} + {1'b0, downs};
    assign spread = ups > downs ? ups - downs : downs - ups;
    assign drift = integral > start ? {1'b0, integral - start} : {1'b0, start - integral};

    // Enough votes, balanced within a quarter, and the integral moved by less than one code.
    assign pass = total >= 9'd8 && {spread, 2'b00} <= {1'b0, total} && drift < QUIET;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            words <= '0;
            ups <= '0;
            downs <= '0;
            start <= '0;
            lock <= 1'b0;
            balanced <= 1'b0;
        end else if (!active) begin
            words <= '0;
            ups <= '0;
            downs <= '0;
            start <= integral;
            lock <= 1'b0;
        end else if (words == last_word) begin
            words <= '0;
            ups <= '0;
            downs <= '0;
            start <= integral;
            lock <= pass;
            balanced <= pass;
        end else begin
            words <= words + 8'd1;
            ups <= ups + {7'd0, prop_up};
            downs <= downs + {7'd0, prop_dn};
            lock <= 1'b0;
        end

endmodule
