// Behavioural lane around the training logic

`timescale 1ns / 1fs

module selfcheck;

    localparam real RAMP_UI = 0.3;
    localparam real TRIM_LSB = 0.05;
    localparam real NOISE = 0.02;

    // ring frequency as a power of the summing current, base current in fine LSB
    localparam real FINE_BASE = 4608.0;
    localparam real FINE_EXPONENT = 0.75;

    logic         clk_word = 1'b0;
    logic         ref_clk = 1'b0;
    logic         rst_n = 1'b1;
    logic [5:0]   reg_addr = '0;
    logic [15:0]  reg_wdata = '0;
    logic         reg_we = 1'b0;
    logic [79:0]  dout = '0;
    logic [10:0]  ref_phase = '0;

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

    baize_logic dut (.*);

    // lane settings of the present case
    real    band_base_ghz = 2.3;
    real    band_ratio = 1.055;
    real    gain_scale = 0.95;
    real    ui_ns = 0.0625;
    real    offset [20];
    int     seed = 11;
    int     failures = 0;

    // ring state
    real    ring_ghz;
    real    last_edge;
    int     eighths = 0;
    bit     prbs [127];
    int     levels [127];

    function automatic real ring_frequency();
        real prop;
        prop = prop_up ? 1.0 : prop_dn ? -1.0 : 0.0;
        prop = prop * (prop_big ? 1000.0e-6 : 250.0e-6);
        return band_ghz(fine) * (1.0 + prop);
    endfunction

    // band frequency at a fine code, band_base_ghz in band 0 at the band search code
    function automatic real band_ghz(input real code);
        return band_base_ghz * (band_ratio ** band) * (((FINE_BASE + code) / (FINE_BASE + 3200.0)) ** FINE_EXPONENT);
    endfunction

    // PRBS7 symbols, Gray map 00 -3, 01 -1, 11 +1, 10 +3
    initial begin
        bit [6:0] state;
        state = 7'h55;
        for (int n = 0; n < 127; n++) begin
            prbs[n] = state[6];
            state = {state[5:0], state[6] ^ state[5]};
        end
        for (int k = 0; k < 127; k++)
            case ({prbs[(2*k) % 127], prbs[(2*k+1) % 127]})
                2'b00: levels[k] = -3;
                2'b01: levels[k] = -1;
                2'b11: levels[k] = 1;
                default: levels[k] = 3;
            endcase
    end

    // line voltage in units of D with 0.3 UI linear edges
    function automatic real line(input real t);
        longint index;
        real    position;
        real    amplitude;
        real    now;
        real    other;
        amplitude = gain_scale * (1.05 ** (gain - 8.0));
        index = longint'($floor(t / ui_ns));
        position = t / ui_ns - index;
        now = levels[index % 127] * amplitude;
        if (position < RAMP_UI / 2) begin
            other = levels[(index + 126) % 127] * amplitude;
            return other + (now - other) * (position + RAMP_UI / 2) / RAMP_UI;
        end
        if (position > 1.0 - RAMP_UI / 2) begin
            other = levels[(index + 1) % 127] * amplitude;
            return now + (other - now) * (position - 1.0 + RAMP_UI / 2) / RAMP_UI;
        end
        return now;
    endfunction

    function automatic real noise();
        return NOISE * ($itor($random(seed) % 1000) / 577.0);
    endfunction

    function automatic bit slicer(input int index, input real input_level, input real threshold);
        real code;
        code = $itor($signed(trim[7*index +: 7]));
        return input_level + noise() > threshold + offset[index] + code * TRIM_LSB;
    endfunction

    // 16 symbols sampled by the ring over the half word that just ended
    function automatic logic [79:0] sample(input real start, input real ring_period);
        logic [79:0] bits;
        for (int s = 0; s < 16; s++) begin
            real t;
            real v;
            real e;
            int  p;
            t = start + s * ring_period / 4.0;
            v = cal_mode ? 0.0 : line(t);
            e = cal_mode ? 0.0 : line(t + ring_period / 8.0);
            p = s % 4;
            bits[5*s] = slicer(4*p, v, cal_mode ? 0.0 : -2.0);
            bits[5*s+1] = slicer(4*p+1, v, 0.0);
            bits[5*s+2] = slicer(4*p+2, v, cal_mode ? 0.0 : 2.0);
            bits[5*s+3] = slicer(4*p+3, v, cal_mode ? 0.0 : 2.0 + mon_level / 16.0);
            bits[5*s+4] = slicer(16+p, e, 0.0);
        end
        return bits;
    endfunction

    // reference at 125 MHz
    always #4 ref_clk = !ref_clk;

    // ring and dividers, the word clock runs once the divider reset is released
    always begin
        if (!dco_en || div_rst) begin
            @(posedge dco_en or negedge div_rst);
            last_edge = $realtime;
        end else begin
            logic [79:0] bits;
            real half;
            ring_ghz = ring_frequency();
            half = 4.0 / ring_ghz;
            #(half);
            clk_word = !clk_word;
            eighths += 32;
            bits = sample(last_edge, 1.0 / ring_ghz);
            last_edge = $realtime;
            dout <= #(half / 2.0) bits;
        end
    end

    // time stamp in Gray code, stable 1 ns after each reference edge
    always @(posedge ref_clk) begin
        int count;
        count = dco_en ? eighths + int'($floor(($realtime - last_edge) * ring_ghz * 8.0)) : 0;
        count = count % 2048;
        ref_phase <= #1 11'(count ^ (count >> 1));
    end

    task automatic write_register(input logic [5:0] address, input logic [15:0] value);
        @(negedge clk_word);
        reg_addr = address;
        reg_wdata = value;
        reg_we = 1'b1;
        @(negedge clk_word);
        reg_we = 1'b0;
    endtask

    task automatic read_register(input logic [5:0] address, output logic [15:0] value);
        @(negedge clk_word);
        reg_addr = address;
        @(negedge clk_word);
        @(negedge clk_word);
        value = reg_rdata;
    endtask

    task automatic expect_value(input string name, input int value, input int low, input int high);
        if (value < low || value > high) begin
            $display("selfcheck: FAIL %s = %0d, expected %0d to %0d", name, value, low, high);
            failures++;
        end else begin
            $display("selfcheck: %s = %0d", name, value);
        end
    endtask

    task automatic start_lane;
        rst_n = 1'b0;
        #50;
        rst_n = 1'b1;
    endtask

    // follow the sequencer
    logic [3:0] last_state = 4'hf;
    always @(posedge clk_word) begin
        if (dut.state != last_state) begin
            $display("selfcheck: %8.3f us state %0d band %0d fine %0d gain %0d ring %.4f GHz prop_big %0b",
                     $realtime / 1000.0, dut.state, band, fine, gain, ring_ghz, prop_big);
            if (last_state == 4'd2)
                $display("selfcheck: frequency loop left %.1f ppm from 4 GHz",
                         (band_ghz(dut.integral / 256.0) / 4.0 - 1.0) * 1.0e6);
        end
        last_state <= dut.state;
    end

    task automatic train(input string name);
        logic [15:0] value;
        real         start_time;
        $display("selfcheck: training, case %s", name);
        start_lane();
        start_time = $realtime;
        wait (locked || fail);
        expect_value("locked", locked, 1, 1);
        expect_value("lock_time_ns", int'($realtime - start_time), 0, 10000);
        expect_value("prop_big_at_lock", prop_big, 0, 0);
        repeat (2000) @(posedge clk_word);
        read_register(6'h12, value);
        expect_value("prbs_errors", value, 0, 0);
        read_register(6'h13, value);
        expect_value("prbs_bits_low", value, 1, 65535);
        expect_value("gain", gain, 9, 10);
        read_register(6'h15, value);
        expect_value("trained_gain", value[4:0], gain, gain);
        expect_value("trained_peak", value[10:8], peak, peak);
        $display("selfcheck: peaking held at an end %0b", value[12]);
        for (int i = 0; i < 20; i++) begin
            int residual;
            residual = int'(1000.0 * (offset[i] + $signed(trim[7*i +: 7]) * TRIM_LSB));
            if (residual > 100 || residual < -100) begin
                $display("selfcheck: FAIL slicer %0d offset %.3f trim %0d", i, offset[i], $signed(trim[7*i +: 7]));
                failures++;
            end
        end
        read_register(6'h0f, value);
        $display("selfcheck: band search stamp low %0d", value);
        read_register(6'h10, value);
        $display("selfcheck: band search stamp high %0d", value);
        read_register(6'h0e, value);
        $display("selfcheck: band search word cycles low %0d high %0d", value[7:0], value[15:8]);
    endtask

    initial begin
        logic [15:0] value;

        // Offsets reach 2.4 D (120 mV), past the old 6-bit range of 1.6 D, so the seventh bit is exercised.
        for (int i = 0; i < 20; i++)
            offset[i] = ($itor($random(seed) % 1000) / 1000.0) * 2.4;

        // PRBS loopback and error injection
        $display("selfcheck: PRBS loopback");
        start_lane();
        write_register(6'h00, 16'h0002);
        write_register(6'h00, 16'h0082);
        write_register(6'h00, 16'h0182);
        repeat (200) @(posedge clk_word);
        read_register(6'h12, value);
        expect_value("loopback_errors", value, 0, 0);
        read_register(6'h13, value);
        expect_value("loopback_bits_low", value, 1, 65535);
        write_register(6'h00, 16'h0282);
        repeat (10) @(posedge clk_word);
        read_register(6'h12, value);
        expect_value("injected_errors", value, 3, 3);

        // training to lock at nominal rate, at +-300 ppm and from a slow word clock
        train("nominal");
        ui_ns = 0.0625 / (1.0 + 300.0e-6);
        train("data_fast_300ppm");
        ui_ns = 0.0625 / (1.0 - 300.0e-6);
        train("data_slow_300ppm");
        ui_ns = 0.0625;
        band_base_ghz = 1.25;
        band_ratio = 1.09;
        train("slow_bands");
        band_base_ghz = 2.3;
        band_ratio = 1.055;

        // a slicer beyond each end of the trim range, +-64 codes of 0.05 D
        $display("selfcheck: calibration failure at the lowest code");
        offset[5] = 3.4;
        start_lane();
        wait (locked || fail);
        expect_value("calfail_low_fail", fail, 1, 1);
        expect_value("calfail_low_status", status, 5, 5);
        expect_value("calfail_low_trim", $signed(trim[7*5 +: 7]), -64, -64);
        offset[5] = 0.0;
        $display("selfcheck: calibration failure at the highest code");
        offset[17] = -3.4;
        start_lane();
        wait (locked || fail);
        expect_value("calfail_high_fail", fail, 1, 1);
        expect_value("calfail_high_status", status, 5, 5);
        expect_value("calfail_high_trim", $signed(trim[7*17 +: 7]), 63, 63);

        $display("selfcheck failures = %0d", failures);
        if (failures != 0)
            $fatal(1, "selfcheck: %0d checks failed", failures);
        $finish;
    end

endmodule
