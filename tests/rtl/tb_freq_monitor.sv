// Frequency monitor of the top: fb of a given period against the 100 MHz reference.
`timescale 1ns/1fs

module tb_freq_monitor;

    logic       fb = 0, ref_clk = 0, rst_n = 1, pd = 0;
    logic       sclk = 0, csn = 1, mosi = 0;
    wire        miso;
    wire  [4:0] band;
    wire  [7:0] code;
    wire  [2:0] alpha;
    wire  [1:0] ratio;
    wire        pump_en, pfd_reset, out_en, lock, lor, cal_fail;
    real        fb_period_ns = 10.0;
    real        run_us = 35.0;
    real        stop_ns = 1.0e12;
    real        back_ns = 1.0e12;

    nilpace_logic dut (
        .fb(fb), .ref_clk(ref_clk), .rst_n(rst_n), .pd(pd), .early(1'b0), .up_first(1'b0),
        .dn(1'b0), .sclk(sclk), .csn(csn), .mosi(mosi), .miso(miso), .band(band), .code(code),
        .alpha(alpha), .pump_en(pump_en), .pfd_reset(pfd_reset), .ratio(ratio), .out_en(out_en),
        .lock(lock), .lor(lor), .cal_fail(cal_fail)
    );

    // reference, stopped low between stop_ns and back_ns
    initial forever begin
        #5;
        if ($realtime < stop_ns || $realtime >= back_ns) ref_clk = ~ref_clk;
        else ref_clk = 0;
    end

    // fb, started off the reference edges
    initial begin
        #1.3;
        forever #(fb_period_ns / 2) fb = ~fb;
    end

    // each completed window, and every change of the valid bit
    always @(posedge fb)
        if (dut.u_freq_monitor.running && dut.u_freq_monitor.present && dut.u_freq_monitor.tick
                && dut.u_freq_monitor.ticks_left == 1) begin
            #0.01 $display("window at %0.3f us: count %0d valid %0d", $realtime / 1000.0,
                           dut.u_freq_monitor.count, dut.u_freq_monitor.valid);
        end
    always @(dut.u_freq_monitor.valid)
        $display("valid at %0.3f us: %0d, count %0d", $realtime / 1000.0,
                 dut.u_freq_monitor.valid, dut.u_freq_monitor.count);

    // mode 0 read at 80 ns a bit
    task automatic read(input logic [6:0] address, output logic [23:0] data);
        logic [31:0] bits;
        logic [31:0] command;
        command = {1'b1, address, 24'd0};
        bits = '0;
        csn = 0;
        #40;
        for (int i = 31; i >= 0; i--) begin
            mosi = command[i];
            #40 sclk = 1;
            bits = {bits[30:0], miso};
            #40 sclk = 0;
        end
        #40 csn = 1;
        data = bits[23:0];
    endtask

    logic [23:0] monitor_register;

    initial begin
        void'($value$plusargs("fb_period_ns=%f", fb_period_ns));
        void'($value$plusargs("run_us=%f", run_us));
        void'($value$plusargs("stop_ns=%f", stop_ns));
        void'($value$plusargs("back_ns=%f", back_ns));
        #2 rst_n = 0;
        #50 rst_n = 1;
        #(run_us * 1000.0);
        read(7'h13, monitor_register);
        $display("register: count %0d valid %0d", monitor_register[13:0], monitor_register[14]);
        $finish;
    end

endmodule
