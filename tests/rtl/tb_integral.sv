// Gear and direction of the integral word.
`timescale 1ns/1ps

module tb_integral;

    logic        clk = 0;
    logic        rst_n = 0;
    logic        update = 0;
    logic        early = 0;
    logic        load = 0;
    logic        double_enable;
    logic [21:0] word;
    logic [15:0] step;
    logic        tracking;
    int          failures = 0;

    localparam logic [21:0] MID = 22'd128 << 14;
    localparam logic [15:0] ONE_LSB = 16'd16384;
    localparam logic [15:0] TRACK = 16'd6;

    integral dut (
        .clk(clk), .rst_n(rst_n), .update(update), .early(early), .freeze(1'b0),
        .load(load), .preset_word(MID), .preset_step(ONE_LSB), .track_step(TRACK),
        .double_enable(double_enable), .word(word), .step(step), .tracking(tracking)
    );

    always #5 clk = ~clk;

    task automatic decide(input logic value);
        early  = value;
        update = 1;
        @(posedge clk);
        #1 update = 0;
    endtask

    task automatic preset(input logic doubling);
        double_enable = doubling;
        load = 1;
        @(posedge clk);
        #1 load = 0;
    endtask

    // runs of 12 equal decisions, alternating
    task automatic alternate_runs(input string name, input logic doubling);
        logic [15:0] previous;
        logic        changed = 0;
        int          rises = 0;
        preset(doubling);
        previous = step;
        for (int block = 0; block < 40; block++)
            for (int k = 0; k < 12; k++) begin
                decide(block % 2 == 0);
                if (block > 0) changed = 1;
                if (changed && step > previous) rises++;
                previous = step;
            end
        if (rises != 0) begin
            $display("FAIL %s: step rose %0d times after the first sign change", name, rises);
            failures++;
        end
        if (step != TRACK || !tracking) begin
            $display("FAIL %s: step %0d after 480 decisions, expected the tracking step %0d", name, step, TRACK);
            failures++;
        end
    endtask

    initial begin
        double_enable = 0;
        repeat (2) @(posedge clk);
        #1 rst_n = 1;

        // direction: early lowers the word by one step
        preset(0);
        decide(1);
        if (word != MID - ONE_LSB) begin
            $display("FAIL direction: early gave word %0d, expected %0d", word, MID - ONE_LSB);
            failures++;
        end
        decide(1);
        decide(0);
        if (word != MID - ONE_LSB || step != ONE_LSB >> 1) begin
            $display("FAIL halving: word %0d step %0d, expected %0d and %0d", word, step, MID - ONE_LSB, ONE_LSB >> 1);
            failures++;
        end

        // doubling before the first sign change only
        preset(1);
        repeat (8) decide(0);
        if (step != 2 * ONE_LSB) begin
            $display("FAIL doubling: step %0d after 8 equal decisions, expected %0d", step, 2 * ONE_LSB);
            failures++;
        end
        decide(1);
        repeat (16) decide(1);
        if (step != ONE_LSB) begin
            $display("FAIL rearm: step %0d after a sign change and 16 equal decisions, expected %0d", step, ONE_LSB);
            failures++;
        end

        alternate_runs("runs with doubling", 1);
        alternate_runs("runs without doubling", 0);

        $display("integral: %0d failures", failures);
        $finish;
    end

endmodule
