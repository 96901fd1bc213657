// Nilpace logic: sequencer, calibration, detectors, integral path and registers on fb.
// Reference-domain signals (the BBPD decision, dn, and a toggle that changes on
// every fourth reference edge) are taken at the fb falling edge and pass two
// flops. The toggle times the count windows and the presence check, while the
// BBPD decision moves the integral word on every reference cycle.
`timescale 1ns/1ps

module nilpace_logic #(
    parameter int BIAS_SETTLE_CYCLES = 100,
    parameter int SETTLE_TICKS = 1,
    parameter int GEAR_MAX = 48,
    parameter int COARSE_TICKS = 8,
    parameter int FINE_TICKS = 16,
    parameter int ARM_CYCLES = 16,
    parameter int RELOCK_PULL_CYCLES = 64,
    parameter int ACQUIRE_TIMEOUT_CYCLES = 500,
    parameter int LOCK_CYCLES = 64,
    parameter int LOCK_BALANCE = 16,
    parameter int UNLOCK_RUN = 512,
    parameter int MISSING_CYCLES = 24,
    parameter int PRESENT_TICKS = 4,
    parameter int MONITOR_TICKS = 256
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

    // resets: asserted at once, released on fb
    // The register block sees pd only, so the ratio and the other controls can
    // be written while rst_n holds the rest, and the search starts with them.
    logic       reset_async_n;
    logic [1:0] reset_sync, power_sync;
    logic       reset_n, power_n;
    assign reset_async_n = rst_n && !pd;
    always_ff @(posedge fb or negedge reset_async_n)
        if (!reset_async_n) reset_sync <= '0;
        else                reset_sync <= {reset_sync[0], 1'b1};
    always_ff @(posedge fb or posedge pd)
        if (pd) power_sync <= '0;
        else    power_sync <= {power_sync[0], 1'b1};
    assign reset_n = reset_sync[1];
    assign power_n = power_sync[1];

    // bias settle, counted from pd release
    // The bias and the ring start when pd falls and run at band 16 and code
    // 128 while rst_n is low, so an rst_n released later (after a register
    // write) finds them settled and the sequencer does not wait again.
    localparam int BIAS_BITS = $clog2(BIAS_SETTLE_CYCLES + 1);
    logic [BIAS_BITS-1:0] bias_cycles;
    logic                 bias_ready;
    always_ff @(posedge fb or negedge power_n)
        if (!power_n) begin
            bias_cycles <= '0;
            bias_ready  <= 1'b0;
        end else if (!bias_ready) begin
            bias_cycles <= bias_cycles + 1'b1;
            bias_ready  <= bias_cycles == BIAS_BITS'(BIAS_SETTLE_CYCLES - 1);
        end

    // quarter-rate reference toggle
    logic [1:0] ref_count;
    logic       ref_quarter;
    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) begin
            ref_count   <= '0;
            ref_quarter <= 1'b0;
        end else begin
            ref_count <= ref_count + 2'd1;
            if (ref_count == 2'd3) ref_quarter <= !ref_quarter;
        end

    // half-cycle capture, then two flops
    logic       quarter_half, early_half, dn_half;
    logic [1:0] quarter_sync, early_sync, dn_sync;
    logic       quarter_seen;
    logic       tick;
    always_ff @(negedge fb or negedge reset_n)
        if (!reset_n) begin
            quarter_half <= 1'b0;
            early_half   <= 1'b0;
            dn_half      <= 1'b0;
        end else begin
            quarter_half <= ref_quarter;
            early_half   <= early;
            dn_half      <= dn;
        end
    always_ff @(posedge fb or negedge reset_n)
        if (!reset_n) begin
            quarter_sync <= '0;
            early_sync   <= '0;
            dn_sync      <= '0;
            quarter_seen <= 1'b0;
        end else begin
            quarter_sync <= {quarter_sync[0], quarter_half};
            early_sync   <= {early_sync[0], early_half};
            dn_sync      <= {dn_sync[0], dn_half};
            quarter_seen <= quarter_sync[1];
        end
    assign tick = quarter_sync[1] != quarter_seen;

    // control and status nets
    logic        manual_enable;
    logic [4:0]  manual_band;
    logic [15:0] preset_step, track_step, load_step;
    logic        ratio_changed, error;
    logic [3:0]  state;
    logic [9:0]  search_count, mid_count, slope_count;
    logic        slope_up, search_start, search_busy, search_done;
    logic        load, acquire, double_enable, freeze;
    logic [21:0] preset_word, word;
    logic [15:0] step;
    logic [7:0]  trial_code, modulator_code;
    logic        code_select, sequencer_pump_en, sequencer_pfd_reset;
    logic        lock_enable, lor_armed, lock_found, unlock;
    logic        bbpd_sign, tracking, settled, update;
    logic        cut, hold, missing, present;
    logic [13:0] monitor_count;
    logic        monitor_valid;
    logic [5:0]  gear_cycles;

    assign code      = code_select ? modulator_code : trial_code;
    assign pump_en   = sequencer_pump_en && !cut;
    assign pfd_reset = sequencer_pfd_reset || cut;

    // gear count from the slope count and the pump ratio
    // The slope count's difference is 64 times the frequency step of the DAC
    // span, and alpha gamma the pump's, both about gamma times a current ratio,
    // so 1/(alpha gamma) comes out near 80 / difference at alpha code 4. The
    // table holds that lag, scaled by 8 / (c + 4) for code c, plus 14 cycles
    // for the path to the DAC and for counts that read one off at both ends.
    // No difference, or one of the wrong sign, gives the longest count.
    logic [9:0]     slope_difference;
    logic           slope_sensed;
    logic [3:0]     slope_index;
    logic [767:0]   gear_table;
    assign slope_sensed     = slope_up ? slope_count > mid_count : slope_count < mid_count;
    assign slope_difference = slope_up ? slope_count - mid_count : mid_count - slope_count;
    assign slope_index      = !slope_sensed ? 4'd1 : slope_difference > 10'd15 ? 4'd15
                                                   : slope_difference[3:0];
    for (genvar difference = 0; difference < 16; difference++) begin : g_gear_slope
        for (genvar code = 0; code < 8; code++) begin : g_gear_alpha
            localparam int SCALE = (code + 4) * (difference > 0 ? difference : 1);
            localparam int LAG = (640 + SCALE - 1) / SCALE;
            assign gear_table[(difference * 8 + code) * 6 +: 6] = 6'(LAG + 14 > GEAR_MAX ? GEAR_MAX : LAG + 14);
        end
    end
    assign gear_cycles = gear_table[{slope_index, alpha} * 6 +: 6];

    sequencer #(
        .BIAS_SETTLE_CYCLES     (BIAS_SETTLE_CYCLES),
        .SETTLE_TICKS           (SETTLE_TICKS),
        .FINE_TICKS             (FINE_TICKS),
        .ARM_CYCLES             (ARM_CYCLES),
        .RELOCK_PULL_CYCLES     (RELOCK_PULL_CYCLES),
        .ACQUIRE_TIMEOUT_CYCLES (ACQUIRE_TIMEOUT_CYCLES)
    ) u_sequencer (
        .clk           (fb),
        .rst_n         (reset_n),
        .update        (update),
        .tick          (tick),
        .bias_ready    (bias_ready),
        .present       (present),
        .hold          (hold),
        .lock_found    (lock_found),
        .unlock        (unlock),
        .ratio_changed (ratio_changed),
        .preset_step   (preset_step),
        .track_step    (track_step),
        .search_done   (search_done),
        .search_count  (search_count),
        .band          (band),
        .word          (word),
        .search_start  (search_start),
        .load          (load),
        .acquire       (acquire),
        .preset_word   (preset_word),
        .load_step     (load_step),
        .double_enable (double_enable),
        .freeze        (freeze),
        .state         (state),
        .trial_code    (trial_code),
        .code_select   (code_select),
        .pump_en       (sequencer_pump_en),
        .pfd_reset     (sequencer_pfd_reset),
        .lock_enable   (lock_enable),
        .lor_armed     (lor_armed),
        .lock          (lock),
        .cal_fail      (cal_fail),
        .mid_count     (mid_count),
        .slope_count   (slope_count),
        .slope_up      (slope_up)
    );

    band_search #(
        .SETTLE_TICKS (SETTLE_TICKS),
        .COARSE_TICKS (COARSE_TICKS),
        .FINE_TICKS   (FINE_TICKS)
    ) u_band_search (
        .clk        (fb),
        .rst_n      (reset_n),
        .start      (search_start),
        .fixed      (manual_enable),
        .fixed_band (manual_band),
        .tick       (tick),
        .band       (band),
        .count      (search_count),
        .busy       (search_busy),
        .done       (search_done)
    );

    integral_path u_integral_path (
        .fb            (fb),
        .ref_clk       (ref_clk),
        .rst_n         (reset_n),
        .early         (early),
        .up_first      (up_first),
        .acquire       (acquire),
        .freeze        (freeze),
        .load          (load),
        .preset_word   (preset_word),
        .preset_step   (load_step),
        .track_step    (track_step),
        .double_enable (double_enable),
        .gear_cycles   (gear_cycles),
        .code          (modulator_code),
        .word          (word),
        .step          (step),
        .bbpd_sign     (bbpd_sign),
        .tracking      (tracking),
        .settled       (settled),
        .update        (update)
    );

    lock_detect #(
        .LOCK_CYCLES  (LOCK_CYCLES),
        .LOCK_BALANCE (LOCK_BALANCE),
        .UNLOCK_RUN   (UNLOCK_RUN)
    ) u_lock_detect (
        .clk      (fb),
        .rst_n    (reset_n),
        .enable   (lock_enable),
        .update   (update),
        .early    (early_sync[1]),
        .dn_late  (dn_sync[1]),
        .tracking (settled),
        .lock     (lock_found),
        .unlock   (unlock)
    );

    lor_detect #(
        .MISSING_CYCLES (MISSING_CYCLES),
        .PRESENT_TICKS  (PRESENT_TICKS)
    ) u_lor_detect (
        .clk     (fb),
        .rst_n   (reset_n),
        .tick    (tick),
        .dn_late (dn_sync[1]),
        .armed   (lor_armed),
        .cut     (cut),
        .hold    (hold),
        .missing (missing),
        .present (present),
        .lor     (lor)
    );

    freq_monitor #(.WINDOW_TICKS(MONITOR_TICKS)) u_freq_monitor (
        .clk     (fb),
        .rst_n   (reset_n),
        .tick    (tick),
        .present (present),
        .count   (monitor_count),
        .valid   (monitor_valid)
    );

    regs u_regs (
        .clk           (fb),
        .rst_n         (power_n),
        .sclk          (sclk),
        .csn           (csn),
        .mosi          (mosi),
        .miso          (miso),
        .ratio         (ratio),
        .out_en        (out_en),
        .alpha         (alpha),
        .manual_enable (manual_enable),
        .manual_band   (manual_band),
        .preset_step   (preset_step),
        .track_step    (track_step),
        .ratio_changed (ratio_changed),
        .error         (error),
        .state         (state),
        .lock          (lock),
        .lor           (lor),
        .cal_fail      (cal_fail),
        .band          (band),
        .mid_count     (mid_count),
        .slope_count   (slope_count),
        .slope_up      (slope_up),
        .word          (word),
        .monitor_count (monitor_count),
        .monitor_valid (monitor_valid)
    );

endmodule
