// Update rate in lock, and the first-edge flag during acquisition.
`timescale 1ns/1ps

module tb_integral_path;

    logic        fb = 0;
    logic        ref_clk = 0;
    logic        rst_n = 0;
    logic        early = 0;
    logic        up_first = 0;
    logic        acquire = 0;
    logic        load = 0;
    logic [15:0] preset_step = 16'd6;
    logic [7:0]  code;
    logic [21:0] word;
    logic [15:0] step;
    logic        bbpd_sign, tracking, update;
    int          updates = 0;
    int          seed = 7;
    int          failures = 0;
    logic        counting = 0;

    localparam logic [21:0] MID = 22'd128 << 14;
    localparam logic [15:0] ONE_LSB = 16'd16384;

    integral_path dut (
        .fb(fb), .ref_clk(ref_clk), .rst_n(rst_n), .early(early), .up_first(up_first),
        .acquire(acquire), .freeze(1'b0), .load(load), .preset_word(MID),
        .preset_step(preset_step), .track_step(16'd6), .double_enable(1'b0), .code(code),
        .word(word), .step(step), .bbpd_sign(bbpd_sign), .tracking(tracking), .update(update)
    );

    // fb 20 ps behind ref, both 100 MHz
    always #5 ref_clk = ~ref_clk;
    initial begin
        #0.02;
        forever #5 fb = ~fb;
    end

    // early alternates at random with the reference edges
    always @(posedge ref_clk) early <= $random(seed) & 1;

    always @(posedge fb) if (counting && update) updates++;

    task automatic preset;
        @(posedge fb) #0.1 load = 1;
        @(posedge fb) #0.1 load = 0;
    endtask

    initial begin
        #25 rst_n = 1;

        // lock: one update every reference cycle
        preset;
        repeat (10) @(posedge ref_clk);
        counting = 1;
        repeat (1024) @(posedge ref_clk);
        counting = 0;
        if (updates != 1024) begin
            $display("FAIL rate: %0d updates in 1024 reference cycles", updates);
            failures++;
        end

        // acquisition with ref first: the word rises one step a cycle whatever early says
        acquire = 1;
        up_first = 1;
        preset_step = ONE_LSB;
        repeat (4) @(posedge ref_clk);
        preset;
        repeat (20) @(posedge ref_clk);
        if (bbpd_sign || step != ONE_LSB || word <= MID || (word - MID) % ONE_LSB != 0) begin
            $display("FAIL acquire: word %0d step %0d bbpd %0b after 20 cycles of ref first",
                     word, step, bbpd_sign);
            failures++;
        end

        // the flag changes at a reference edge; the BBPD takes over within four cycles
        @(posedge ref_clk) up_first <= 0;
        repeat (4) @(posedge ref_clk);
        if (!bbpd_sign || step != ONE_LSB >> 1) begin
            $display("FAIL handover: bbpd %0b step %0d four cycles after the flag changed", bbpd_sign, step);
            failures++;
        end

        $display("integral_path: %0d updates, %0d failures", updates, failures);
        $finish;
    end

endmodule
