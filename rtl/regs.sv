// Register block behind a mode-0 serial port, oversampled by fb.
// sclk, csn and mosi pass two flops each, and miso moves to the next bit as soon
// as a rising sclk is seen, a whole sclk period before the host samples it. A
// frame is a command byte (read flag and 7-bit address) and 24 data bits, and a
// write takes effect when csn rises after exactly 32 bits. A write that cannot
// be honoured changes nothing and sets the error bit.
`timescale 1ns/1ps

module regs #(
    parameter logic [1:0]  RATIO_RESET = 2'd2,
    parameter logic [2:0]  ALPHA_RESET = 3'd6,
    parameter logic [15:0] PRESET_STEP_RESET = 16'd16384,
    parameter logic [15:0] TRACK_STEP_RESET = 16'd10
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        sclk,
    input  logic        csn,
    input  logic        mosi,
    output logic        miso,

    // control
    output logic [1:0]  ratio,
    output logic        out_en,
    output logic [2:0]  alpha,
    output logic        manual_enable,
    output logic [4:0]  manual_band,
    output logic [15:0] preset_step,
    output logic [15:0] track_step,
    output logic        ratio_changed,
    output logic        error,

    // status
    input  logic [3:0]  state,
    input  logic        lock,
    input  logic        lor,
    input  logic        cal_fail,
    input  logic [4:0]  band,
    input  logic [9:0]  mid_count,
    input  logic [9:0]  slope_count,
    input  logic        slope_up,
    input  logic [21:0] word,
    input  logic [13:0] monitor_count,
    input  logic        monitor_valid
);

    localparam logic [6:0] CONTROL = 7'h00;
    localparam logic [6:0] PRESET_STEP = 7'h01;
    localparam logic [6:0] TRACK_STEP = 7'h02;
    localparam logic [6:0] STATUS = 7'h10;
    localparam logic [6:0] SLOPE = 7'h11;
    localparam logic [6:0] WORD = 7'h12;
    localparam logic [6:0] MONITOR = 7'h13;

    // port synchronisers
    logic [2:0] sclk_sync, csn_sync;
    logic [1:0] mosi_sync;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            sclk_sync <= '0;
            csn_sync  <= '1;
            mosi_sync <= '0;
        end else begin
            sclk_sync <= {sclk_sync[1:0], sclk};
            csn_sync  <= {csn_sync[1:0], csn};
            mosi_sync <= {mosi_sync[0], mosi};
        end

    logic selected, sclk_rise, frame_end;
    assign selected  = !csn_sync[1];
    assign sclk_rise = selected && sclk_sync[1] && !sclk_sync[2];
    assign frame_end = csn_sync[1] && !csn_sync[2];

    // frame state
    logic [31:0] shift_in;
    logic [23:0] shift_out;
    logic [5:0]  bits;
    logic        reading;

    // register read, addressed by the command byte as it completes
    logic [6:0]  read_address;
    logic [23:0] read_data;
    logic        read_known;
    assign read_address = {shift_in[5:0], mosi_sync[1]};
    always_comb begin
        read_known = 1'b1;
        read_data  = '0;
        case (read_address)
            CONTROL:     read_data = {12'd0, manual_band, manual_enable, alpha, out_en, ratio};
            PRESET_STEP: read_data = {8'd0, preset_step};
            TRACK_STEP:  read_data = {8'd0, track_step};
            STATUS:      read_data = {10'd0, monitor_valid, band, error, cal_fail, lor, lock, state};
            SLOPE:       read_data = {3'd0, slope_up, slope_count, mid_count};
            WORD:        read_data = {2'd0, word};
            MONITOR:     read_data = {9'd0, monitor_valid, monitor_count};
            default:     read_known = 1'b0;
        endcase
    end

    // frame shift registers
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            shift_in  <= '0;
            shift_out <= '0;
            bits      <= '0;
            reading   <= 1'b0;
            miso      <= 1'b0;
        end else if (!selected) begin
            bits <= '0;
            miso <= 1'b0;
        end else if (sclk_rise) begin
            shift_in <= {shift_in[30:0], mosi_sync[1]};
            if (bits != 6'd63) bits <= bits + 6'd1;
            if (bits == 6'd0) reading <= mosi_sync[1];
            if (bits == 6'd7) begin
                shift_out <= read_known ? read_data : '0;
                miso      <= reading && read_known && read_data[23];
            end else begin
                shift_out <= {shift_out[22:0], 1'b0};
                miso      <= reading && shift_out[22];
            end
        end

    // writes
    logic [6:0]  write_address;
    logic [23:0] write_data;
    logic        write_frame;
    assign write_address = shift_in[30:24];
    assign write_data    = shift_in[23:0];
    assign write_frame   = frame_end && !reading && bits != 6'd0;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            ratio         <= RATIO_RESET;
            out_en        <= 1'b0;
            alpha         <= ALPHA_RESET;
            manual_enable <= 1'b0;
            manual_band   <= 5'd16;
            preset_step   <= PRESET_STEP_RESET;
            track_step    <= TRACK_STEP_RESET;
            ratio_changed <= 1'b0;
            error         <= 1'b0;
        end else begin
            ratio_changed <= 1'b0;

            // a read of an unknown address returns zeros
            if (selected && sclk_rise && bits == 6'd7 && reading && !read_known)
                error <= 1'b1;

            if (write_frame) begin
                if (bits != 6'd32) begin
                    error <= 1'b1;
                end else begin
                    case (write_address)
                        CONTROL:
                            if (write_data[1:0] == 2'd3) begin
                                error <= 1'b1;
                            end else begin
                                ratio_changed <= write_data[1:0] != ratio;
                                ratio         <= write_data[1:0];
                                out_en        <= write_data[2];
                                alpha         <= write_data[5:3];
                                manual_enable <= write_data[6];
                                manual_band   <= write_data[11:7];
                                error         <= 1'b0;
                            end
                        PRESET_STEP:
                            if (write_data[15:0] == 16'd0) begin
                                error <= 1'b1;
                            end else begin
                                preset_step <= write_data[15:0];
                                error       <= 1'b0;
                            end
                        TRACK_STEP:
                            if (write_data[15:0] == 16'd0) begin
                                error <= 1'b1;
                            end else begin
                                track_step <= write_data[15:0];
                                error      <= 1'b0;
                            end
                        default:
                            error <= 1'b1;
                    endcase
                end
            end
        end

endmodule
