// Start-up, calibration and lock sequence of the loop.
// After the bias settles, the band search picks the band at mid code and a
// second count at an end code of the DAC gives its slope, from which the
// integral word is preset for zero residual. The pump then pulls the phase in
// with the word held, and acquisition runs on the PFD's first-edge flag until
// the lock detector agrees. A loss of the reference in lock leads to holdover,
// anywhere else to a wait and a new search.
`timescale 1ns/1ps

module sequencer #(
    parameter int BIAS_SETTLE_CYCLES = 100,
    parameter int SETTLE_TICKS = 1,
    parameter int FINE_TICKS = 16,
    parameter int ARM_CYCLES = 16,
    parameter int RELOCK_PULL_CYCLES = 64,
    parameter int ACQUIRE_TIMEOUT_CYCLES = 500,
    parameter int SLOPE_CODE_HIGH = 251,
    parameter int SLOPE_CODE_LOW = 2,
    parameter int COUNT_BITS = 10
) (
    input  logic                  clk,
    input  logic                  rst_n,

    // reference and detectors
    input  logic                  update,
    input  logic                  tick,
    input  logic                  bias_ready,
    input  logic                  present,
    input  logic                  hold,
    input  logic                  lock_found,
    input  logic                  unlock,

    // registers
    input  logic                  ratio_changed,
    input  logic [15:0]           preset_step,
    input  logic [15:0]           track_step,

    // band search and integral
    input  logic                  search_done,
    input  logic [COUNT_BITS-1:0] search_count,
    input  logic [4:0]            band,
    input  logic [21:0]           word,
    output logic                  search_start,
    output logic                  load,
    output logic                  acquire,
    output logic [21:0]           preset_word,
    output logic [15:0]           load_step,
    output logic                  double_enable,
    output logic                  freeze,

    // outputs
    output logic [3:0]            state,
    output logic [7:0]            trial_code,
    output logic                  code_select,
    output logic                  pump_en,
    output logic                  pfd_reset,
    output logic                  lock_enable,
    output logic                  lor_armed,
    output logic                  lock,
    output logic                  cal_fail,
    output logic [COUNT_BITS-1:0] mid_count,
    output logic [COUNT_BITS-1:0] slope_count,
    output logic                  slope_up
);

    localparam logic [3:0] SETTLE   = 4'd0;
    localparam logic [3:0] SEARCH   = 4'd1;
    localparam logic [3:0] SLOPE    = 4'd2;
    localparam logic [3:0] PRESET   = 4'd3;
    localparam logic [3:0] ARM      = 4'd4;
    localparam logic [3:0] ACQUIRE  = 4'd5;
    localparam logic [3:0] LOCK     = 4'd6;
    localparam logic [3:0] HOLDOVER = 4'd7;
    localparam logic [3:0] WAIT_REF = 4'd8;
    localparam logic [3:0] FAIL     = 4'd9;

    localparam logic [COUNT_BITS-1:0] TARGET = COUNT_BITS'(4 * FINE_TICKS);
    localparam logic [COUNT_BITS-1:0] COUNT_MAX = '1;
    localparam logic [21:0] MID_WORD = 22'(128) << 14;
    localparam int STEP_HIGH = SLOPE_CODE_HIGH - 128;
    localparam int STEP_LOW = 128 - SLOPE_CODE_LOW;
    localparam int PRODUCT_BITS = COUNT_BITS + 7;
    localparam int QUOTIENT_BITS = 21;
    localparam int DIVIDE_BITS = 3;
    localparam int CYCLE_BITS = 16;
    localparam int TICK_BITS = $clog2(FINE_TICKS + SETTLE_TICKS + 1);

    logic [3:0]            state_next;
    logic [CYCLE_BITS-1:0] cycles;
    logic                  retried;
    logic                  resume;
    logic                  load_current;
    logic [21:0]           preset_result;
    logic                  looping;
    logic                  pulling;
    logic                  pulled;
    logic [CYCLE_BITS-1:0] arm_last;
    logic [CYCLE_BITS-1:0] timeout_last;
    logic                  modulating;
    logic [1:0]            select_delay;

    // slope window
    logic                  slope_counting;
    logic [TICK_BITS-1:0]  ticks_left;
    logic [COUNT_BITS-1:0] slope_cycles;
    logic                  slope_end;
    logic [COUNT_BITS-1:0] slope_result;

    // preset division
    logic [PRODUCT_BITS-1:0]  product;
    logic [QUOTIENT_BITS-1:0] dividend;
    logic [COUNT_BITS:0]      remainder;
    logic [COUNT_BITS:0]      remainder_shifted;
    logic [COUNT_BITS-1:0]    divisor;
    logic [21:0]              quotient;
    logic [QUOTIENT_BITS-1:0] dividend_next;
    logic [COUNT_BITS:0]      remainder_next;
    logic [21:0]              quotient_next;
    logic [5:0]               divide_left;
    logic                     reachable;
    logic                     end_band;
    logic                     preset_done;

    assign slope_end = state == SLOPE && slope_counting && tick && ticks_left == TICK_BITS'(1);
    assign slope_result = slope_cycles == COUNT_MAX ? COUNT_MAX : slope_cycles + 1'b1;
    assign product = PRODUCT_BITS'(slope_up ? TARGET - mid_count : mid_count - TARGET)
                   * PRODUCT_BITS'(slope_up ? STEP_HIGH : STEP_LOW);
    assign preset_done = state == PRESET && divide_left == 6'd0;
    assign reachable = slope_up ? slope_count >= TARGET : slope_count <= TARGET;
    assign end_band  = slope_up ? band == 5'd0 : band == 5'd31;
    assign preset_word = load_current ? word : preset_result;
    assign looping     = state_next == ACQUIRE || state_next == LOCK;
    assign pulling     = state_next == ARM;
    assign arm_last    = resume ? CYCLE_BITS'(RELOCK_PULL_CYCLES - 1) : CYCLE_BITS'(ARM_CYCLES - 1);
    assign timeout_last = pulled ? CYCLE_BITS'(ACQUIRE_TIMEOUT_CYCLES - RELOCK_PULL_CYCLES - 1)
                                 : CYCLE_BITS'(ACQUIRE_TIMEOUT_CYCLES - 1);
    assign modulating  = state_next == ARM || looping || state_next == HOLDOVER;

    // next state
    always_comb begin
        state_next = state;
        case (state)
            SETTLE:
                if (bias_ready && present) state_next = SEARCH;
                else if (bias_ready && cycles >= CYCLE_BITS'(BIAS_SETTLE_CYCLES - 1)) state_next = WAIT_REF;
            SEARCH:
                if (!present)         state_next = WAIT_REF;
                else if (search_done) state_next = SLOPE;
            SLOPE:
                if (!present)       state_next = WAIT_REF;
                else if (slope_end) state_next = PRESET;
            PRESET:
                if (!present)                             state_next = WAIT_REF;
                else if (preset_done && !reachable && end_band) state_next = FAIL;
                else if (preset_done)                     state_next = ARM;
            ARM:
                if (!present) state_next = resume ? HOLDOVER : WAIT_REF;
                else if (update && cycles == arm_last) state_next = ACQUIRE;
            ACQUIRE:
                if (!present)        state_next = WAIT_REF;
                else if (lock_found) state_next = LOCK;
                else if (update && cycles == timeout_last)
                    state_next = retried ? FAIL : SEARCH;
            LOCK:
                if (hold || !present) state_next = HOLDOVER;
                else if (unlock)      state_next = ACQUIRE;
            HOLDOVER:
                if (present) state_next = ARM;
            WAIT_REF:
                if (present) state_next = SEARCH;
            default:
                state_next = FAIL;
        endcase

        // a new ratio restarts the search
        if (ratio_changed && state != SETTLE)
            state_next = present ? SEARCH : WAIT_REF;
    end

    // state, counters and registered outputs
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= SETTLE;
            cycles        <= '0;
            retried       <= 1'b0;
            resume        <= 1'b0;
            pulled        <= 1'b0;
            search_start  <= 1'b0;
            load          <= 1'b0;
            load_current  <= 1'b0;
            acquire       <= 1'b0;
            load_step     <= '0;
            double_enable <= 1'b0;
            freeze        <= 1'b1;
            trial_code    <= 8'd128;
            code_select   <= 1'b0;
            select_delay  <= '0;
            pump_en       <= 1'b0;
            pfd_reset     <= 1'b1;
            lock_enable   <= 1'b0;
            lor_armed     <= 1'b0;
            lock          <= 1'b0;
            cal_fail      <= 1'b0;
        end else begin
            state        <= state_next;
            search_start <= 1'b0;
            load         <= 1'b0;

            if (state_next != state) cycles <= '0;
            else if (state == SETTLE || update) cycles <= cycles + 1'b1;

            // entry actions
            if (state_next != state || (ratio_changed && state_next == SEARCH)) begin
                case (state_next)
                    SEARCH:
                        search_start <= 1'b1;
                    ARM: begin
                        resume       <= state == HOLDOVER;
                        load         <= state != HOLDOVER;
                        load_current <= 1'b0;
                        acquire      <= 1'b0;
                        load_step    <= preset_step;
                    end
                    ACQUIRE: begin
                        pulled        <= state == ARM && resume;
                        load          <= 1'b1;
                        load_current  <= 1'b1;
                        acquire       <= !(state == ARM && resume);
                        load_step     <= state == ARM && resume ? track_step : preset_step;
                        double_enable <= state == LOCK;
                    end
                    default: ;
                endcase
            end

            if (state_next == LOCK || ratio_changed) retried <= 1'b0;
            else if (state == ACQUIRE && state_next == SEARCH) retried <= 1'b1;

            trial_code    <= state_next == SLOPE ? (slope_up ? 8'(SLOPE_CODE_HIGH) : 8'(SLOPE_CODE_LOW))
                                                 : 8'd128;
            select_delay  <= {select_delay[0], modulating};
            code_select   <= modulating && select_delay[1];
            freeze        <= !looping;
            pump_en       <= looping || pulling;
            pfd_reset     <= !(state_next == ARM || looping);
            lock_enable   <= looping;
            lor_armed     <= state_next == LOCK;
            lock          <= state_next == LOCK;
            cal_fail      <= state_next == FAIL;
        end
    end

    // slope count at an end code
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mid_count      <= '0;
            slope_count    <= '0;
            slope_up       <= 1'b0;
            slope_counting <= 1'b0;
            ticks_left     <= '0;
            slope_cycles   <= '0;
        end else if (state == SEARCH && search_done) begin
            mid_count      <= search_count;
            slope_up       <= search_count < TARGET;
            slope_counting <= 1'b0;
            ticks_left     <= TICK_BITS'(SETTLE_TICKS);
        end else if (state == SLOPE) begin
            if (tick) begin
                if (ticks_left != TICK_BITS'(1)) begin
                    ticks_left <= ticks_left - 1'b1;
                end else if (!slope_counting) begin
                    slope_counting <= 1'b1;
                    ticks_left     <= TICK_BITS'(FINE_TICKS);
                end else begin
                    slope_count    <= slope_result;
                    slope_counting <= 1'b0;
                end
            end

            if (tick && !slope_counting)                       slope_cycles <= '0;
            else if (slope_counting && slope_cycles != COUNT_MAX) slope_cycles <= slope_cycles + 1'b1;
        end
    end

    // three quotient bits a clock
    always_comb begin
        dividend_next  = dividend;
        remainder_next = remainder;
        quotient_next  = quotient;
        for (int k = 0; k < DIVIDE_BITS; k++) begin
            remainder_shifted = {remainder_next[COUNT_BITS-1:0], dividend_next[QUOTIENT_BITS-1]};
            if (remainder_shifted >= {1'b0, divisor}) begin
                remainder_next = remainder_shifted - {1'b0, divisor};
                quotient_next  = {quotient_next[20:0], 1'b1};
            end else begin
                remainder_next = remainder_shifted;
                quotient_next  = {quotient_next[20:0], 1'b0};
            end
            dividend_next = dividend_next << 1;
        end
    end

    // preset word: mid code plus the residual over the slope, 14 fraction bits
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dividend      <= '0;
            remainder     <= '0;
            divisor       <= '0;
            quotient      <= '0;
            divide_left   <= '0;
            preset_result <= MID_WORD;
        end else if (slope_end) begin
            dividend    <= {product[6:0], 14'd0};
            divisor     <= slope_up ? slope_result - mid_count : mid_count - slope_result;
            remainder   <= {1'b0, product[PRODUCT_BITS-1:7]};
            quotient    <= '0;
            divide_left <= 6'(QUOTIENT_BITS / DIVIDE_BITS);
        end else if (state == PRESET && divide_left != 6'd0) begin
            remainder   <= remainder_next;
            quotient    <= quotient_next;
            dividend    <= dividend_next;
            divide_left <= divide_left - 6'd1;
        end else if (preset_done) begin
            if (!reachable)
                preset_result <= 22'(slope_up ? SLOPE_CODE_HIGH : SLOPE_CODE_LOW) << 14;
            else if (mid_count == TARGET)
                preset_result <= MID_WORD;
            else
                preset_result <= slope_up ? MID_WORD + quotient : MID_WORD - quotient;
        end
    end

endmodule
