// Two-cycle dn rule in lock, and the missing-edge count outside it.
`timescale 1ns/1ps

module tb_lor_detect;

    logic clk = 0;
    logic rst_n = 0;
    logic tick = 0;
    logic dn_late = 0;
    logic armed = 0;
    logic cut, hold, missing, present, lor;
    int   failures = 0;
    int   tick_period = 4;
    logic ticking = 1;
    int   cycle = 0;
    int   cut_cycle = -1, lor_cycle = -1;

    lor_detect dut (
        .clk(clk), .rst_n(rst_n), .tick(tick), .dn_late(dn_late), .armed(armed),
        .cut(cut), .hold(hold), .missing(missing), .present(present), .lor(lor)
    );

    always #5 clk = ~clk;

    // toggle changes every tick_period fb cycles while the reference runs
    always @(posedge clk) begin
        cycle <= cycle + 1;
        tick  <= ticking && (cycle % tick_period == 0);
        if (cut && cut_cycle < 0) cut_cycle <= cycle;
        if (lor && lor_cycle < 0) lor_cycle <= cycle;
    end

    task automatic check(input string name, input logic value, input logic expected);
        if (value !== expected) begin
            $display("FAIL %s: %b, expected %b", name, value, expected);
            failures++;
        end
    endtask

    // dn high at the falling edge for n fb cycles in a row
    task automatic dn_cycles(input int n);
        @(negedge clk) dn_late = 1;
        repeat (n) @(negedge clk);
        dn_late = 0;
    endtask

    initial begin
        #12 rst_n = 1;
        repeat (40) @(negedge clk);
        check("present after regular changes", present, 1);

        // in lock, one cycle of dn cuts the pump for a cycle and raises nothing
        armed = 1;
        dn_cycles(1);
        check("cut after one dn cycle", cut, 1);
        @(negedge clk);
        check("cut released", cut, 0);
        check("lor after one dn cycle", lor, 0);
        repeat (20) @(negedge clk);
        check("lor after a single dn cycle", lor, 0);

        // two cycles in a row: cut on the first, lor on the second
        cut_cycle = -1;
        lor_cycle = -1;
        dn_cycles(2);
        repeat (2) @(negedge clk);
        check("lor after two dn cycles", lor, 1);
        check("hold after two dn cycles", hold, 1);
        check("presence dropped at the flag", present, 0);
        if (lor_cycle - cut_cycle != 1) begin
            $display("FAIL pump cut %0d cycles before lor, expected 1", lor_cycle - cut_cycle);
            failures++;
        end
        armed = 0;

        // hold stays until the reference is seen again for four changes
        ticking = 0;
        repeat (30) @(negedge clk);
        check("lor while the reference is away", lor, 1);
        ticking = 1;
        repeat (30) @(negedge clk);
        check("lor after the reference returns", lor, 0);
        check("present after the reference returns", present, 1);

        // outside lock the dn rule is off
        dn_cycles(6);
        repeat (4) @(negedge clk);
        check("lor from dn outside lock", lor, 0);

        // at the fastest fb the search makes (under 10 cycles a change) nothing trips
        tick_period = 12;
        repeat (2000) @(negedge clk);
        check("missing at 12 cycles a change", missing, 0);
        check("lor at 12 cycles a change", lor, 0);

        // stopped reference: missing after 24 cycles with no change
        tick_period = 4;
        repeat (20) @(negedge clk);
        @(posedge tick);
        ticking = 0;
        // (the detector takes the change one fb cycle after it is issued here)
        repeat (24) @(negedge clk);
        check("missing 23 cycles after the last change", missing, 0);
        repeat (2) @(negedge clk);
        check("missing 25 cycles after the last change", missing, 1);
        check("lor 25 cycles after the last change", lor, 1);
        check("present 25 cycles after the last change", present, 0);

        // back after four changes
        ticking = 1;
        repeat (12) @(negedge clk);
        check("missing after three changes", missing, 1);
        repeat (12) @(negedge clk);
        check("missing after six changes", missing, 0);
        check("present after six changes", present, 1);

        $display("%0d failures", failures);
        $finish;
    end

endmodule
