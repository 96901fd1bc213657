// Mean and range of the MASH 1-1 output.
`timescale 1ns/1ps

module tb_dsm;

    logic        clk = 0;
    logic        rst_n = 0;
    logic [21:0] word;
    logic [7:0]  code;
    int          failures = 0;

    dsm dut (.clk(clk), .rst_n(rst_n), .word(word), .code(code));

    always #5 clk = ~clk;

    task automatic check_mean(input logic [21:0] value, input real expected);
        longint total = 0;
        int low = 255, high = 0;
        real mean;
        word = value;
        repeat (4) @(posedge clk);
        for (int n = 0; n < 16384; n++) begin
            @(posedge clk);
            #1;
            total += code;
            if (code < low) low = code;
            if (code > high) high = code;
        end
        mean = real'(total) / 16384.0;
        if (mean < expected - 0.001 || mean > expected + 0.001) begin
            $display("FAIL mean: word %0d gave %f, expected %f", value, mean, expected);
            failures++;
        end
        if (low < 1 || high > 253) begin
            $display("FAIL range: word %0d gave codes %0d to %0d", value, low, high);
            failures++;
        end
    endtask

    initial begin
        word = 22'd128 << 14;
        repeat (2) @(posedge clk);
        #1 rst_n = 1;
        check_mean((22'd100 << 14) + 22'd4096, 100.25);
        check_mean((22'd37 << 14) + 22'd13107, 37.0 + 13107.0 / 16384.0);
        check_mean(22'd0, 2.0);
        check_mean(22'h3fffff, 252.0 - 1.0 / 16384.0);
        check_mean(22'd251 << 14 | 22'd16383, 252.0 - 1.0 / 16384.0);
        $display("dsm: %0d failures", failures);
        $finish;
    end

endmodule
