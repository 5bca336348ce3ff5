// Register block
`timescale 1ps / 1ps

module regs (
    input  logic        clock,
    input  logic        reset_n,
    input  logic [4:0]  address,
    // Bits 15 to 10 of a write are reserved
    // verilator lint_off UNUSEDSIGNAL
    input  logic [15:0] write_data,
    // verilator lint_on UNUSEDSIGNAL
    input  logic        write_enable,
    output logic [15:0] read_data,

    input  logic        locked,
    input  logic        cal_fail,
    input  logic [3:0]  state,
    input  logic [3:0]  restarts,
    input  logic [3:0]  fail_state,
    input  logic [3:0]  band,
    input  logic [5:0]  pump_code,
    input  logic [4:0]  trim,
    input  logic [5:0]  kept_tap,
    input  logic        tap_at_end,
    input  logic [19:0] duty_codes,
    input  logic        duty_at_end,

    output logic        run,
    output logic        fractional,
    output logic        dither,
    output logic        use_table,
    output logic        band_override,
    output logic        pump_override,
    output logic        trim_override,
    output logic        preset_override,
    output logic [4:0]  n_integer,
    output logic [9:1]  fraction,
    output logic [3:0]  band_setting,
    output logic [5:0]  pump_setting,
    output logic [4:0]  trim_setting,
    output logic [5:0]  tap_setting,
    output logic [7:0]  gain_target,
    output logic        duty_override,
    output logic        duty_tracking,
    output logic [19:0] duty_setting,
    input  logic [3:0]  table_band,
    output logic [5:0]  table_code,
    output logic        ratio_error,
    output logic        preset_error
);

    localparam logic [4:0] CONTROL = 5'h00, INTEGER = 5'h01, FRACTION = 5'h02, BAND = 5'h03, PUMP = 5'h04,
                           TRIM = 5'h05, GAIN = 5'h06, STATUS = 5'h07, RESULT = 5'h08, PRESET = 5'h09,
                           TAP = 5'h0A, DUTY = 5'h0B, DUTY_SETTING_LOW = 5'h0C, DUTY_SETTING_HIGH = 5'h0D,
                           DUTY_CODES_LOW = 5'h0E, DUTY_CODES_HIGH = 5'h0F;

    logic [5:0] pump_table [16];
    logic [7:0] control;
    logic [6:0] preset_setting;
    logic [1:0] duty_control;

    assign {preset_override, trim_override, pump_override, band_override, use_table, dither, fractional, run} = control;
    assign table_code = pump_table[table_band];
    assign {duty_tracking, duty_override} = duty_control;

    // Flag a preset override off the ladder
    // The field holds up to 127, so a tap above 63 is seen and refused rather than wrapped onto the ladder.
    assign tap_setting = preset_setting[5:0];
    assign preset_error = preset_override && preset_setting[6];

    // Flag a ratio that the divider cannot hold
    // The modulator swings the ratio from N_int - 3 to N_int + 4, and the divider holds 9 to 24.
    assign ratio_error = fractional ? n_integer < 5'd12 || n_integer > 5'd20
                                    : n_integer < 5'd9 || n_integer > 5'd24;

    // Write the settings
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            control <= 8'b00000100;
            n_integer <= 5'd16;
            fraction <= '0;
            band_setting <= 4'd8;
            pump_setting <= 6'd32;
            trim_setting <= '0;
            gain_target <= 8'd125;
            preset_setting <= 7'd32;
            duty_control <= '0;
            duty_setting <= '0;
            for (int band_index = 0; band_index < 16; band_index++)
                pump_table[band_index] <= 6'd32;
        end else if (write_enable) begin
            case (address)
                CONTROL: control <= write_data[7:0];
                INTEGER: n_integer <= write_data[4:0];
                FRACTION: fraction <= write_data[9:1];
                BAND: band_setting <= write_data[3:0];
                PUMP: pump_setting <= write_data[5:0];
                TRIM: trim_setting <= write_data[4:0];
                GAIN: gain_target <= write_data[7:0];
                PRESET: preset_setting <= write_data[6:0];
                DUTY: duty_control <= write_data[1:0];
                DUTY_SETTING_LOW: duty_setting[9:0] <= write_data[9:0];
                DUTY_SETTING_HIGH: duty_setting[19:10] <= write_data[9:0];
                default:
                    if (address[4])
                        pump_table[address[3:0]] <= write_data[5:0];
            endcase
        end
    end

    // Read any register
    logic [5:0] table_entry;
    logic       in_table;
    logic [9:0] setting_low, setting_high, codes_low, codes_high;

    assign {setting_high, setting_low} = duty_setting;
    assign {codes_high, codes_low} = duty_codes;

    assign table_entry = pump_table[address[3:0]];
    assign in_table = address[4];

    always_comb begin
        case (address)
            CONTROL: read_data = {8'd0, control};
            INTEGER: read_data = {11'd0, n_integer};
            FRACTION: read_data = {6'd0, fraction, 1'b1};
            BAND: read_data = {12'd0, band_setting};
            PUMP: read_data = {10'd0, pump_setting};
            TRIM: read_data = {11'd0, trim_setting};
            GAIN: read_data = {8'd0, gain_target};
            STATUS: read_data = {restarts, fail_state, state, tap_at_end, ratio_error, cal_fail, locked};
            RESULT: read_data = {1'b0, trim, pump_code, band};
            PRESET: read_data = {9'd0, preset_setting};
            TAP: read_data = {8'd0, preset_error, tap_at_end, kept_tap};
            DUTY: read_data = {13'd0, duty_at_end, duty_control};
            DUTY_SETTING_LOW: read_data = {6'd0, setting_low};
            DUTY_SETTING_HIGH: read_data = {6'd0, setting_high};
            DUTY_CODES_LOW: read_data = {6'd0, codes_low};
            DUTY_CODES_HIGH: read_data = {6'd0, codes_high};
            default: read_data = in_table ? {10'd0, table_entry} : 16'd0;
        endcase
    end

endmodule
