// Integral path as run inside ngspice through d_cosim. The preset comes in as
// parameters because the sequencer that loads it on silicon is not in the run.
`timescale 1ns/1ps

module integral_cosim #(
    parameter int PRESET_WORD = 128 << 14,
    parameter int PRESET_STEP = 6,
    parameter int TRACK_STEP = 10,
    parameter int ACQUIRE = 0
) (
    input  logic       fb,
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       early,
    input  logic       load,
    input  logic       up_first,
    output logic [7:0] code
);

    // The bridge holds rst_n low from time zero, which is no edge, so a short
    // high pulse at start gives the flops their asynchronous reset.
    logic power_on = 1'b1;
    initial #0.01 power_on = 1'b0;
    wire reset_n = rst_n | power_on;

    logic [21:0] word;
    logic [15:0] step;
    logic [7:0]  modulator_code;
    logic        bbpd_sign, tracking, update;

    // Hold the preset code for the first two fb edges after reset, while the
    // word is loaded and reaches the modulator. Load must be high at the first.
    logic [1:0] loaded;
    initial loaded = '0;
    always_ff @(posedge fb or negedge reset_n)
        if (!reset_n) loaded <= '0;
        else        loaded <= {loaded[0], 1'b1};
    assign code = loaded[1] ? modulator_code : 8'((PRESET_WORD + (1 << 13)) >> 14);

    integral_path u_path (
        .fb(fb), .ref_clk(ref_clk), .rst_n(reset_n), .early(early), .up_first(up_first),
        .acquire(ACQUIRE != 0), .freeze(1'b0), .load(load), .preset_word(22'(PRESET_WORD)),
        .preset_step(16'(PRESET_STEP)), .track_step(16'(TRACK_STEP)), .double_enable(1'b0),
        .code(modulator_code), .word(word), .step(step), .bbpd_sign(bbpd_sign),
        .tracking(tracking), .update(update)
    );

    // trace for the bench, one line an update
    always @(posedge fb)
        if (reset_n && update && loaded[1])
            $display("integral_update %0.4f %0d %0d %0d %0d", $realtime, word, step,
                     u_path.u_integral.decision, bbpd_sign);

endmodule
