// CDR integral path and fine sigma-delta

module loop_filter (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic [3:0]  shift,
    input  logic        prop_up,
    input  logic        prop_dn,
    input  logic        load,
    input  logic [20:0] load_value,
    output logic [20:0] integral,
    output logic [12:0] fine
);

    localparam logic [20:0] MIDDLE = 21'd4096 << 8;
    localparam logic [21:0] TOP = 22'h1fffff;

    logic [21:0] step;
    logic [21:0] raised;
    logic [21:0] lowered;
    logic [7:0]  residue;
    logic [8:0]  residue_sum;

    assign step = 22'd1 << shift;
    assign raised = {1'b0, integral} + step;
    assign lowered = {1'b0, integral} - step;

    // integrate votes, saturating at both ends
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            integral <= MIDDLE;
        else if (load)
            integral <= load_value;
        else if (enable && prop_up)
            integral <= raised > TOP ? TOP[20:0] : raised[20:0];
        else if (enable && prop_dn)
            integral <= lowered[21] ? '0 : lowered[20:0];

    // first-order sigma-delta on the fraction
    assign residue_sum = {1'b0, residue} + {1'b0, integral[7:0]};

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            residue <= '0;
            fine <= 13'd4096;
        end else begin
            residue <= residue_sum[7:0];
            if (residue_sum[8] && integral[20:8] != 13'h1fff)
                fine <= integral[20:8] + 13'd1;
            else
                fine <= integral[20:8];
        end

endmodule
