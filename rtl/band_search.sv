// Band search at mid DAC code with the pump off.
// Each trial counts fb cycles over a window of reference cycles, timed by the
// quarter-rate reference toggle, after a short settle. A count at or above the
// window length means the ring is fast, so the trial bit (more capacitance) is
// kept. After the five bits the neighbour of the last trial is counted too and
// the band whose count lies nearer the window length is kept. With fixed set,
// only fixed_band is counted.
`timescale 1ns/1ps

module band_search #(
    parameter int SETTLE_TICKS = 1,
    parameter int COARSE_TICKS = 8,
    parameter int FINE_TICKS = 16,
    parameter int COARSE_BITS = 3,
    parameter int COUNT_BITS = 10
) (
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic                  start,
    input  logic                  fixed,
    input  logic [4:0]            fixed_band,
    input  logic                  tick,
    output logic [4:0]            band,
    output logic [COUNT_BITS-1:0] count,
    output logic                  busy,
    output logic                  done
);

    localparam logic [COUNT_BITS-1:0] COUNT_MAX = '1;
    localparam logic [COUNT_BITS-1:0] COARSE_TARGET = COUNT_BITS'(4 * COARSE_TICKS);
    localparam logic [COUNT_BITS-1:0] FINE_TARGET = COUNT_BITS'(4 * FINE_TICKS);
    localparam int TICK_BITS = $clog2(FINE_TICKS + SETTLE_TICKS + 1);

    typedef enum logic [1:0] {IDLE, SETTLING, COUNTING} phase_t;
    typedef enum logic [1:0] {BITS, NEIGHBOUR, SINGLE} step_t;

    phase_t                phase;
    step_t                 step;
    logic [2:0]            bit_index;
    logic [TICK_BITS-1:0]  ticks_left;
    logic [COUNT_BITS-1:0] cycles;
    logic [COUNT_BITS-1:0] result;
    logic                  window_end;
    logic                  coarse;
    logic [COUNT_BITS-1:0] target;
    logic                  fast;
    logic [4:0]            trial_band;
    logic [COUNT_BITS-1:0] trial_count;
    logic [COUNT_BITS-1:0] trial_error;
    logic [COUNT_BITS-1:0] neighbour_error;
    logic [TICK_BITS-1:0]  window_ticks;
    logic                  last_window;

    assign coarse      = step == BITS && bit_index >= 3'(5 - COARSE_BITS);
    assign target      = coarse ? COARSE_TARGET : FINE_TARGET;
    assign window_ticks = coarse ? TICK_BITS'(COARSE_TICKS) : TICK_BITS'(FINE_TICKS);
    assign last_window  = step != BITS || (bit_index == 3'd0 && fast && band == 5'd31);
    assign window_end  = phase == COUNTING && tick && ticks_left == TICK_BITS'(1);
    assign result      = cycles == COUNT_MAX ? COUNT_MAX : cycles + 1'b1;
    assign fast        = result >= target;
    assign trial_error = trial_count >= FINE_TARGET ? trial_count - FINE_TARGET
                                                    : FINE_TARGET - trial_count;
    assign neighbour_error = result >= FINE_TARGET ? result - FINE_TARGET : FINE_TARGET - result;

    // window timing
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase      <= IDLE;
            ticks_left <= '0;
            cycles     <= '0;
        end else if (start || (window_end && !last_window)) begin
            // A start can fall just before a toggle change, so it waits one
            // more, while a window end falls on one.
            phase      <= SETTLING;
            ticks_left <= start ? TICK_BITS'(SETTLE_TICKS + 1) : TICK_BITS'(SETTLE_TICKS);
            cycles     <= '0;
        end else if (window_end) begin
            phase <= IDLE;
        end else if (phase == SETTLING && tick) begin
            if (ticks_left == TICK_BITS'(1)) begin
                phase      <= COUNTING;
                ticks_left <= window_ticks;
                cycles     <= '0;
            end else begin
                ticks_left <= ticks_left - 1'b1;
            end
        end else if (phase == COUNTING) begin
            if (tick) ticks_left <= ticks_left - 1'b1;
            if (cycles != COUNT_MAX) cycles <= cycles + 1'b1;
        end
    end

    // successive approximation, then the neighbour
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step        <= BITS;
            bit_index   <= 3'd4;
            band        <= 5'b10000;
            count       <= '0;
            trial_band  <= 5'b10000;
            trial_count <= '0;
            busy        <= 1'b0;
            done        <= 1'b0;
        end else begin
            done <= 1'b0;

            if (start) begin
                busy      <= 1'b1;
                if (fixed) step <= SINGLE;
                else       step <= BITS;
                bit_index <= 3'd4;
                band      <= fixed ? fixed_band : 5'b10000;
            end else if (window_end) begin
                case (step)
                    BITS: begin
                        if (bit_index != 3'd0) begin
                            band[bit_index]       <= fast;
                            band[bit_index - 3'd1] <= 1'b1;
                            bit_index             <= bit_index - 3'd1;
                        end else begin
                            trial_band  <= band;
                            trial_count <= result;
                            if (fast && band == 5'd31) begin
                                count <= result;
                                busy  <= 1'b0;
                                done  <= 1'b1;
                            end else begin
                                step <= NEIGHBOUR;
                                band <= fast ? band + 5'd1 : band - 5'd1;
                            end
                        end
                    end
                    NEIGHBOUR: begin
                        if (neighbour_error < trial_error) begin
                            count <= result;
                        end else begin
                            band  <= trial_band;
                            count <= trial_count;
                        end
                        busy <= 1'b0;
                        done <= 1'b1;
                    end
                    default: begin
                        count <= result;
                        busy  <= 1'b0;
                        done  <= 1'b1;
                    end
                endcase
            end
        end
    end

endmodule
