// One integral update per reference cycle with ref and fb in lock.
`timescale 1ns/1ps

module tb_integral_path;

    logic        fb = 0;
    logic        ref_clk = 0;
    logic        rst_n = 0;
    logic        early = 0;
    logic        load = 0;
    logic [7:0]  code;
    logic [21:0] word;
    logic [15:0] step;
    logic        tracking, update;
    int          updates = 0;
    int          seed = 7;
    int          failures = 0;
    logic        counting = 0;

    integral_path dut (
        .fb(fb), .ref_clk(ref_clk), .rst_n(rst_n), .early(early), .freeze(1'b0),
        .load(load), .preset_word(22'd128 << 14), .preset_step(16'd6), .track_step(16'd6),
        .double_enable(1'b0), .code(code), .word(word), .step(step),
        .tracking(tracking), .update(update)
    );

    // fb 20 ps behind ref, both 100 MHz
    always #5 ref_clk = ~ref_clk;
    initial begin
        #0.02;
        forever #5 fb = ~fb;
    end

    // early alternates with the reference edges
    always @(posedge ref_clk) early <= $random(seed) & 1;

    always @(posedge fb) if (counting && update) updates++;

    initial begin
        #25 rst_n = 1;
        @(posedge fb) #0.1 load = 1;
        @(posedge fb) #0.1 load = 0;
        repeat (10) @(posedge ref_clk);
        counting = 1;
        repeat (1024) @(posedge ref_clk);
        counting = 0;
        if (updates != 1024) begin
            $display("FAIL rate: %0d updates in 1024 reference cycles", updates);
            failures++;
        end
        $display("integral_path: %0d updates, %0d failures", updates, failures);
        $finish;
    end

endmodule
