// Stand-in with the logic top's ports, for testing the cocotb harness on known answers.
// Its controls are fixed by parameters, it counts feedback edges, and its
// register port is a plain SPI mode 0 shift register that returns the previous frame.
`timescale 1ns/1ps

module harness_fixture #(
    parameter int BAND = 9,
    parameter int CODE = 200,
    parameter int RATIO = 0,
    parameter int FRAME_BITS = 24
) (
    input  logic       fb,
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       early,
    input  logic       up_first,
    input  logic       dn,
    input  logic       sclk,
    input  logic       csn,
    input  logic       mosi,
    output logic       miso,
    output logic [4:0] band,
    output logic [7:0] code,
    output logic [2:0] alpha,
    output logic       pump_en,
    output logic       pfd_reset,
    output logic [1:0] ratio,
    output logic       out_en,
    output logic       lock,
    output logic       lor,
    output logic       cal_fail
);

    assign band      = 5'(BAND);
    assign code      = 8'(CODE);
    assign alpha     = 3'd6;
    assign pump_en   = 1'b0;
    assign pfd_reset = 1'b1;
    assign ratio     = 2'(RATIO);
    assign out_en    = 1'b0;
    assign lock      = 1'b0;
    assign lor       = 1'b0;
    assign cal_fail  = 1'b0;

    logic [31:0] fb_rises, ref_rises;
    always_ff @(posedge fb or negedge rst_n)
        if (!rst_n) fb_rises <= '0;
        else        fb_rises <= fb_rises + 32'd1;
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) ref_rises <= '0;
        else        ref_rises <= ref_rises + 32'd1;

    // register port
    logic [FRAME_BITS-1:0] shift, previous;
    logic [7:0]            count;
    always_ff @(posedge sclk or posedge csn)
        if (csn) count <= '0;
        else begin
            shift <= {shift[FRAME_BITS-2:0], mosi};
            count <= count + 8'd1;
        end
    always_ff @(posedge csn or negedge rst_n)
        if (!rst_n)                       previous <= '0;
        else if (count == 8'(FRAME_BITS)) previous <= shift;
    logic later_bit;
    always_ff @(negedge sclk or posedge csn)
        if (csn)                         later_bit <= 1'b0;
        else if (count < 8'(FRAME_BITS)) later_bit <= previous[FRAME_BITS-1 - count];
    assign miso = count == 0 ? previous[FRAME_BITS-1] : later_bit;

endmodule
