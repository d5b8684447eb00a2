// PRBS7 word generator

module prbs7_gen (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        inject,
    output logic [63:0] word
);

    logic [6:0]  state;
    logic [6:0]  state_next;
    logic [63:0] word_next;

    // 64 steps of x^7 + x^6 + 1 a word, output from the state MSB, first bit in word[63]
    function automatic logic [70:0] advance(input logic [6:0] seed);
        logic [6:0]  lfsr;
        logic [63:0] bits;
        lfsr = seed;
        for (int n = 0; n < 64; n++) begin
            bits[63-n] = lfsr[6];
            lfsr = {lfsr[5:0], lfsr[6] ^ lfsr[5]};
        end
        return {lfsr, bits};
    endfunction

    assign {state_next, word_next} = advance(state);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state <= 7'h7f;
            word <= '0;
        end else begin
            state <= state_next;
            word <= {word_next[63] ^ inject, word_next[62:0]};
        end

endmodule
