// Loss-of-reference detection and reference presence.
// In lock, dn still high at the fb falling edge means fb rose and no reference
// edge followed, so the first such cycle cuts the pump and resets the PFD and a
// second one in a row raises lor. In every state a gap counter of fb cycles
// between changes of the quarter-rate reference toggle flags a missing
// reference, and a run of regular changes marks the reference present again.
`timescale 1ns/1ps

module lor_detect #(
    parameter int MISSING_CYCLES = 24,
    parameter int PRESENT_TICKS = 4
) (
    input  logic clk,
    input  logic rst_n,
    input  logic tick,
    input  logic dn_late,
    input  logic armed,
    output logic cut,
    output logic hold,
    output logic missing,
    output logic present,
    output logic lor
);

    localparam int GAP_BITS = $clog2(MISSING_CYCLES);
    localparam int RUN_BITS = $clog2(PRESENT_TICKS + 1);

    logic [GAP_BITS-1:0] gap;
    logic [RUN_BITS-1:0] run;
    logic                gap_full;
    logic                trip;

    assign gap_full = gap == GAP_BITS'(MISSING_CYCLES - 1);
    assign trip     = armed && cut && dn_late;
    assign lor      = hold || missing;

    // gap since the last toggle change
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)         gap <= '0;
        else if (tick)      gap <= '0;
        else if (!gap_full) gap <= gap + 1'b1;

    // presence after a run of regular changes
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            run     <= '0;
            present <= 1'b0;
            missing <= 1'b0;
        end else if (gap_full || trip) begin
            run     <= '0;
            present <= 1'b0;
            missing <= gap_full ? 1'b1 : missing;
        end else if (tick && !present) begin
            if (run == RUN_BITS'(PRESENT_TICKS - 1)) begin
                present <= 1'b1;
                missing <= 1'b0;
            end else begin
                run <= run + 1'b1;
            end
        end
    end

    // dn rule in lock
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cut  <= 1'b0;
            hold <= 1'b0;
        end else begin
            cut <= armed && (dn_late || hold);

            if (trip)         hold <= 1'b1;
            else if (present) hold <= 1'b0;
        end
    end

endmodule
