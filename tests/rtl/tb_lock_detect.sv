// Lock after 64 balanced cycles at the tracking step, unlock after 512 equal decisions.
`timescale 1ns/1ps

module tb_lock_detect;

    logic clk = 0;
    logic rst_n = 0;
    logic enable = 0;
    logic update = 0;
    logic early = 0;
    logic dn_late = 0;
    logic tracking = 0;
    logic lock, unlock;
    int   failures = 0;
    int   unlocks = 0;

    lock_detect dut (
        .clk(clk), .rst_n(rst_n), .enable(enable), .update(update), .early(early),
        .dn_late(dn_late), .tracking(tracking), .lock(lock), .unlock(unlock)
    );

    always #5 clk = ~clk;
    always @(posedge clk) if (unlock) unlocks++;

    // one reference cycle: an update with a decision, then three idle fb cycles
    task automatic decide(input logic value);
        @(negedge clk) begin
            early  = value;
            update = 1;
        end
        @(negedge clk) update = 0;
        repeat (2) @(negedge clk);
    endtask

    // alternating runs of the given length, n decisions in all, the first run high
    task automatic relay(input int run_length, input int n);
        for (int i = 0; i < n; i++) decide(((i / run_length) % 2) == 0);
    endtask

    // decisions until lock, or give up after limit
    task automatic cycles_to_lock(input int run_length, input int limit, output int taken);
        taken = 0;
        while (!lock && taken < limit) begin
            decide((taken / run_length) % 2);
            taken++;
        end
        if (!lock) taken = -1;
    endtask

    task automatic expect_lock(input string name, input logic expected);
        if (lock !== expected) begin
            $display("FAIL %s: lock %b, expected %b", name, lock, expected);
            failures++;
        end
    endtask

    task automatic restart;
        @(negedge clk) enable = 0;
        @(negedge clk) enable = 1;
    endtask

    int taken;

    initial begin
        #12 rst_n = 1;
        enable = 1;

        // balanced runs at the tracking step: lock with the 64th decision
        tracking = 1;
        relay(10, 63);
        expect_lock("63 balanced decisions", 0);
        relay(10, 1);
        expect_lock("64 balanced decisions", 1);

        // not at the tracking step: no lock
        restart;
        tracking = 0;
        relay(10, 200);
        expect_lock("200 decisions above the tracking step", 0);

        // one-sided decisions: no lock
        tracking = 1;
        relay(1000, 200);
        expect_lock("200 equal decisions", 0);

        // balance limit: 52 of 64 early is refused, 48 of 64 is taken
        restart;
        for (int i = 0; i < 256; i++) decide((i % 16) < 13);
        expect_lock("52 of 64 early", 0);
        restart;
        for (int i = 0; i < 64; i++) decide((i % 16) < 12);
        expect_lock("48 of 64 early", 1);

        // alternating decisions from a fresh start
        restart;
        cycles_to_lock(1, 1000, taken);
        if (taken != 64) begin
            $display("FAIL alternating decisions: lock after %0d, expected 64", taken);
            failures++;
        end

        // dn high at a falling edge restarts the window
        restart;
        relay(10, 40);
        @(negedge clk) dn_late = 1;
        @(negedge clk) dn_late = 0;
        relay(10, 63);
        expect_lock("63 decisions after dn", 0);
        relay(10, 1);
        expect_lock("64 decisions after dn", 1);

        // in lock: runs of 511 equal decisions keep it (the last decision was high)
        decide(0);
        relay(511, 511 * 4);
        expect_lock("runs of 511 equal decisions", 1);
        if (unlocks != 0) begin
            $display("FAIL unlock pulse during runs of 511");
            failures++;
        end

        // runs of 32 keep it too (the last run was low)
        relay(32, 32 * 20);
        expect_lock("runs of 32 equal decisions", 1);
        if (unlocks != 0) begin
            $display("FAIL unlock pulse during runs of 32");
            failures++;
        end

        // the 512th equal decision drops it, with one unlock pulse
        decide(0);
        for (int i = 0; i < 511; i++) decide(1);
        expect_lock("511 equal decisions", 1);
        decide(1);
        expect_lock("512 equal decisions", 0);
        if (unlocks != 1) begin
            $display("FAIL %0d unlock pulses, expected 1", unlocks);
            failures++;
        end

        // disabled: never locks
        enable = 0;
        relay(10, 200);
        expect_lock("disabled", 0);

        $display("%0d failures", failures);
        $finish;
    end

endmodule
