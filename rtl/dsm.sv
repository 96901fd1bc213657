// Second-order MASH 1-1 modulator on the integral word.
// The integer part goes to the DAC and the fraction is shaped by two cascaded
// accumulators. The input is held to 2.0 .. 251.999 so that the output code,
// integer + c1 + c2 - c2', always lies in 1 .. 253.
`timescale 1ns/1ps

module dsm #(
    parameter int INT_BITS = 8,
    parameter int FRAC_BITS = 14
) (
    input  logic                          clk,
    input  logic                          rst_n,
    input  logic [INT_BITS+FRAC_BITS-1:0] word,
    output logic [INT_BITS-1:0]           code
);

    localparam int W = INT_BITS + FRAC_BITS;
    localparam logic [W-1:0] WORD_LOW  = W'(2) << FRAC_BITS;
    localparam logic [W-1:0] WORD_HIGH = (W'(252) << FRAC_BITS) - W'(1);

    logic [W-1:0]         held;
    logic [FRAC_BITS-1:0] accumulator1, accumulator2;
    logic [FRAC_BITS:0]   sum1, sum2;
    logic                 carry2_last;
    logic signed [INT_BITS+1:0] next_code;

    assign held = word < WORD_LOW ? WORD_LOW : (word > WORD_HIGH ? WORD_HIGH : word);
    assign sum1 = {1'b0, accumulator1} + {1'b0, held[FRAC_BITS-1:0]};
    assign sum2 = {1'b0, accumulator2} + {1'b0, sum1[FRAC_BITS-1:0]};
    assign next_code = $signed({2'b00, held[W-1:FRAC_BITS]})
                     + $signed({{(INT_BITS+1){1'b0}}, sum1[FRAC_BITS]})
                     + $signed({{(INT_BITS+1){1'b0}}, sum2[FRAC_BITS]})
                     - $signed({{(INT_BITS+1){1'b0}}, carry2_last});

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            accumulator1 <= '0;
            accumulator2 <= '0;
            carry2_last  <= 1'b0;
            code         <= INT_BITS'(128);
        end else begin
            accumulator1 <= sum1[FRAC_BITS-1:0];
            accumulator2 <= sum2[FRAC_BITS-1:0];
            carry2_last  <= sum2[FRAC_BITS];
            code         <= next_code[INT_BITS-1:0];
        end
    end

endmodule
