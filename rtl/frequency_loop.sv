// Frequency loop on the reference stamp

module frequency_loop (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               active,
    input  logic               delta_valid,
    input  logic [10:0]        delta,
    input  logic [1:0]         gain_shift,
    input  logic [3:0]         tolerance,
    input  logic [20:0]        integral,
    output logic               load,
    output logic [20:0]        load_value,
    output logic               done,
    output logic signed [15:0] error_sum
);

    localparam logic signed [12:0] TARGET = 13'sd512;
    localparam logic signed [12:0] LIMIT = 13'sd127;
    localparam logic signed [24:0] TOP = 25'sh1fffff;

    logic                averaging;
    logic                finished;
    logic [5:0]          count;
    logic signed [12:0]  offset;
    logic signed [7:0]   error;
    logic signed [24:0]  moved;
    logic [20:0]         next;
    logic signed [11:0]  block_sum;
    logic signed [11:0]  block_next;
    logic [26:0]         code_sum;
    logic [26:0]         code_next;
    logic signed [15:0]  error_next;
    logic signed [15:0]  error_total;
    logic [11:0]         block_size;
    logic [15:0]         total_size;

    // error against the target, clipped
    assign offset = $signed({2'b00, delta}) - TARGET;
    assign error = offset > LIMIT ? 8'sd127 : offset < -LIMIT ? -8'sd127 : offset[7:0];

    // Step the code against the error every stamp. The code follows the phase of the
    // stamp, so the average code over a window is the frequency to within one quantum.
    assign moved = $signed({4'b0000, integral}) - ($signed({{17{error[7]}}, error}) <<< (5'd8 + {3'd0, gain_shift}));
    assign next = moved < 0 ? '0 : moved > TOP ? TOP[20:0] : moved[20:0];

    assign block_next = block_sum + {{4{error[7]}}, error};
    assign code_next = code_sum + {6'd0, next};
    assign error_next = error_total + {{8{error[7]}}, error};
    assign block_size = block_next < 0 ? -block_next : block_next;
    assign total_size = error_next < 0 ? -error_next : error_next;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            averaging <= 1'b0;
            finished <= 1'b0;
            count <= '0;
            block_sum <= '0;
            code_sum <= '0;
            error_total <= '0;
            error_sum <= '0;
            load <= 1'b0;
            load_value <= '0;
            done <= 1'b0;
        end else if (!active) begin
            averaging <= 1'b0;
            finished <= 1'b0;
            count <= '0;
            block_sum <= '0;
            code_sum <= '0;
            error_total <= '0;
            load <= 1'b0;
            done <= 1'b0;
        end else begin
            load <= 1'b0;
            done <= 1'b0;

            if (!finished && delta_valid) begin
                load <= 1'b1;
                load_value <= next;
                count <= count + 6'd1;

                // track until a block of 8 stamps stays within tolerance
                if (!averaging) begin
                    block_sum <= block_next;
                    if (count[2:0] == 3'd7) begin
                        block_sum <= '0;
                        count <= '0;
                        if (block_size <= {8'd0, tolerance})
                            averaging <= 1'b1;
                    end

                // average the code over 64 stamps and check the phase held
                end else begin
                    code_sum <= code_next;
                    error_total <= error_next;
                    if (count == 6'd63) begin
                        error_sum <= error_next;
                        code_sum <= '0;
                        error_total <= '0;
                        averaging <= 1'b0;
                        if (total_size <= {12'd0, tolerance}) begin
                            load_value <= code_next[26:6];
                            finished <= 1'b1;
                            done <= 1'b1;
                        end
                    end
                end
            end
        end

endmodule
