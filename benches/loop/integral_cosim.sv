// Integral path as run inside ngspice through d_cosim. The preset comes in as
// parameters because the sequencer that loads it on silicon is not in the run.
`timescale 1ns/1ps

module integral_cosim #(
    parameter int PRESET_WORD = 128 << 14,
    parameter int PRESET_STEP = 6,
    parameter int TRACK_STEP = 6
) (
    input  logic       fb,
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       early,
    input  logic       load,
    output logic [7:0] code
);

    logic [21:0] word;
    logic [15:0] step;
    logic [7:0]  modulator_code;
    logic        tracking, update;

    // Hold the preset code until the word is loaded, so that the operating
    // point and the first cycles already see the DAC at the preset.
    logic [1:0] loaded;
    initial loaded = '0;
    always_ff @(posedge fb or negedge rst_n)
        if (!rst_n)    loaded <= '0;
        else if (load) loaded <= {loaded[0], 1'b1};
    assign code = loaded[1] ? modulator_code : 8'(PRESET_WORD >> 14);

    integral_path u_path (
        .fb(fb), .ref_clk(ref_clk), .rst_n(rst_n), .early(early), .freeze(1'b0),
        .load(load), .preset_word(22'(PRESET_WORD)), .preset_step(16'(PRESET_STEP)),
        .track_step(16'(TRACK_STEP)), .double_enable(1'b0),
        .code(modulator_code), .word(word), .step(step), .tracking(tracking), .update(update)
    );

endmodule
