// alcmash logic top level
`timescale 1ps / 1ps

module alcmash_logic (
    input  logic        reference_clock,
    input  logic        divided_clock,
    input  logic        reset_n,
    input  logic        up,
    input  logic        dn,
    input  logic        bbpd,
    input  logic [3:0]  duty_sign,

    input  logic [4:0]  address,
    input  logic [15:0] write_data,
    input  logic        write_enable,
    output logic [15:0] read_data,

    output logic [3:0]  band,
    output logic [5:0]  icp,
    output logic [4:0]  trim,
    output logic        bias_enable,
    output logic        detector_enable,
    output logic [5:0]  pcode,
    output logic        preset,
    output logic [4:0]  ratio,
    output logic [4:0]  duty0,
    output logic [4:0]  duty90,
    output logic [4:0]  duty180,
    output logic [4:0]  duty270,
    output logic        dcc_enable,
    output logic        locked,
    output logic        cal_fail
);

    logic        run, fractional, dither, use_table, band_override, pump_override, trim_override, ratio_error;
    logic        preset_override, preset_error, tap_at_end;
    logic [4:0]  n_integer;
    logic [9:1]  fraction;
    logic [3:0]  band_setting;
    logic [5:0]  pump_setting, table_code, measured_code;
    logic [4:0]  trim_setting, trimmed;
    logic [5:0]  tap_setting;
    logic [7:0]  gain_target;
    logic [3:0]  state, restarts, fail_state;

    logic        search_start, preset_start, gain_start, load_band, load_tap, search_done, search_fail;
    logic        count_start, count_done, count_stopped;
    logic [11:0] count_window;
    logic [13:0] count;
    logic        trim_start, trim_done, trim_fail;
    logic        lock_enable, lock_clear, lock, window_bad, stopped, slip;
    logic        at_closing_ratio, fraction_on;
    logic        duty_override, duty_tracking, duty_start, duty_load, duty_searching, duty_settled, duty_done;
    logic        duty_at_end;
    logic        window_end;
    logic [19:0] duty_setting, duty_codes;

    regs registers (
        .clock(reference_clock),
        .reset_n(reset_n),
        .address(address),
        .write_data(write_data),
        .write_enable(write_enable),
        .read_data(read_data),
        .locked(locked),
        .cal_fail(cal_fail),
        .state(state),
        .restarts(restarts),
        .fail_state(fail_state),
        .band(band),
        .pump_code(icp),
        .trim(trim),
        .kept_tap(pcode),
        .tap_at_end(tap_at_end),
        .duty_codes(duty_codes),
        .duty_at_end(duty_at_end),
        .run(run),
        .fractional(fractional),
        .dither(dither),
        .use_table(use_table),
        .band_override(band_override),
        .pump_override(pump_override),
        .trim_override(trim_override),
        .preset_override(preset_override),
        .n_integer(n_integer),
        .fraction(fraction),
        .band_setting(band_setting),
        .pump_setting(pump_setting),
        .trim_setting(trim_setting),
        .tap_setting(tap_setting),
        .gain_target(gain_target),
        .duty_override(duty_override),
        .duty_tracking(duty_tracking),
        .duty_setting(duty_setting),
        .table_band(band),
        .table_code(table_code),
        .ratio_error(ratio_error),
        .preset_error(preset_error)
    );

    sequencer sequencer (
        .clock(reference_clock),
        .reset_n(reset_n),
        .run(run),
        .ratio_error(ratio_error),
        .preset_error(preset_error),
        .use_table(use_table),
        .band_override(band_override),
        .preset_override(preset_override),
        .pump_override(pump_override),
        .trim_override(trim_override),
        .duty_override(duty_override),
        .pump_setting(pump_setting),
        .table_code(table_code),
        .search_start(search_start),
        .preset_start(preset_start),
        .gain_start(gain_start),
        .load_band(load_band),
        .load_tap(load_tap),
        .search_done(search_done),
        .search_fail(search_fail),
        .measured_code(measured_code),
        .trim_start(trim_start),
        .trim_done(trim_done),
        .trim_fail(trim_fail),
        .duty_start(duty_start),
        .duty_load(duty_load),
        .duty_searching(duty_searching),
        .duty_settled(duty_settled),
        .duty_done(duty_done),
        .lock_enable(lock_enable),
        .lock_clear(lock_clear),
        .lock(lock),
        .window_bad(window_bad),
        .stopped(stopped),
        .slip(slip),
        .bias_enable(bias_enable),
        .preset(preset),
        .detector_enable(detector_enable),
        .at_closing_ratio(at_closing_ratio),
        .fraction_on(fraction_on),
        .pump_code(icp),
        .locked(locked),
        .cal_fail(cal_fail),
        .state(state),
        .restarts(restarts),
        .fail_state(fail_state)
    );

    // Search the band at N_int with the fraction as the target, and the preset at the closing ratio
    band_search band_search (
        .clock(reference_clock),
        .reset_n(reset_n),
        .start_search(search_start),
        .start_preset(preset_start),
        .start_gain(gain_start),
        .load_band(load_band),
        .load_tap(load_tap),
        .band_preset(band_setting),
        .tap_preset(tap_setting),
        .n_integer(n_integer),
        .word(fractional ? {fraction, 1'b1} : 10'd0),
        .gain_target(gain_target),
        .count_start(count_start),
        .count_window(count_window),
        .count_done(count_done),
        .count_stopped(count_stopped),
        .count(count),
        .band(band),
        .tap(pcode),
        .tap_at_end(tap_at_end),
        .pump_code(measured_code),
        .done(search_done),
        .fail(search_fail)
    );

    cp_trim cp_trim (
        .clock(reference_clock),
        .reset_n(reset_n),
        .start(trim_start),
        .bbpd(bbpd),
        .trim(trimmed),
        .done(trim_done),
        .fail(trim_fail)
    );

    assign trim = trim_override ? trim_setting : trimmed;

    lock_detect lock_detect (
        .reference_clock(reference_clock),
        .divided_clock(divided_clock),
        .reset_n(reset_n),
        .enable(lock_enable),
        .clear(lock_clear),
        .up(up),
        .dn(dn),
        .measure_start(count_start),
        .measure_window(count_window),
        .measure_done(count_done),
        .measure_stopped(count_stopped),
        .count(count),
        .lock(lock),
        .window_bad(window_bad),
        .stopped(stopped),
        .slip(slip),
        .window_end(window_end)
    );

    // Correct the four phases' duty, and track it once locked when the mode bit asks and no override holds
    // Tracking is allowed from the duty step on, so the senses stay on from the search into locked.
    dcc_trim dcc_trim (
        .clock(reference_clock),
        .reset_n(reset_n),
        .start(duty_start),
        .searching(duty_searching),
        .load(duty_load),
        .setting(duty_setting),
        .tracking(duty_tracking && !duty_override && duty_settled),
        .window_end(window_end),
        .duty_sign(duty_sign),
        .codes(duty_codes),
        .enable(dcc_enable),
        .at_end(duty_at_end),
        .done(duty_done)
    );

    assign {duty270, duty180, duty90, duty0} = duty_codes;

    // Carry the ratio's mode to the divided clock
    // Both bits pass their own synchronisers, and the mode moves only when two samples agree, so the
    // divider never takes a mix of the old and new modes.
    logic step_request, step_seen, step_last, fraction_seen, fraction_last;
    logic step_divided, fraction_divided;
    logic [4:0] modulator_integer;

    assign step_request = at_closing_ratio && fractional && fraction[9];

    synchroniser step_synchroniser (
        .clock(divided_clock),
        .reset_n(reset_n),
        .data(step_request),
        .synchronised(step_seen)
    );

    synchroniser fraction_synchroniser (
        .clock(divided_clock),
        .reset_n(reset_n),
        .data(fraction_on),
        .synchronised(fraction_seen)
    );

    always_ff @(posedge divided_clock or negedge reset_n) begin
        if (!reset_n) begin
            step_last <= 1'b0;
            fraction_last <= 1'b0;
            step_divided <= 1'b0;
            fraction_divided <= 1'b0;
        end else begin
            step_last <= step_seen;
            fraction_last <= fraction_seen;
            if (step_seen == step_last && fraction_seen == fraction_last) begin
                step_divided <= step_seen;
                fraction_divided <= fraction_seen;
            end
        end
    end

    // Search the preset, measure the gain and trim at the integer nearest the programmed ratio
    assign modulator_integer = n_integer + {4'd0, step_divided};

    mash111 modulator (
        .clock(divided_clock),
        .reset_n(reset_n),
        .fractional(fractional && fraction_divided),
        .dither(dither),
        .n_integer(modulator_integer),
        .fraction(fraction),
        .ratio(ratio)
    );

endmodule
