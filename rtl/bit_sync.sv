// Bit synchroniser

module bit_sync #(
    parameter int STAGES = 2
) (
    input  logic clk,
    input  logic rst_n,
    input  logic in,
    output logic out
);

    logic [STAGES-1:0] chain;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            chain <= '0;
        else
            chain <= {chain[STAGES-2:0], in};

    assign out = chain[STAGES-1];

endmodule
