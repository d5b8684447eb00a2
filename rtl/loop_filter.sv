// CDR integral path and fine sigma-delta

module loop_filter (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic [3:0]  shift,
    input  logic        prop_up,
    input  logic        prop_dn,
    input  logic        load,
    input  logic [17:0] load_value,
    output logic [17:0] integral,
    output logic [9:0]  fine
);

    localparam logic [17:0] MIDDLE = 18'd512 << 8;
    localparam logic [18:0] TOP = 19'h3ffff;

    logic [18:0] step;
    logic [18:0] raised;
    logic [18:0] lowered;
    logic [7:0]  residue;
    logic [8:0]  residue_sum;

    assign step = 19'd1 << shift;
    assign raised = {1'b0, integral} + step;
    assign lowered = {1'b0, integral} - step;

    // integrate votes, saturating at both ends
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            integral <= MIDDLE;
        else if (load)
            integral <= load_value;
        else if (enable && prop_up)
            integral <= raised > TOP ? TOP[17:0] : raised[17:0];
        else if (enable && prop_dn)
            integral <= lowered[18] ? '0 : lowered[17:0];

    // first-order sigma-delta on the fraction
    assign residue_sum = {1'b0, residue} + {1'b0, integral[7:0]};

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            residue <= '0;
            fine <= 10'd512;
        end else begin
            residue <= residue_sum[7:0];
            if (residue_sum[8] && integral[17:8] != 10'h3ff)
                fine <= integral[17:8] + 10'd1;
            else
                fine <= integral[17:8];
        end

endmodule
