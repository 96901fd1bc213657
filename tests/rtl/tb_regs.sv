// Register port at sclk = fref/8: writes, reads, status and refused writes.
`timescale 1ns/1ps

module tb_regs;

    logic        clk = 0;
    logic        rst_n = 0;
    logic        sclk = 0;
    logic        csn = 1;
    logic        mosi = 0;
    logic        miso;
    logic [1:0]  ratio;
    logic        out_en, manual_enable, ratio_changed, error;
    logic [2:0]  alpha;
    logic [4:0]  manual_band;
    logic [15:0] preset_step, track_step;
    int          failures = 0;
    int          ratio_changes = 0;
    real         clk_half_ns = 5.0;

    localparam logic [6:0] CONTROL = 7'h00, PRESET_STEP = 7'h01, TRACK_STEP = 7'h02;
    localparam logic [6:0] STATUS = 7'h10, SLOPE = 7'h11, WORD = 7'h12, MONITOR = 7'h13;

    regs dut (
        .clk(clk), .rst_n(rst_n), .sclk(sclk), .csn(csn), .mosi(mosi), .miso(miso),
        .ratio(ratio), .out_en(out_en), .alpha(alpha), .manual_enable(manual_enable),
        .manual_band(manual_band), .preset_step(preset_step), .track_step(track_step),
        .ratio_changed(ratio_changed), .error(error),
        .state(4'd6), .lock(1'b1), .lor(1'b0), .cal_fail(1'b1), .band(5'd21),
        .mid_count(10'd63), .slope_count(10'd71), .slope_up(1'b1),
        .word(22'h2345AB), .monitor_count(14'd1024), .monitor_valid(1'b1)
    );

    always #(clk_half_ns) clk = ~clk;
    always @(posedge clk) if (ratio_changed) ratio_changes++;

    // mode 0 host, 80 ns a bit
    task automatic frame(input logic [31:0] out_bits, input int n, output logic [31:0] in_bits);
        in_bits = '0;
        csn = 0;
        #40;
        for (int i = n - 1; i >= 0; i--) begin
            mosi = out_bits[i];
            #40 sclk = 1;
            in_bits = {in_bits[30:0], miso};
            #40 sclk = 0;
        end
        #40 csn = 1;
        #80;
    endtask

    task automatic write(input logic [6:0] address, input logic [23:0] data);
        logic [31:0] ignored;
        frame({1'b0, address, data}, 32, ignored);
    endtask

    task automatic read(input logic [6:0] address, output logic [23:0] data);
        logic [31:0] bits;
        frame({1'b1, address, 24'd0}, 32, bits);
        data = bits[23:0];
    endtask

    task automatic expect_read(input string name, input logic [6:0] address,
                               input logic [23:0] expected);
        logic [23:0] data;
        read(address, data);
        if (data !== expected) begin
            $display("FAIL %s: read %h, expected %h", name, data, expected);
            failures++;
        end
    endtask

    logic [23:0] data;
    logic [31:0] ignored;

    initial begin
        if ($value$plusargs("fb_half_ns=%f", clk_half_ns))
            $display("fb half period %0.2f ns", clk_half_ns);
        #12 rst_n = 1;
        #100;

        // reset values
        expect_read("control after reset", CONTROL, {12'd0, 5'd16, 1'b0, 3'd6, 1'b0, 2'd2});
        expect_read("preset step after reset", PRESET_STEP, 24'd16384);
        expect_read("track step after reset", TRACK_STEP, 24'd10);

        // control write: ratio 1, output on, alpha 3, manual band 9
        write(CONTROL, {12'd0, 5'd9, 1'b1, 3'd3, 1'b1, 2'd1});
        if (ratio !== 2'd1 || !out_en || alpha !== 3'd3 || !manual_enable || manual_band !== 5'd9) begin
            $display("FAIL control write: ratio %0d out_en %b alpha %0d manual %b band %0d",
                     ratio, out_en, alpha, manual_enable, manual_band);
            failures++;
        end
        if (ratio_changes != 1) begin
            $display("FAIL %0d ratio change pulses after a new ratio, expected 1", ratio_changes);
            failures++;
        end
        expect_read("control read back", CONTROL, {12'd0, 5'd9, 1'b1, 3'd3, 1'b1, 2'd1});

        // the same ratio again is no change
        write(CONTROL, {12'd0, 5'd9, 1'b1, 3'd5, 1'b1, 2'd1});
        if (ratio_changes != 1 || alpha !== 3'd5) begin
            $display("FAIL same ratio: %0d change pulses, alpha %0d", ratio_changes, alpha);
            failures++;
        end

        // steps
        write(PRESET_STEP, 24'd2048);
        write(TRACK_STEP, 24'd12);
        expect_read("preset step", PRESET_STEP, 24'd2048);
        expect_read("track step", TRACK_STEP, 24'd12);

        // status words
        expect_read("status", STATUS, {10'd0, 1'b1, 5'd21, 1'b0, 1'b1, 1'b0, 1'b1, 4'd6});
        expect_read("slope", SLOPE, {3'd0, 1'b1, 10'd71, 10'd63});
        expect_read("word", WORD, 24'h2345AB);
        expect_read("monitor", MONITOR, {9'd0, 1'b1, 14'd1024});

        // ratio 3 is refused: nothing changes and the error bit is set
        write(CONTROL, {12'd0, 5'd3, 1'b0, 3'd1, 1'b0, 2'd3});
        if (ratio !== 2'd1 || alpha !== 3'd5 || manual_band !== 5'd9 || !error) begin
            $display("FAIL ratio 3: ratio %0d alpha %0d band %0d error %b", ratio, alpha, manual_band, error);
            failures++;
        end
        if (ratio_changes != 1) begin
            $display("FAIL ratio 3 gave a change pulse");
            failures++;
        end
        expect_read("status after ratio 3", STATUS, {10'd0, 1'b1, 5'd21, 1'b1, 1'b1, 1'b0, 1'b1, 4'd6});
        expect_read("control after ratio 3", CONTROL, {12'd0, 5'd9, 1'b1, 3'd5, 1'b1, 2'd1});

        // an accepted write clears the error
        write(CONTROL, {12'd0, 5'd9, 1'b0, 3'd4, 1'b0, 2'd0});
        if (error || ratio !== 2'd0 || ratio_changes != 2) begin
            $display("FAIL accepted write after the error: error %b ratio %0d", error, ratio);
            failures++;
        end

        // a zero step, a read-only register and a short frame are refused
        write(TRACK_STEP, 24'd0);
        if (!error || track_step !== 16'd12) begin
            $display("FAIL zero track step: error %b step %0d", error, track_step);
            failures++;
        end
        write(CONTROL, {12'd0, 5'd16, 1'b0, 3'd4, 1'b0, 2'd2});
        write(STATUS, 24'hFFFFFF);
        if (!error) begin
            $display("FAIL write to status accepted");
            failures++;
        end
        write(CONTROL, {12'd0, 5'd16, 1'b0, 3'd4, 1'b0, 2'd2});
        frame({1'b0, CONTROL, 24'd1, 8'd0}, 24, ignored);
        if (!error || ratio !== 2'd2) begin
            $display("FAIL 24-bit frame: error %b ratio %0d", error, ratio);
            failures++;
        end

        // an unknown address reads zeros and sets the error bit
        write(CONTROL, {12'd0, 5'd16, 1'b0, 3'd4, 1'b0, 2'd2});
        expect_read("unknown address", 7'h55, 24'd0);
        if (!error) begin
            $display("FAIL unknown address left the error bit low");
            failures++;
        end

        $display("%0d failures", failures);
        $finish;
    end

endmodule
