// Reset test of the training logic

`timescale 1ns / 1ps

module reset_test;

    localparam int OUTPUT_BITS = 263;

    logic         clk_word = 1'b0;
    logic         ref_clk = 1'b0;
    logic         rst_n = 1'b1;
    logic         word_run = 1'b0;
    logic [5:0]   reg_addr = '0;
    logic [15:0]  reg_wdata = '0;
    logic         reg_we = 1'b0;
    logic [79:0]  dout = '0;
    logic [10:0]  ref_phase = '0;
    logic [10:0]  ring_count = '0;

    logic [15:0]  reg_rdata;
    logic [63:0]  word;
    logic         word_valid;
    logic         locked;
    logic         fail;
    logic [3:0]   status;
    logic         dco_en;
    logic         div_rst;
    logic [3:0]   band;
    logic [12:0]  fine;
    logic         prop_up;
    logic         prop_dn;
    logic         prop_big;
    logic [2:0]   peak;
    logic [4:0]   gain;
    logic [4:0]   mon_level;
    logic [139:0] trim;
    logic         cal_mode;

    logic                   armed = 1'b0;
    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] unknown = '0;
    int                     unknown_count;
    int                     seed = 7;

    baize_logic dut (.*);

    assign outputs = {reg_rdata, word, word_valid, locked, fail, status, dco_en, div_rst, band, fine,
                      prop_up, prop_dn, prop_big, peak, gain, mon_level, trim, cal_mode};

    // clocks, the word clock only while the ring would run
    always #4 ref_clk = !ref_clk;
    always #1 if (word_run) clk_word = !clk_word;

    // dout moves halfway between word clock edges
    always @(clk_word) begin
        #0.5;
        dout = {$random(seed), $random(seed), $random(seed)};
    end

    // stamp of a ring at exactly 4 GHz, stable 1 ns after each reference edge
    always @(posedge ref_clk) begin
        ring_count = ring_count + 11'd256;
        #1 ref_phase = ring_count ^ (ring_count >> 1);
    end

    // note every output bit that is ever X or Z once reset has been asserted
    task automatic check;
        if (^outputs === 1'bx)
            for (int i = 0; i < OUTPUT_BITS; i++)
                if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                    unknown[i] = 1'b1;
    endtask

    always @(outputs) if (armed) check();

    task automatic apply_reset(input logic word_clock_runs);
        word_run = word_clock_runs;
        #3;
        rst_n = 1'b0;
        #0.001;
        armed = 1'b1;
        check();
        #100;
        rst_n = 1'b1;
    endtask

    initial begin
        $display("reset_test: word clock stopped through reset, started after div_rst falls");
        #20;
        apply_reset(1'b0);
        wait (!div_rst);
        #50;
        word_run = 1'b1;
        #3000;
        $display("reset_test: status %0d, fail %0b, locked %0b, band %0d, fine %0d after 3 us",
                 status, fail, locked, band, fine);

        $display("reset_test: both clocks running");
        apply_reset(1'b1);
        #3000;

        $display("reset_test: word clock never starts");
        apply_reset(1'b0);
        #1500;
        $display("reset_test: fail = %0b, status = %0d with the word clock stopped", fail, status);
        if (fail !== 1'b1 || status !== 4'd12)
            $fatal(1, "reset_test: the watchdog did not report the stopped word clock");

        unknown_count = 0;
        for (int i = 0; i < OUTPUT_BITS; i++)
            unknown_count += unknown[i];
        $display("reset_unknown_outputs = %0d", unknown_count);
        if (unknown_count != 0)
            $fatal(1, "reset_test: %0d output bits were unknown after reset", unknown_count);
        $finish;
    end

endmodule
