// Digital integral path: reference-domain inputs brought onto the feedback
// clock, the geared integral word and the MASH 1-1 modulator that drives the DAC.
// In lock the rising edges of ref and fb coincide, so the BBPD decision, the
// PFD's first-edge flag and a toggle that flips on every reference edge are
// taken at the falling edge of fb, half a period away, then pass two flops.
// Each toggle change is one integral update, so the word moves once per
// reference cycle.
`timescale 1ns/1ps

module integral_path #(
    parameter int WORD_BITS = 22,
    parameter int STEP_BITS = 16
) (
    input  logic                 fb,
    input  logic                 ref_clk,
    input  logic                 rst_n,
    input  logic                 early,
    input  logic                 up_first,
    input  logic                 acquire,
    input  logic                 freeze,
    input  logic                 load,
    input  logic [WORD_BITS-1:0] preset_word,
    input  logic [STEP_BITS-1:0] preset_step,
    input  logic [STEP_BITS-1:0] track_step,
    input  logic                 double_enable,
    input  logic [5:0]           gear_cycles = 6'd25,
    output logic [7:0]           code,
    output logic [WORD_BITS-1:0] word,
    output logic [STEP_BITS-1:0] step,
    output logic                 bbpd_sign,
    output logic                 tracking,
    output logic                 settled,
    output logic                 update
);

    // reference toggle
    logic ref_toggle;
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) ref_toggle <= 1'b0;
        else        ref_toggle <= ~ref_toggle;

    // half-cycle capture on fb falling edge
    logic toggle_half, early_half, first_half;
    always_ff @(negedge fb or negedge rst_n)
        if (!rst_n) begin
            toggle_half <= 1'b0;
            early_half  <= 1'b0;
            first_half  <= 1'b0;
        end else begin
            toggle_half <= ref_toggle;
            early_half  <= early;
            first_half  <= up_first;
        end

    // two flops on fb
    logic [1:0] toggle_sync, early_sync, first_sync;
    logic       toggle_seen;
    always_ff @(posedge fb or negedge rst_n)
        if (!rst_n) begin
            toggle_sync <= '0;
            early_sync  <= '0;
            first_sync  <= '0;
            toggle_seen <= 1'b0;
        end else begin
            toggle_sync <= {toggle_sync[0], toggle_half};
            early_sync  <= {early_sync[0], early_half};
            first_sync  <= {first_sync[0], first_half};
            toggle_seen <= toggle_sync[1];
        end

    assign update = toggle_sync[1] != toggle_seen;

    integral #(.WORD_BITS(WORD_BITS), .STEP_BITS(STEP_BITS)) u_integral (
        .clk           (fb),
        .rst_n         (rst_n),
        .update        (update),
        .early         (early_sync[1]),
        .ref_first     (first_sync[1]),
        .acquire       (acquire),
        .freeze        (freeze),
        .load          (load),
        .preset_word   (preset_word),
        .preset_step   (preset_step),
        .track_step    (track_step),
        .double_enable (double_enable),
        .gear_cycles   (gear_cycles),
        .word          (word),
        .step          (step),
        .bbpd_sign     (bbpd_sign),
        .tracking      (tracking),
        .settled       (settled)
    );

    dsm #(.INT_BITS(8), .FRAC_BITS(WORD_BITS - 8)) u_dsm (
        .clk   (fb),
        .rst_n (rst_n),
        .word  (word),
        .code  (code)
    );

endmodule
