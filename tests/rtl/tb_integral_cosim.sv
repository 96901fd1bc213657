// The cosimulation wrapper comes out of reset with rst_n low from time zero.
`timescale 1ns/1ps

module tb_integral_cosim;

    logic       fb = 0;
    logic       ref_clk = 0;
    // bridges hold rst_n low from the start, which is no edge
    logic       rst_n = 0;
    logic       early = 0;
    logic       load = 1;
    logic       up_first = 1;
    logic [7:0] code;
    int         failures = 0;
    int         checked = 0;

    integral_cosim #(.PRESET_WORD(141 << 14 | 7000), .PRESET_STEP(2048), .TRACK_STEP(6), .ACQUIRE(1)) dut (
        .fb(fb), .ref_clk(ref_clk), .rst_n(rst_n), .early(early), .load(load), .up_first(up_first),
        .code(code)
    );

    initial begin #1.06; forever begin ref_clk = 1; #5 ref_clk = 0; #5; end end
    initial begin #2.07; forever begin fb = 1; #5 fb = 0; #5; end end

    always @(negedge fb) begin
        if ($isunknown(code)) begin
            $display("FAIL code unknown at %0.2f ns", $realtime);
            failures++;
        end
        checked++;
    end

    initial begin
        #0.5 rst_n = 1;
        if (code != 8'd141) begin
            $display("FAIL preset code %0d before the first fb edge, expected 141", code);
            failures++;
        end
        #29.5 load = 0;
        #200;
        // ref came first every cycle, so the word rose from 141.43 LSB
        if (dut.word <= (141 << 14 | 7000)) begin
            $display("FAIL word %0d did not rise in acquisition", dut.word);
            failures++;
        end
        $display("integral_cosim: %0d checks, %0d failures", checked, failures);
        $finish;
    end

endmodule
