// Offset search replay

module offset_cal_replay;
    logic         clk = 1'b0;
    logic         rst_n = 1'b0;
    logic         preset = 1'b0;
    logic         active = 1'b0;
    logic         long_window = 1'b1;
    logic [159:0] symbols;
    logic [139:0] trim;
    logic         done;
    logic         fail;

    // ones a word of slicer i at search code c, 0 to 8, at table[128*i + c]
    logic [3:0]   ones_table [0:2559];
    string        path;
    int           cycles = 0;

    offset_cal dut (.clk, .rst_n, .preset, .active, .long_window, .symbols, .trim, .done, .fail);

    always #1 clk = ~clk;

    // answer each slicer's trim with the ones its table gives at that code
    for (genvar i = 0; i < 20; i++) begin : slicer
        localparam int P = i < 16 ? i / 4 : i - 16;
        localparam int J = i < 16 ? i % 4 : 4;
        wire [6:0] code = trim[7*i +: 7] ^ 7'h40;
        for (genvar m = 0; m < 8; m++) begin : sample
            assign symbols[5*(4*m+P)+J] = m < ones_table[128*i + code];
        end
    end

    // print every trim the search sets
    always @(trim)
        if (rst_n)
            for (int i = 0; i < 20; i++)
                $display("trim %0d %0d", i, trim[7*i +: 7] ^ 7'h40);

    initial begin
        if (!$value$plusargs("table=%s", path)) begin
            $display("offset_cal_replay: no +table");
            $finish;
        end
        if ($test$plusargs("short"))
            long_window = 1'b0;
        $readmemh(path, ones_table);
        repeat (3) @(posedge clk);
        rst_n = 1'b1;
        @(posedge clk);
        active = 1'b1;
        while (!done && !fail && cycles < 2000) begin
            @(posedge clk);
            cycles++;
        end
        if (done || fail)
            for (int i = 0; i < 20; i++)
                $display("final %0d %0d %0d", i, trim[7*i +: 7] ^ 7'h40, fail);
        else
            $display("offset_cal_replay: no end after %0d cycles", cycles);
        $finish;
    end
endmodule
