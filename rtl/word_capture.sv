// Slicer capture and word decode

module word_capture (
    input  logic         clk,
    input  logic         rst_n,
    input  logic [79:0]  dout,
    input  logic         quiet,
    output logic [159:0] symbols,
    output logic [63:0]  word,
    output logic         word_valid
);

    logic [79:0] early;
    logic [1:0]  fill;
    logic [63:0] decoded;

    // The falling edge of clk_word comes first in time, so its half leads the word.
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n)
            early <= '0;
        else
            early <= dout;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            symbols <= '0;
        else
            symbols <= {dout, early};

    // thermometer to Gray, first symbol in the top bits
    always_comb
        for (int s = 0; s < 32; s++) begin
            decoded[63-2*s] = symbols[5*s+1];
            decoded[62-2*s] = symbols[5*s] ^ symbols[5*s+2];
        end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            fill <= '0;
            word <= '0;
            word_valid <= 1'b0;
        end else begin
            if (fill != 2'd3)
                fill <= fill + 2'd1;
            word <= decoded;
            word_valid <= fill == 2'd3 && !quiet;
        end

endmodule
