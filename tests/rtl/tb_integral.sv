// Gear and direction of the integral word.
`timescale 1ns/1ps

module tb_integral;

    logic        clk = 0;
    logic        rst_n = 0;
    logic        update = 0;
    logic        early = 0;
    logic        ref_first = 0;
    logic        acquire = 0;
    logic        load = 0;
    logic        double_enable;
    logic [21:0] word;
    logic [15:0] step;
    logic        bbpd_sign, tracking;
    int          failures = 0;

    localparam logic [21:0] MID = 22'd128 << 14;
    localparam logic [15:0] ONE_LSB = 16'd16384;
    localparam logic [15:0] TRACK = 16'd6;

    integral dut (
        .clk(clk), .rst_n(rst_n), .update(update), .early(early), .ref_first(ref_first),
        .acquire(acquire), .freeze(1'b0), .load(load), .preset_word(MID),
        .preset_step(ONE_LSB), .track_step(TRACK), .double_enable(double_enable),
        .word(word), .step(step), .bbpd_sign(bbpd_sign), .tracking(tracking)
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

    // one update with the flag and the BBPD disagreeing
    task automatic decide_both(input logic flag, input logic bbpd);
        ref_first = flag;
        early     = bbpd;
        update    = 1;
        @(posedge clk);
        #1 update = 0;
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

        // acquisition: the flag decides and the BBPD is ignored
        acquire = 1;
        preset(0);
        if (bbpd_sign) begin
            $display("FAIL acquire: BBPD sign selected right after a load with acquire");
            failures++;
        end
        repeat (3) decide_both(1, 1);
        if (word != MID + 3 * ONE_LSB || step != ONE_LSB || bbpd_sign) begin
            $display("FAIL acquire: word %0d step %0d bbpd %0b after three cycles of ref first, expected %0d %0d 0",
                     word, step, bbpd_sign, MID + 3 * ONE_LSB, ONE_LSB);
            failures++;
        end

        // handover at the first change of the flag, with the step halved
        decide_both(0, 0);
        if (word != MID + 2 * ONE_LSB || step != ONE_LSB >> 1 || !bbpd_sign) begin
            $display("FAIL handover: word %0d step %0d bbpd %0b, expected %0d %0d 1",
                     word, step, bbpd_sign, MID + 2 * ONE_LSB, ONE_LSB >> 1);
            failures++;
        end

        // from there the BBPD decides and the flag is ignored
        decide_both(1, 1);
        decide_both(1, 1);
        if (word != MID + ONE_LSB || step != ONE_LSB >> 1) begin
            $display("FAIL after handover: word %0d step %0d, expected %0d %0d",
                     word, step, MID + ONE_LSB, ONE_LSB >> 1);
            failures++;
        end
        if (tracking) begin
            $display("FAIL tracking raised above the tracking step");
            failures++;
        end

        // no acquisition: the BBPD decides from the load
        acquire = 0;
        preset(0);
        decide_both(1, 1);
        if (!bbpd_sign || word != MID - ONE_LSB) begin
            $display("FAIL no acquire: bbpd %0b word %0d, expected 1 and %0d", bbpd_sign, word, MID - ONE_LSB);
            failures++;
        end

        $display("integral: %0d failures", failures);
        $finish;
    end

endmodule
