// Band search on a ring whose fb frequency falls 6% a band, and 2.8% a band as drawn.
`timescale 1ns/1fs

module tb_band_search;

    logic       fb = 0;
    logic       ref_clk = 0;
    logic       rst_n = 0;
    logic       start = 0;
    logic       fixed = 0;
    logic [4:0] fixed_band = 5'd0;
    logic [4:0] band;
    logic [9:0] count;
    logic       busy, done;
    int         failures = 0;

    // fb frequency of band 0 over the reference, band b runs band_step^b of it
    real top_ratio = 1.0;
    real band_step = 0.94;

    // reference and its quarter-rate toggle
    logic [1:0] ref_count = 0;
    logic       quarter = 0;
    always #5 ref_clk = ~ref_clk;
    always @(posedge ref_clk) begin
        ref_count <= ref_count + 1;
        if (ref_count == 3) quarter <= ~quarter;
    end

    // fb from the band
    real fb_half_ns;
    always begin
        fb_half_ns = 5.0 / (top_ratio * (band_step ** band));
        #(fb_half_ns) fb = ~fb;
    end

    // capture at the fb falling edge, two flops
    logic       quarter_half = 0, quarter_seen = 0;
    logic [1:0] quarter_sync = 0;
    wire        tick = quarter_sync[1] != quarter_seen;
    always @(negedge fb) quarter_half <= quarter;
    always @(posedge fb) begin
        quarter_sync <= {quarter_sync[0], quarter_half};
        quarter_seen <= quarter_sync[1];
    end

    band_search dut (
        .clk(fb), .rst_n(rst_n), .start(start), .fixed(fixed), .fixed_band(fixed_band),
        .tick(tick), .band(band), .count(count), .busy(busy), .done(done)
    );

    // ratio that puts band b exactly on the reference, times an offset
    function automatic real ratio_for(input int b, input real offset);
        return offset / (band_step ** b);
    endfunction

    task automatic search(input string name, input real ratio, input int expected,
                          input int expected_count);
        realtime started, took;
        top_ratio = ratio;
        @(posedge fb) start <= 1;
        @(posedge fb) start <= 0;
        started = $realtime;
        @(posedge done);
        took = ($realtime - started) / 10.0;
        #0.01;
        if (band !== 5'(expected)) begin
            $display("FAIL %s: band %0d, expected %0d", name, band, expected);
            failures++;
        end
        if (expected_count >= 0 && count !== 10'(expected_count)) begin
            $display("FAIL %s: count %0d, expected %0d", name, count, expected_count);
            failures++;
        end
        $display("%s: band %0d count %0d in %0.1f reference cycles", name, band, count, took);
    endtask

    // a band within one of the expected, for bands closer than the count's resolution
    task automatic search_near(input string name, input real ratio, input int expected);
        top_ratio = ratio;
        @(posedge fb) start <= 1;
        @(posedge fb) start <= 0;
        @(posedge done);
        #0.01;
        if (int'(band) < expected - 1 || int'(band) > expected + 1) begin
            $display("FAIL %s: band %0d, expected %0d or a neighbour", name, band, expected);
            failures++;
        end
    endtask

    task automatic check_time(input string name, input real low, input real high);
        realtime started, took;
        @(posedge fb) start <= 1;
        @(posedge fb) start <= 0;
        started = $realtime;
        @(posedge done);
        took = ($realtime - started) / 10.0;
        if (took < low || took > high) begin
            $display("FAIL %s: %0.1f reference cycles, expected %0.0f to %0.0f", name, took, low, high);
            failures++;
        end
    endtask

    real offsets[5] = '{0.986, 0.995, 1.0, 1.005, 1.014};

    initial begin
        #1 rst_n = 0;
        #20 rst_n = 1;

        // exactly on a band: a count of 64 at that band
        search("on band 0", ratio_for(0, 1.0), 0, 64);
        search("on band 5", ratio_for(5, 1.0), 5, 64);
        search("on band 16", ratio_for(16, 1.0), 16, 64);
        search("on band 17", ratio_for(17, 1.0), 17, 64);
        search("on band 23", ratio_for(23, 1.0), 23, 64);
        search("on band 30", ratio_for(30, 1.0), 30, 64);
        search("on band 31", ratio_for(31, 1.0), 31, 64);

        // a quarter step from a band, from either side
        search("band 9 a quarter step fast", ratio_for(9, 1.015), 9, -1);
        search("band 9 a quarter step slow", ratio_for(9, 0.985), 9, -1);
        search("band 20 a quarter step fast", ratio_for(20, 1.015), 20, -1);
        search("band 20 a quarter step slow", ratio_for(20, 0.985), 20, -1);

        // targets beyond the end bands
        search("slower than band 31", ratio_for(31, 1.2), 31, -1);
        search("faster than band 0", ratio_for(0, 0.8), 0, -1);

        // Bands 2.8% apart, finer than the 3.1% of a 32-cycle count, so that a wrong coarse decision
        // must still end next to the nearest band after bit 0 and the neighbour.
        band_step = 0.972;
        for (int b = 0; b < 32; b++)
            foreach (offsets[k])
                search_near($sformatf("2.8%% bands, band %0d times %0.3f", b, offsets[k]), ratio_for(b, offsets[k]), b);
        band_step = 0.94;

        // five trials and the neighbour: 3 x (4 + 32) + 3 x (4 + 64) reference cycles, and up to 4 more
        // before the first
        top_ratio = ratio_for(12, 1.0);
        check_time("search time", 310, 320);

        // one band only
        fixed = 1;
        fixed_band = 5'd7;
        search("fixed band 7", ratio_for(7, 0.75), 7, 48);
        fixed = 0;

        $display("%0d failures", failures);
        $finish;
    end

    initial begin
        #1000000;
        $display("FAIL time-out");
        $display("%0d failures", failures + 1);
        $finish;
    end

endmodule
