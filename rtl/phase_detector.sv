// Bang-bang phase detector

module phase_detector (
    input  logic         clk,
    input  logic         rst_n,
    // The monitor bits take no part in the phase decision.
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [159:0] symbols,
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic         enable,
    output logic         prop_up,
    output logic         prop_dn
);

    logic [2:0]  last_code;
    logic        last_edge;
    logic [31:0] late;
    logic [31:0] early;
    logic [31:0] late_next;
    logic [31:0] early_next;
    logic [5:0]  late_count;
    logic [5:0]  early_count;

    function automatic logic outer(input logic [2:0] code);
        return code == 3'b111 || code == 3'b000;
    endfunction

    function automatic logic inner(input logic [2:0] code);
        return code == 3'b001 || code == 3'b011;
    endfunction

    // Vote only on +-3 to -+3 and +-1 to -+1, which cross zero at mid-UI. The edge sample
    // after the old symbol equals the new sign when the clock is late.
    function automatic logic [1:0] vote(input logic [2:0] previous, input logic edge_sample,
                                        input logic [2:0] current);
        logic symmetric;
        symmetric = previous[1] != current[1] &&
                    ((outer(previous) && outer(current)) || (inner(previous) && inner(current)));
        return {symmetric && edge_sample == current[1], symmetric && edge_sample != current[1]};
    endfunction

    assign {late_next[0], early_next[0]} = vote(last_code, last_edge, symbols[2:0]);
    for (genvar b = 1; b < 32; b++) begin : boundary
        assign {late_next[b], early_next[b]} = vote(symbols[5*b-5 +: 3], symbols[5*b-1], symbols[5*b +: 3]);
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            last_code <= '0;
            last_edge <= 1'b0;
            late <= '0;
            early <= '0;
        end else begin
            last_code <= symbols[157:155];
            last_edge <= symbols[159];
            late <= late_next;
            early <= early_next;
        end

    // majority over the word
    always_comb begin
        late_count = '0;
        early_count = '0;
        for (int b = 0; b < 32; b++) begin
            late_count = late_count + {5'd0, late[b]};
            early_count = early_count + {5'd0, early[b]};
        end
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            prop_up <= 1'b0;
            prop_dn <= 1'b0;
        end else begin
            prop_up <= enable && late_count > early_count;
            prop_dn <= enable && early_count > late_count;
        end

endmodule
