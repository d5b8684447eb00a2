// CDR lock detector

module lock_detect (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        active,
    input  logic [1:0]  size,
    input  logic        pairs,
    input  logic        prop_up,
    input  logic        prop_dn,
    input  logic [20:0] integral,
    output logic        lock,
    output logic        balanced
);

    localparam logic [21:0] QUIET = 22'd256;

    logic [7:0]  words;
    logic [7:0]  last_word;
    logic [7:0]  ups;
    logic [7:0]  downs;
    logic [20:0] start;
    logic [8:0]  total;
    logic [7:0]  spread;
    logic [21:0] drift;
    logic        quiet;
    logic        pass;
    logic [7:0]  last_ups;
    logic [7:0]  last_downs;
    logic        last_quiet;
    logic [9:0]  pair_ups;
    logic [9:0]  pair_downs;
    logic [9:0]  pair_total;
    logic [9:0]  pair_spread;
    logic        pair_pass;

    assign last_word = (8'd16 << size) - 8'd1;
    assign total = {1'b0, ups} + {1'b0, downs};
    assign spread = ups > downs ? ups - downs : downs - ups;
    assign drift = integral > start ? {1'b0, integral - start} : {1'b0, start - integral};

    // Enough votes, balanced within a quarter, and the integral moved by less than one code.
    assign quiet = drift < QUIET;
    assign pass = total >= 9'd8 && {spread, 2'b00} <= {1'b0, total} && quiet;

    // The same over this window and the one before, where asked. A limit cycle about as long as a
    // window can leave every single window a third out of balance while the phase holds.
    assign pair_ups = {2'd0, ups} + {2'd0, last_ups};
    assign pair_downs = {2'd0, downs} + {2'd0, last_downs};
    assign pair_total = pair_ups + pair_downs;
    assign pair_spread = pair_ups > pair_downs ? pair_ups - pair_downs : pair_downs - pair_ups;
    assign pair_pass = pairs && last_quiet && quiet && pair_total >= 10'd16 &&
                       {pair_spread, 2'b00} <= {2'd0, pair_total};

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            words <= '0;
            ups <= '0;
            downs <= '0;
            start <= '0;
            lock <= 1'b0;
            balanced <= 1'b0;
            last_ups <= '0;
            last_downs <= '0;
            last_quiet <= 1'b0;
        end else if (!active) begin
            words <= '0;
            ups <= '0;
            downs <= '0;
            start <= integral;
            lock <= 1'b0;
            last_quiet <= 1'b0;
        end else if (words == last_word) begin
            words <= '0;
            ups <= '0;
            downs <= '0;
            start <= integral;
            lock <= pass || pair_pass;
            balanced <= pass || pair_pass;
            last_ups <= ups;
            last_downs <= downs;
            last_quiet <= quiet;
        end else begin
            words <= words + 8'd1;
            ups <= ups + {7'd0, prop_up};
            downs <= downs + {7'd0, prop_dn};
            lock <= 1'b0;
        end

endmodule
