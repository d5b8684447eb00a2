// Register file

module register_file (
    input  logic         clk,
    input  logic         rst_n,
    input  logic [5:0]   reg_addr,
    input  logic [15:0]  reg_wdata,
    input  logic         reg_we,
    output logic [15:0]  reg_rdata,

    // control
    output logic         start,
    output logic         halt,
    output logic         band_manual,
    output logic         fine_manual,
    output logic         gain_manual,
    output logic         peak_manual,
    output logic         trim_manual,
    output logic         cal_force,
    output logic         loopback,
    output logic         clear,
    output logic         inject,

    // settings
    output logic [3:0]   band_set,
    output logic [12:0]  fine_set,
    output logic [4:0]   gain_set,
    output logic [2:0]   peak_set,
    output logic [4:0]   mon_set,
    output logic [3:0]   acquire_shift,
    output logic [3:0]   track_shift,
    output logic [1:0]   lock_size,
    output logic [1:0]   fll_gain_shift,
    output logic [3:0]   fll_tolerance,
    output logic [139:0] trim_set,

    // read-back
    input  logic [15:0]  status,
    input  logic [3:0]   band,
    input  logic [12:0]  fine,
    input  logic [4:0]   gain,
    input  logic [15:0]  trained,
    input  logic [15:0]  analog,
    input  logic [15:0]  integral,
    input  logic [7:0]   cycles_low,
    input  logic [7:0]   cycles_high,
    input  logic [10:0]  stamp_low,
    input  logic [10:0]  stamp_high,
    input  logic [15:0]  fll_error,
    input  logic [15:0]  prbs_errors,
    input  logic [15:0]  prbs_bits_low,
    input  logic [15:0]  prbs_bits_high,
    input  logic [139:0] trim
);

    // addresses
    localparam logic [5:0] CONTROL = 6'h00;
    localparam logic [5:0] STATUS = 6'h01;
    localparam logic [5:0] BAND_SET = 6'h02;
    localparam logic [5:0] FINE_SET = 6'h03;
    localparam logic [5:0] GAIN_SET = 6'h04;
    localparam logic [5:0] PEAK = 6'h05;
    localparam logic [5:0] MON = 6'h06;
    localparam logic [5:0] CDR_LOOP = 6'h07;
    localparam logic [5:0] FLL_LOOP = 6'h08;
    localparam logic [5:0] BAND = 6'h09;
    localparam logic [5:0] FINE = 6'h0a;
    localparam logic [5:0] GAIN = 6'h0b;
    localparam logic [5:0] ANALOG = 6'h0c;
    localparam logic [5:0] INTEGRAL = 6'h0d;
    localparam logic [5:0] BAND_CYCLES = 6'h0e;
    localparam logic [5:0] BAND_STAMP_LOW = 6'h0f;
    localparam logic [5:0] BAND_STAMP_HIGH = 6'h10;
    localparam logic [5:0] FLL_ERROR = 6'h11;
    localparam logic [5:0] PRBS_ERRORS = 6'h12;
    localparam logic [5:0] PRBS_BITS_LOW = 6'h13;
    localparam logic [5:0] PRBS_BITS_HIGH = 6'h14;
    localparam logic [5:0] TRAINED = 6'h15;
    localparam logic [5:0] TRIM_FIRST = 6'h20;
    localparam logic [5:0] TRIM_LAST = 6'h33;

    logic [6:0]  control;
    logic [4:0]  trim_index;
    logic [15:0] read_value;
    logic        unused;

    assign {loopback, cal_force, trim_manual, gain_manual, fine_manual, band_manual, halt} = control;
    assign trim_index = reg_addr[4:0];
    assign unused = ^reg_wdata[15:13];

    // writes
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            control <= '0;
            peak_manual <= 1'b0;
            start <= 1'b0;
            clear <= 1'b0;
            inject <= 1'b0;
            band_set <= 4'd0;
            fine_set <= 13'd4096;
            gain_set <= 5'd8;
            peak_set <= 3'd5;
            mon_set <= 5'd16;
            acquire_shift <= 4'd4;
            track_shift <= 4'd2;
            lock_size <= 2'd1;
            fll_gain_shift <= 2'd2;
            fll_tolerance <= 4'd2;
            trim_set <= '0;
        end else begin
            start <= reg_we && reg_addr == CONTROL && reg_wdata[0];
            clear <= reg_we && reg_addr == CONTROL && reg_wdata[8];
            inject <= reg_we && reg_addr == CONTROL && reg_wdata[9];
            if (reg_we)
                case (reg_addr)
                    CONTROL:  {peak_manual, control} <= {reg_wdata[10], reg_wdata[7:1]};
                    BAND_SET: band_set <= reg_wdata[3:0];
                    FINE_SET: fine_set <= reg_wdata[12:0];
                    GAIN_SET: gain_set <= reg_wdata[4:0];
                    PEAK:     peak_set <= reg_wdata[2:0];
                    MON:      mon_set <= reg_wdata[4:0];
                    CDR_LOOP: {lock_size, track_shift, acquire_shift} <= reg_wdata[9:0];
                    FLL_LOOP: {fll_tolerance, fll_gain_shift} <= {reg_wdata[7:4], reg_wdata[1:0]};
                    default:
                        if (reg_addr >= TRIM_FIRST && reg_addr <= TRIM_LAST)
                            trim_set[7*trim_index +: 7] <= reg_wdata[6:0];
                endcase
        end

    // reads, one cycle late
    always_comb begin
        read_value = '0;
        case (reg_addr)
            CONTROL:         read_value = {5'd0, peak_manual, 2'd0, control, 1'b0};
            STATUS:          read_value = status;
            BAND_SET:        read_value = {12'd0, band_set};
            FINE_SET:        read_value = {3'd0, fine_set};
            GAIN_SET:        read_value = {11'd0, gain_set};
            PEAK:            read_value = {13'd0, peak_set};
            MON:             read_value = {11'd0, mon_set};
            CDR_LOOP:        read_value = {6'd0, lock_size, track_shift, acquire_shift};
            FLL_LOOP:        read_value = {8'd0, fll_tolerance, 2'd0, fll_gain_shift};
            BAND:            read_value = {12'd0, band};
            FINE:            read_value = {3'd0, fine};
            GAIN:            read_value = {11'd0, gain};
            ANALOG:          read_value = analog;
            INTEGRAL:        read_value = integral;
            BAND_CYCLES:     read_value = {cycles_high, cycles_low};
            BAND_STAMP_LOW:  read_value = {5'd0, stamp_low};
            BAND_STAMP_HIGH: read_value = {5'd0, stamp_high};
            FLL_ERROR:       read_value = fll_error;
            PRBS_ERRORS:     read_value = prbs_errors;
            PRBS_BITS_LOW:   read_value = prbs_bits_low;
            PRBS_BITS_HIGH:  read_value = prbs_bits_high;
            TRAINED:         read_value = trained;
            default:
                if (reg_addr >= TRIM_FIRST && reg_addr <= TRIM_LAST)
                    read_value = {1'd0, trim[7*trim_index +: 7], 1'd0, trim_set[7*trim_index +: 7]};
        endcase
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            reg_rdata <= '0;
        else
            reg_rdata <= read_value;

endmodule
