// Start-up, loss of reference, calibration failure and ratio change of the top
// around an edge-by-edge ring: band steps of 2.8%, a DAC span of 24%, and the
// pump moving the next fb edge by 0.115 of each PFD pulse.
`timescale 1ns/1ps

module tb_sequence;

    logic       fb = 0, ref_clk = 0, rst_n = 1, pd = 0;
    logic       early = 0, up_first = 0, dn = 0, up = 0;
    logic       sclk = 0, csn = 1, mosi = 0;
    wire        miso;
    wire  [4:0] band;
    wire  [7:0] code;
    wire  [2:0] alpha;
    wire  [1:0] ratio;
    wire        pump_en, pfd_reset, out_en, lock, lor, cal_fail;
    int         failures = 0;

    // The slow-acquisition build lets acquisition run to lock, so the other
    // scenarios do not hinge on the time-out.
`ifdef SLOW_ACQUISITION
    nilpace_logic #(.ACQUIRE_TIMEOUT_CYCLES(2000)) dut (
`else
    nilpace_logic dut (
`endif
        .fb(fb), .ref_clk(ref_clk), .rst_n(rst_n), .pd(pd), .early(early), .up_first(up_first),
        .dn(dn), .sclk(sclk), .csn(csn), .mosi(mosi), .miso(miso), .band(band), .code(code),
        .alpha(alpha), .pump_en(pump_en), .pfd_reset(pfd_reset), .ratio(ratio), .out_en(out_en),
        .lock(lock), .lor(lor), .cal_fail(cal_fail)
    );

    // ring
    real top_hz = 5.2e9;
    real ring_hz, correction_ns = 0.0, period_ns;
    int  divide;
    logic inverted = 0;
    initial begin
        #2.7;
        forever begin
            ring_hz = top_hz * (0.972 ** band) * (1.0 + 0.24 / 255.0 * (real'(code) - 128.0));
            divide = ratio == 2'd0 ? 28 : ratio == 2'd1 ? 30 : 32;
            period_ns = divide / ring_hz * 1.0e9;
            if (!(period_ns > 1.0)) $fatal(1, "fb period %f ns from band %b code %b", period_ns, band, code);
            fb = 1;
            #(period_ns / 2.0);
            fb = 0;
            #(period_ns / 2.0 + correction_ns);
            correction_ns = 0.0;
        end
    end

    // reference, off between stop_ns and back_ns
    realtime stop_ns = 1.0e12, back_ns = 1.0e12;
    initial forever begin
        #5;
        if ($realtime < stop_ns || $realtime >= back_ns) ref_clk = ~ref_clk;
        else ref_clk = 0;
    end

    // PFD and BBPD
    realtime up_at, dn_at;
    always @(posedge ref_clk) begin
        early <= fb ^ inverted;
        if (!pfd_reset) begin
            if (!up && !dn) up_first <= !inverted;
            up    <= 1;
            up_at = $realtime;
        end
    end
    always @(posedge fb) if (!pfd_reset) begin
        if (!up && !dn) up_first <= inverted;
        dn    <= 1;
        dn_at = $realtime;
    end
    always @(posedge (up && dn)) begin
        if (pump_en) correction_ns = -0.115 * (dn_at - up_at);
        #0.15 up <= 0;
        dn <= 0;
    end
    always @(posedge pfd_reset) begin
        up <= 0;
        dn <= 0;
    end

    // records
    realtime lock_at = -1, lor_at = -1, fail_at = -1, pump_off_at = -1, acquire_at = -1;
    realtime relock_at = -1;
    int      visited [0:15];
    int      acquisitions = 0, searches = 0;
    int      pump_on_in_fail = 0;
    int      word_moved_in_holdover = 0;
    int      pull_cycles = 0, pull_pump_off = 0;
    logic [21:0] holdover_word;
    logic [9:0]  forced_count;
    logic [3:0]  last_state = 4'd0;
    initial foreach (visited[i]) visited[i] = 0;
    always @(posedge fb) begin
        visited[dut.u_sequencer.state]++;
        if (dut.u_sequencer.state == 4'd5 && last_state != 4'd5) acquisitions++;
        if (dut.u_sequencer.state == 4'd1 && last_state != 4'd1) searches++;
        if (dut.pump_en && acquire_at < 0) acquire_at = $realtime;
        last_state = dut.u_sequencer.state;
        if ((dut.u_sequencer.state == 4'd7 || (dut.u_sequencer.state == 4'd4 && dut.u_sequencer.resume))
                && dut.word != holdover_word)
            word_moved_in_holdover++;
        if (dut.u_sequencer.state == 4'd4 && dut.u_sequencer.resume) begin
            pull_cycles++;
            if (!pump_en) pull_pump_off++;
        end
        if (dut.u_sequencer.state != 4'd7 && !(dut.u_sequencer.state == 4'd4 && dut.u_sequencer.resume))
            holdover_word = dut.word;
        if (cal_fail && pump_en) pump_on_in_fail++;
    end
    always @(posedge lock) begin
        if (lock_at < 0) lock_at = $realtime;
        else if (lor_at > 0 && relock_at < 0) relock_at = $realtime;
    end
    always @(posedge lor) if (lock_at >= 0 && lor_at < 0) lor_at = $realtime;
    always @(negedge pump_en) if (lock && pump_off_at < 0) pump_off_at = $realtime;
    always @(posedge cal_fail) if (fail_at < 0) fail_at = $realtime;

    task automatic wait_lock(input realtime limit_ns);
        realtime deadline = $realtime + limit_ns;
        while (!lock && $realtime < deadline) #100;
    endtask

    // mode 0 write at 80 ns a bit
    task automatic write(input logic [6:0] address, input logic [23:0] data);
        logic [31:0] bits;
        bits = {1'b0, address, data};
        csn = 0;
        #40;
        for (int i = 31; i >= 0; i--) begin
            mosi = bits[i];
            #40 sclk = 1;
            #40 sclk = 0;
        end
        #40 csn = 1;
        #100;
    endtask

    task automatic check(input string name, input logic condition);
        if (!condition) begin
            $display("FAIL %s", name);
            failures++;
        end
    endtask

    function automatic real us(input realtime t);
        return t / 1000.0;
    endfunction

    string scenario;
    realtime released_at;

    initial begin
        if (!$value$plusargs("scenario=%s", scenario)) scenario = "start";
        #1 pd = 1;
        rst_n = 0;
        #50 pd = 0;

        // controls written with rst_n still low
        if (scenario == "ratio_first") begin
            #200 write(7'h00, {12'd0, 5'd16, 1'b0, 3'd4, 1'b1, 2'd0});
            check("sequencer held in SETTLE", dut.u_sequencer.state == 4'd0 && !pump_en);
        end
        #50 rst_n = 1;
        released_at = $realtime;

            // ordinary start at N = 32, then a whole monitor window in lock
            if (scenario == "start") begin
                wait_lock(25000);
                if (lock_at > 0)
                    $display("lock at %0.2f us, %0.2f us after the pump opened, band %0d, word %0.3f",
                             us(lock_at - released_at), us(lock_at - acquire_at), band,
                             real'(dut.word) / 16384.0);
                else
                    $display("no lock in 25 us, state %0d, %0d acquisitions", dut.u_sequencer.state,
                             acquisitions);
                check("lock", lock_at > 0);
                check("every state of the path visited", visited[1] > 0 && visited[2] > 0 && visited[3] > 0
                      && visited[4] > 0 && visited[5] > 0);
                check("no wait, no failure", !cal_fail && visited[8] == 0 && visited[9] == 0);
                check("band 17 for 3.2 GHz", band == 5'd17);
                #21000;
                check("still locked", lock);
                check("monitor count 1024 in lock", dut.u_freq_monitor.count == 1024 && dut.u_freq_monitor.valid);
            end

            // reference only 3 us after reset release (R6)
            else if (scenario == "late") begin
                stop_ns = 0;
                back_ns = released_at + 3000;
                #3000;
                check("waiting for the reference", dut.u_sequencer.state == 4'd8 && lor);
                wait_lock(25000);
                $display("lock %0.2f us after the reference", us(lock_at - back_ns));
                check("lock after the reference came", lock_at > back_ns);
                check("no holdover before lock", visited[7] == 0);
            end

            // reference removed during the search, back 1 us later
            else if (scenario == "search") begin
                stop_ns = released_at + 2500;
                back_ns = released_at + 3500;
                #3000;
                check("search abandoned for the wait", dut.u_sequencer.state == 4'd8);
                wait_lock(25000);
                $display("lock %0.2f us after the reference returned", us(lock_at - back_ns));
                check("lock after the return", lock_at > back_ns);
                check("no holdover before lock", visited[7] == 0);
            end

            // reference lost 1 us into lock and back 20 us later
            else if (scenario == "holdover") begin
                wait_lock(25000);
                check("lock before the loss", lock);
                #1000;
                stop_ns = $realtime;
                back_ns = stop_ns + 20000;
                #(20000 + 4000);
                $display("lor %0.2f periods after the last edge, pump off %0.2f periods before it",
                         (lor_at - (stop_ns - 5)) / 10.0, (lor_at - pump_off_at) / 10.0);
                $display("relock %0.2f us after the return", us(relock_at - back_ns));
                check("lor within 8 periods", lor_at > 0 && lor_at - (stop_ns - 5) < 80);
                check("pump off before lor", pump_off_at > 0 && pump_off_at < lor_at);
                check("holdover entered", visited[7] > 0);
                check("word frozen in holdover and the pull-in", word_moved_in_holdover == 0);
                check("pump on through the pull-in", pull_cycles > 60 && pull_pump_off <= 1);
                check("locked again after the return", lock && relock_at > back_ns);
                check("no new search", visited[8] == 0 && acquisitions == 2);
            end

            // ring fast on every band: no band reaches 3.2 GHz
            else if (scenario == "fast") begin
                top_hz = 9.0e9;
                #8000;
                $display("cal_fail at %0.2f us, band %0d", us(fail_at - released_at), band);
                check("cal_fail raised", cal_fail && dut.u_sequencer.state == 4'd9);
                check("on band 31", band == 5'd31);
                check("pump never on", acquisitions == 0 && pump_on_in_fail == 0);
            end

            // detectors of the wrong sense: two time-outs, then cal_fail
            else if (scenario == "timeout") begin
                inverted = 1;
                #22000;
                $display("cal_fail at %0.2f us", us(fail_at - released_at));
                check("cal_fail after the second time-out", cal_fail && fail_at > 0 && acquisitions == 2);
                check("never locked", lock_at < 0);
                check("pump off in the failed state", !pump_en && pump_on_in_fail == 0);
            end

            // new ratio in lock: a new search and lock at N = 28
            // gear count from the slope count and the pump ratio
            else if (scenario == "alpha_gear") begin
                wait_lock(25000);
                check("locked before the gear checks", lock_at > 0);
                for (int code = 0; code < 8; code++) begin
                    write(7'h00, {12'd0, 5'd16, 1'b0, 3'(code), 1'b0, 2'd2});
                    $display("gear slope_up %0d mid %0d slope %0d alpha %0d cycles %0d", dut.slope_up,
                             dut.mid_count, dut.slope_count, alpha, dut.gear_cycles);
                end
                forced_count = dut.mid_count;
                force dut.slope_count = forced_count;
                #1;
                $display("gear slope_up %0d mid %0d slope %0d alpha %0d cycles %0d", dut.slope_up,
                         dut.mid_count, dut.slope_count, alpha, dut.gear_cycles);
                forced_count = dut.slope_up ? dut.mid_count - 10'd3 : dut.mid_count + 10'd3;
                #1;
                $display("gear slope_up %0d mid %0d slope %0d alpha %0d cycles %0d", dut.slope_up,
                         dut.mid_count, dut.slope_count, alpha, dut.gear_cycles);
                forced_count = dut.slope_up ? dut.mid_count + 10'd40 : dut.mid_count - 10'd40;
                #1;
                $display("gear slope_up %0d mid %0d slope %0d alpha %0d cycles %0d", dut.slope_up,
                         dut.mid_count, dut.slope_count, alpha, dut.gear_cycles);
                release dut.slope_count;
            end

            // ratio written before rst_n release, then pd back to the reset values
            else if (scenario == "ratio_first") begin
                check("ratio and out_en kept through rst_n", ratio == 2'd0 && out_en);
                wait_lock(25000);
                if (lock_at > 0)
                    $display("lock at N = 28 %0.2f us after rst_n release, band %0d", us(lock_at - released_at), band);
                check("locked at N = 28", lock && ratio == 2'd0);
                check("band 22 for 2.8 GHz", band == 5'd22);
                check("a single search", searches == 1);
                pd = 1;
                #100;
                check("pd resets the ratio", ratio == 2'd2 && !out_en && !lock);
                pd = 0;
            end

            else if (scenario == "ratio") begin
                wait_lock(25000);
                check("locked at N = 32", lock);
                write(7'h00, {12'd0, 5'd16, 1'b0, 3'd4, 1'b1, 2'd0});
                lock_at = -1;
                #200;
                check("search restarted", dut.u_sequencer.state == 4'd1 && !lock);
                wait_lock(25000);
                $display("band %0d at N = 28", band);
                check("locked again at N = 28", lock && ratio == 2'd0);
                check("band 22 for 2.8 GHz", band == 5'd22);
            end

            // manual band at N = 28: one count instead of the search
            else if (scenario == "manual") begin
                wait_lock(25000);
                check("locked at N = 32", lock);
                write(7'h00, {12'd0, 5'd22, 1'b1, 3'd4, 1'b0, 2'd0});
                lock_at = -1;
                #200;
                check("restarted on the manual band", dut.u_sequencer.state == 4'd1 && band == 5'd22);
                #1000;
                check("one window of 72 cycles", dut.u_sequencer.state != 4'd1);
                wait_lock(25000);
                check("locked on band 22 at N = 28", lock && band == 5'd22 && ratio == 2'd0);
            end

            // the ring jumps 2% fast in lock: 512 equal decisions drop lock and acquisition
            // starts again from the word with doubling enabled
            else if (scenario == "unlock") begin
                wait_lock(25000);
                check("locked", lock);
                lock_at = -1;
                top_hz = top_hz * 1.02;
                wait (!lock);
                $display("lock dropped at state %0d, doubling %b", dut.u_sequencer.state,
                         dut.u_sequencer.double_enable);
                check("back to acquisition, not the search", dut.u_sequencer.state == 4'd5);
                #20;
                check("doubling enabled", dut.u_sequencer.double_enable);
                wait_lock(25000);
                check("locked again", lock && visited[8] == 0 && visited[7] == 0);
            end

            else check({"known scenario ", scenario}, 0);

        $display("%0d failures", failures);
        $finish;
    end

endmodule
