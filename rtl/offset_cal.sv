// Slicer offset calibration

module offset_cal (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         preset,
    input  logic         active,
    input  logic         long_window,
    input  logic [159:0] symbols,
    output logic [139:0] trim,
    output logic         done,
    output logic         fail
);

    localparam logic [4:0] ENTRY_WORDS = 5'd15;
    localparam logic [4:0] SETTLE_WORDS = 5'd6;
    localparam logic [6:0] ZERO_TRIM = 7'd64;

    typedef enum logic [1:0] {IDLE, ENTRY, SETTLE, COUNT} phase_t;

    phase_t      phase;
    logic [4:0]  words;
    logic [3:0]  step;
    logic [6:0]  code [20];
    logic [7:0]  ones [20];
    logic [3:0]  sample_ones [20];
    logic [4:0]  window_end;
    logic [7:0]  half;
    logic [7:0]  high_edge;
    logic [7:0]  low_edge;
    logic [19:0] mostly_one;
    logic [19:0] saturated;

    // ones among the 8 samples of one slicer in a word
    function automatic logic [3:0] count_ones(input logic [159:0] bits, input int p, input int j);
        count_ones = '0;
        for (int m = 0; m < 8; m++)
            count_ones = count_ones + {3'd0, bits[5*(4*m+p)+j]};
    endfunction

    // window of 16 or 8 words, 8 samples a word
    assign window_end = long_window ? 5'd15 : 5'd7;
    assign half = long_window ? 8'd64 : 8'd32;
    assign high_edge = long_window ? 8'd112 : 8'd56;
    assign low_edge = long_window ? 8'd16 : 8'd8;

    // Slicer i is data slicer j of phase p (i = 4p + j) or edge slicer p (i = 16 + p).
    // A positive code raises the threshold, so a slicer reading mostly 1 keeps the trial bit.
    for (genvar i = 0; i < 20; i++) begin : slicer
        assign sample_ones[i] = count_ones(symbols, i < 16 ? i / 4 : i - 16, i < 16 ? i % 4 : 4);
        assign mostly_one[i] = ones[i] > half;
        assign saturated[i] = (code[i] == 7'd127 && ones[i] > high_edge) ||
                              (code[i] == 7'd0 && ones[i] < low_edge);
        assign trim[7*i +: 7] = {!code[i][6], code[i][5:0]};
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            phase <= IDLE;
            words <= '0;
            step <= '0;
            for (int i = 0; i < 20; i++) begin
                code[i] <= ZERO_TRIM;
                ones[i] <= '0;
            end
            done <= 1'b0;
            fail <= 1'b0;
        end else if (preset || !active) begin
            if (preset)
                for (int i = 0; i < 20; i++)
                    code[i] <= ZERO_TRIM;
            phase <= IDLE;
            done <= 1'b0;
            fail <= 1'b0;
        end else begin
            done <= 1'b0;
            fail <= 1'b0;
            case (phase)
                IDLE: begin
                    phase <= ENTRY;
                    words <= '0;
                    step <= 4'd6;
                    for (int i = 0; i < 20; i++)
                        code[i] <= ZERO_TRIM;
                end

                // let the shorted input and the trims settle
                ENTRY, SETTLE: begin
                    if (step != 4'd8)
                        words <= words + 5'd1;
                    if (words == (phase == ENTRY ? ENTRY_WORDS : SETTLE_WORDS)) begin
                        phase <= COUNT;
                        words <= '0;
                        for (int i = 0; i < 20; i++)
                            ones[i] <= '0;
                    end
                end

                COUNT: begin
                    words <= words + 5'd1;
                    for (int i = 0; i < 20; i++)
                        ones[i] <= ones[i] + {4'd0, sample_ones[i]};
                    if (words == window_end) begin
                        phase <= SETTLE;
                        words <= '0;
                    end
                end

                default: phase <= IDLE;
            endcase

            // decide one bit a window, then check the result once
            if (phase == SETTLE && words == '0 && step != 4'd8) begin
                if (step == 4'd7) begin
                    if (|saturated)
                        fail <= 1'b1;
                    else
                        done <= 1'b1;
                    step <= 4'd8;
                end else begin
                    for (int i = 0; i < 20; i++) begin
                        if (!mostly_one[i])
                            code[i][step[2:0]] <= 1'b0;
                        if (step != 4'd0)
                            code[i][step[2:0]-3'd1] <= 1'b1;
                    end
                    step <= step == 4'd0 ? 4'd7 : step - 4'd1;
                end
            end
        end

endmodule
