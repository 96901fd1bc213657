// Frequency monitor: fb cycles over 1024 reference cycles.
// Windows run back to back between changes of the quarter-rate reference
// toggle, 256 changes each. A window during which the reference goes missing
// is dropped: count keeps the last complete window, and valid is low from the
// moment the reference is missing until a new window completes.
`timescale 1ns/1ps

module freq_monitor #(
    parameter int WINDOW_TICKS = 256,
    parameter int COUNT_BITS = 14
) (
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic                  tick,
    input  logic                  present,
    output logic [COUNT_BITS-1:0] count,
    output logic                  valid
);

    localparam logic [COUNT_BITS-1:0] COUNT_MAX = '1;
    localparam int TICK_BITS = $clog2(WINDOW_TICKS + 1);

    logic                  running;
    logic [TICK_BITS-1:0]  ticks_left;
    logic [COUNT_BITS-1:0] cycles;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running    <= 1'b0;
            ticks_left <= '0;
            cycles     <= '0;
            count      <= '0;
            valid      <= 1'b0;
        end else if (!present) begin
            running <= 1'b0;
            valid   <= 1'b0;
        end else if (tick) begin

            // a window ends and the next starts at the same change
            if (running && ticks_left == TICK_BITS'(1)) begin
                count      <= cycles == COUNT_MAX ? COUNT_MAX : cycles + 1'b1;
                valid      <= 1'b1;
                ticks_left <= TICK_BITS'(WINDOW_TICKS);
                cycles     <= '0;
            end else if (!running) begin
                running    <= 1'b1;
                ticks_left <= TICK_BITS'(WINDOW_TICKS);
                cycles     <= '0;
            end else begin
                ticks_left <= ticks_left - 1'b1;
                if (cycles != COUNT_MAX) cycles <= cycles + 1'b1;
            end
        end else if (running && cycles != COUNT_MAX) begin
            cycles <= cycles + 1'b1;
        end
    end

endmodule
