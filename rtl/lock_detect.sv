// Lock flag from the BBPD decisions.
// Lock is declared after a window of LOCK_CYCLES reference updates, all with
// the integral settled (its next halving gives the tracking step), whose early
// decisions are balanced within LOCK_BALANCE of half the window and during
// which dn was never high at an fb falling edge. Once
// locked, only a run of UNLOCK_RUN equal decisions drops the flag, because a
// healthy bang-bang loop still makes runs of several tens of equal signs.
`timescale 1ns/1ps

module lock_detect #(
    parameter int LOCK_CYCLES = 64,
    parameter int LOCK_BALANCE = 16,
    parameter int UNLOCK_RUN = 512
) (
    input  logic clk,
    input  logic rst_n,
    input  logic enable,
    input  logic update,
    input  logic early,
    input  logic dn_late,
    input  logic tracking,
    output logic lock,
    output logic unlock
);

    localparam int WINDOW_BITS = $clog2(LOCK_CYCLES + 1);
    localparam int RUN_BITS = $clog2(UNLOCK_RUN + 1);
    localparam int EARLY_LOW = LOCK_CYCLES / 2 - LOCK_BALANCE;
    localparam int EARLY_HIGH = LOCK_CYCLES / 2 + LOCK_BALANCE;

    logic [WINDOW_BITS-1:0] count;
    logic [WINDOW_BITS-1:0] early_count;
    logic [WINDOW_BITS-1:0] early_total;
    logic [RUN_BITS-1:0]    run;
    logic                   last_early;
    logic                   balanced;

    assign early_total = early_count + WINDOW_BITS'(early);
    assign balanced    = early_total >= WINDOW_BITS'(EARLY_LOW)
                      && early_total <= WINDOW_BITS'(EARLY_HIGH);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lock        <= 1'b0;
            unlock      <= 1'b0;
            count       <= '0;
            early_count <= '0;
            run         <= '0;
            last_early  <= 1'b0;
        end else begin
            unlock <= 1'b0;

            if (!enable) begin
                lock        <= 1'b0;
                count       <= '0;
                early_count <= '0;
                run         <= '0;

            // window towards lock
            end else if (!lock) begin
                if (dn_late || (update && !tracking)) begin
                    count       <= '0;
                    early_count <= '0;
                end else if (update) begin
                    if (count == WINDOW_BITS'(LOCK_CYCLES - 1)) begin
                        lock        <= balanced;
                        count       <= '0;
                        early_count <= '0;
                        run         <= RUN_BITS'(1);
                        last_early  <= early;
                    end else begin
                        count       <= count + 1'b1;
                        early_count <= early_total;
                    end
                end

            // run of equal decisions in lock
            end else if (update) begin
                last_early <= early;
                if (early != last_early) begin
                    run <= RUN_BITS'(1);
                end else if (run == RUN_BITS'(UNLOCK_RUN - 1)) begin
                    lock   <= 1'b0;
                    unlock <= 1'b1;
                    run    <= '0;
                end else begin
                    run <= run + 1'b1;
                end
            end
        end
    end

endmodule
