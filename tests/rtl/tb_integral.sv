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
    logic        bbpd_sign, tracking, settled;
    int          failures = 0;

    localparam logic [21:0] MID = 22'd128 << 14;
    localparam logic [15:0] ONE_LSB = 16'd16384;
    localparam logic [15:0] TRACK = 16'd6;
    localparam int GEAR = 28;

    logic [15:0] start_step = ONE_LSB;

    integral dut (
        .clk(clk), .rst_n(rst_n), .update(update), .early(early), .ref_first(ref_first),
        .acquire(acquire), .freeze(1'b0), .load(load), .preset_word(MID),
        .preset_step(start_step), .track_step(TRACK), .double_enable(double_enable), .gear_cycles(6'(GEAR)),
        .word(word), .step(step), .bbpd_sign(bbpd_sign), .tracking(tracking), .settled(settled)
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

    // equal and opposite runs of a given length, alternating
    task automatic alternate_runs(input string name, input logic doubling, input int length);
        logic [15:0] previous;
        logic        changed = 0;
        int          rises = 0;
        int          blocks = (480 + length - 1) / length;
        preset(doubling);
        previous = step;
        for (int block = 0; block < blocks; block++)
            for (int k = 0; k < length; k++) begin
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
            $display("FAIL %s: step %0d after %0d decisions, expected the tracking step %0d", name, step,
                     blocks * length, TRACK);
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

        // time gear: the next halving comes GEAR updates after the handover
        repeat (GEAR - 1 - 16) decide(1);
        if (step != ONE_LSB) begin
            $display("FAIL gear: step %0d %0d updates after the handover, expected %0d", step, GEAR - 1, ONE_LSB);
            failures++;
        end
        decide(1);
        if (step != ONE_LSB >> 1) begin
            $display("FAIL gear: step %0d %0d updates after the handover, expected %0d", step, GEAR, ONE_LSB >> 1);
            failures++;
        end

        // sign changes after the handover do not halve the step
        preset(0);
        decide(1);
        decide(0);
        for (int k = 0; k < GEAR - 1; k++) decide(k % 2 == 0);
        if (step != ONE_LSB >> 1) begin
            $display("FAIL chatter: step %0d after the handover and %0d alternating decisions, expected %0d",
                     step, GEAR - 1, ONE_LSB >> 1);
            failures++;
        end
        decide(1);
        if (step != ONE_LSB >> 2) begin
            $display("FAIL chatter: step %0d %0d updates after the handover, expected %0d", step, GEAR, ONE_LSB >> 2);
            failures++;
        end

        // the last halving drops straight to the tracking step
        start_step = 16'd32;
        preset(0);
        decide(1);
        decide(0);
        if (step != 16'd16) begin
            $display("FAIL jump: step %0d after the handover from 32, expected 16", step);
            failures++;
        end
        if (!settled || tracking) begin
            $display("FAIL settled: %0d, tracking %0d at step 16, expected 1 and 0", settled, tracking);
            failures++;
        end
        repeat (GEAR) decide(0);
        if (step != TRACK || !tracking) begin
            $display("FAIL jump: step %0d from 16, expected the tracking step %0d", step, TRACK);
            failures++;
        end
        start_step = ONE_LSB;

        alternate_runs("runs of 12 with doubling", 1, 12);
        alternate_runs("runs of 12 without doubling", 0, 12);
        alternate_runs("runs of 40", 0, 40);
        alternate_runs("runs of 3", 0, 3);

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
        if (tracking || settled) begin
            $display("FAIL tracking or settled raised at step %0d", step);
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
