// Integral word of the bang-bang path.
// Once per reference cycle the word moves one step against the decision, which
// comes from the PFD's first-edge flag after a load with acquire set, and from
// the BBPD once that flag has changed sign (the phase has just passed zero).
// The step doubles after eight equal decisions only before the first sign
// change (when enabled). It halves at that change and then every gear_cycles
// updates whatever the decisions do, dropping straight to the tracking step
// once half of it would fall below two tracking steps. Only a load re-arms
// doubling and acquisition. settled rises one halving before tracking, so that
// the lock window can start during the last gear stage.
`timescale 1ns/1ps

module integral #(
    parameter int WORD_BITS = 22,
    parameter int STEP_BITS = 16,
    parameter int RUN_LENGTH = 8
) (
    input  logic                 clk,
    input  logic                 rst_n,
    input  logic                 update,
    input  logic                 early,
    input  logic                 ref_first,
    input  logic                 acquire,
    input  logic                 freeze,
    input  logic                 load,
    input  logic [WORD_BITS-1:0] preset_word,
    input  logic [STEP_BITS-1:0] preset_step,
    input  logic [STEP_BITS-1:0] track_step,
    input  logic                 double_enable,
    input  logic [5:0]           gear_cycles,
    output logic [WORD_BITS-1:0] word,
    output logic [STEP_BITS-1:0] step,
    output logic                 bbpd_sign,
    output logic                 tracking,
    output logic                 settled
);

    localparam logic [WORD_BITS-1:0] WORD_MAX = '1;
    localparam logic [STEP_BITS-1:0] STEP_MAX = {1'b1, {(STEP_BITS-1){1'b0}}};

    logic       last_early;
    logic       have_decision;
    logic       sign_changed;
    logic [3:0] run;
    logic [5:0] gear_count;

    logic                 decision;
    logic [WORD_BITS:0]   word_up;
    logic [WORD_BITS:0]   word_down;
    logic [STEP_BITS-1:0] step_half;
    logic                 same_sign;

    // ref first means fb came late, the same sense as a low early
    assign decision  = bbpd_sign ? early : !ref_first;

    assign word_up   = {1'b0, word} + {{(WORD_BITS+1-STEP_BITS){1'b0}}, step};
    assign word_down = {1'b0, word} - {{(WORD_BITS+1-STEP_BITS){1'b0}}, step};
    assign step_half = {1'b0, step >> 1} >= {track_step, 1'b0} ? (step >> 1) : track_step;
    assign same_sign = have_decision && (decision == last_early);
    assign tracking  = sign_changed && bbpd_sign && (step == track_step);
    assign settled   = sign_changed && bbpd_sign && (step_half == track_step);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            word          <= '0;
            step          <= '0;
            last_early    <= 1'b0;
            have_decision <= 1'b0;
            sign_changed  <= 1'b0;
            bbpd_sign     <= 1'b1;
            run           <= '0;
            gear_count    <= '0;
        end else if (load) begin
            word          <= preset_word;
            step          <= preset_step;
            have_decision <= 1'b0;
            sign_changed  <= 1'b0;
            bbpd_sign     <= !acquire;
            run           <= '0;
            gear_count    <= '0;
        end else if (update && !freeze) begin

            // word, saturating at both ends
            if (decision)
                word <= word_down[WORD_BITS] ? '0 : word_down[WORD_BITS-1:0];
            else
                word <= word_up[WORD_BITS] ? WORD_MAX : word_up[WORD_BITS-1:0];

            // handover, then the time gear
            if (sign_changed) begin
                if (gear_count == gear_cycles - 6'd1) begin
                    step       <= step_half;
                    gear_count <= '0;
                end else begin
                    gear_count <= gear_count + 6'd1;
                end
            end else if (have_decision && !same_sign) begin
                sign_changed <= 1'b1;
                bbpd_sign    <= 1'b1;
                step         <= step_half;
                gear_count   <= '0;
            end else if (run == 4'(RUN_LENGTH - 1)) begin
                run <= '0;
                if (double_enable && step < STEP_MAX)
                    step <= step << 1;
            end else begin
                run <= run + 4'd1;
            end

            last_early    <= decision;
            have_decision <= 1'b1;
        end
    end

endmodule
