// Self-synchronising PRBS7 checker

module prbs7_check (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [63:0] word,
    input  logic        word_valid,
    input  logic        count_enable,
    input  logic        clear,
    output logic [15:0] errors,
    output logic [31:0] bits
);

    logic [6:0]  history;
    logic [70:0] stream;
    logic [63:0] mismatch;
    logic        counting;
    logic [6:0]  word_errors;
    logic [16:0] errors_next;
    logic [32:0] bits_next;

    // b[n] = b[n-6] ^ b[n-7], earlier bits at higher indices
    assign stream = {history, word};

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            history <= '0;
            mismatch <= '0;
            counting <= 1'b0;
        end else begin
            counting <= word_valid && count_enable && !clear;
            if (word_valid) begin
                history <= word[6:0];
                for (int i = 0; i < 64; i++)
                    mismatch[i] <= stream[i] ^ stream[i+6] ^ stream[i+7];
            end
        end

    always_comb begin
        word_errors = '0;
        for (int i = 0; i < 64; i++)
            word_errors = word_errors + {6'd0, mismatch[i]};
    end

    assign errors_next = {1'b0, errors} + {10'd0, word_errors};
    assign bits_next = {1'b0, bits} + 33'd64;

    // saturating counters
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            errors <= '0;
            bits <= '0;
        end else if (clear) begin
            errors <= '0;
            bits <= '0;
        end else if (counting) begin
            errors <= errors_next[16] ? 16'hffff : errors_next[15:0];
            bits <= bits_next[32] ? 32'hffffffff : bits_next[31:0];
        end

endmodule
