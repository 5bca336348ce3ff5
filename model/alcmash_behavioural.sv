// alcmash behavioural model
`timescale 1fs / 1fs

// The analog top level's ref port is named reference here, since ref is a keyword of SystemVerilog.
module alcmash_behavioural #(
    parameter string CORNER = "tt"
) (
    input  logic        vdd,
    input  logic        vss,
    input  logic        reference,
    output logic        ck0,
    output logic        ck90,
    output logic        ck180,
    output logic        ck270,

    input  logic        reset_n,
    input  logic [4:0]  address,
    input  logic [15:0] write_data,
    input  logic        write_enable,
    output logic [15:0] read_data,
    output logic        locked,
    output logic        cal_fail
);

    `include "alcmash_timing.svh"

    localparam int CORNER_INDEX = CORNER == "tt" ? 0 : CORNER == "ss" ? 1 : CORNER == "ff" ? 2 : -1;
    localparam real LOWEST_HZ = CORNER_INDEX == 1 ? LOWEST_HZ_SS : CORNER_INDEX == 2 ? LOWEST_HZ_FF : LOWEST_HZ_TT;
    localparam real HIGHEST_HZ = CORNER_INDEX == 1 ? HIGHEST_HZ_SS : CORNER_INDEX == 2 ? HIGHEST_HZ_FF : HIGHEST_HZ_TT;
    localparam real NOMINAL_PERIOD_FS = 4.0e6;
    localparam int BIAS_CYCLES = 65536;
    localparam int CLOSE_LIMIT = 16384;
    localparam logic [3:0] IDLE = 4'd0, SETTLE = 4'd1, SEARCH = 4'd2, PRESET = 4'd3, GAIN = 4'd4, CLOSE = 4'd5,
                           TRIM = 4'd6, RETURN = 4'd7, LOCKED = 4'd8, FAILED = 4'd9, DUTY = 4'd10;

    initial begin
        if (CORNER_INDEX < 0)
            $fatal(1, "alcmash_behavioural: CORNER is %s, not tt, ss or ff", CORNER);
    end

    // Read one value of the start-up table
    function automatic int table_value(input bit [32 * TARGETS - 1:0] column, input int row);
        return $signed(column[row * 32 +: 32]);
    endfunction

    // Find the recorded start of a setting at this corner
    function automatic int recorded_row(input bit fraction_on, input int n_integer, input int word);
        for (int row = 0; row < TARGETS; row++) begin
            if (table_value(TARGET_CORNER, row) == CORNER_INDEX && table_value(TARGET_LOCKED, row) == 1
                && table_value(TARGET_FRACTIONAL, row) == int'(fraction_on)
                && table_value(TARGET_N_INTEGER, row) == n_integer
                && (!fraction_on || table_value(TARGET_WORD, row) == word))
                return row;
        end
        return -1;
    endfunction

    // Find the longest recorded start at this corner
    function automatic int longest_row();
        int found = -1;
        for (int row = 0; row < TARGETS; row++) begin
            if (table_value(TARGET_CORNER, row) == CORNER_INDEX && table_value(TARGET_LOCKED, row) == 1
                && (found < 0 || table_value(TARGET_RUN_TO_LOCKED, row) > table_value(TARGET_RUN_TO_LOCKED, found)))
                found = row;
        end
        return found;
    endfunction

    // Hold the registers as the logic does
    logic        run, fractional, ratio_error;
    logic [4:0]  n_integer;
    logic [9:1]  fraction;
    logic [15:0] register_data;
    logic [3:0]  state, fail_state, restarts, band;
    logic [5:0]  pump_code, tap;
    logic [4:0]  trim;
    logic        locked_flag, failed_flag, preset_error;
    // The overrides, pump table and gain target are held and read back, but do not change the model's timing
    logic        dither, use_table, band_override, pump_override, trim_override, preset_override;
    logic [3:0]  band_setting;
    logic [5:0]  pump_setting, table_code, tap_setting;
    logic [4:0]  trim_setting;
    logic [7:0]  gain_target;

    // The phases are at 50% duty, where the duty search keeps code 0 on every phase; an override's codes are held
    // and read back, but do not move the phases' edges
    logic        duty_override, duty_tracking;
    logic [19:0] duty_setting, duty_codes;
    logic        duty_at_end;

    always_comb begin
        duty_at_end = 1'b0;
        for (int k = 0; k < 4; k++)
            duty_at_end |= duty_codes[5 * k +: 5] == 5'b01111 || duty_codes[5 * k +: 5] == 5'b10001;
    end

    regs registers (
        .clock(reference),
        .reset_n(reset_n),
        .address(address),
        .write_data(write_data),
        .write_enable(write_enable),
        .read_data(register_data),
        .locked(locked_flag),
        .cal_fail(failed_flag),
        .state(state),
        .restarts(restarts),
        .fail_state(fail_state),
        .band(band),
        .pump_code(pump_code),
        .trim(trim),
        .kept_tap(tap),
        .tap_at_end(tap == 6'd0 || tap == 6'd63),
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

    // Measure the reference period
    real reference_period_fs = NOMINAL_PERIOD_FS;
    real last_reference_fs = -1.0;
    always @(posedge reference) begin
        if (last_reference_fs >= 0.0)
            reference_period_fs = $realtime - last_reference_fs;
        last_reference_fs = $realtime;
    end

    // Plan the start when run is first seen: the state at each reference edge after the write of run
    int   elapsed;
    int   row;
    int   state_ends [7];
    int   locked_at;
    int   failed_at;
    logic [3:0] failing_state;
    real  ratio;
    real  output_hz;
    logic running;

    always @(posedge reference or negedge reset_n) begin
        if (!reset_n || !run) begin
            elapsed <= 0;
            state <= IDLE;
            fail_state <= 4'd0;
            restarts <= 4'd0;
            band <= 4'd0;
            pump_code <= 6'd0;
            tap <= 6'd32;
            trim <= 5'd0;
            duty_codes <= '0;
            locked_flag <= 1'b0;
            failed_flag <= 1'b0;
            running <= 1'b0;
        end else begin
            elapsed <= elapsed + 1;
            if (elapsed == 0) begin

                // Take the ratio and its frequency from the reference period
                ratio = fractional ? n_integer + ({fraction, 1'b1} / 1024.0) : n_integer;
                output_hz = ratio * 1.0e15 / reference_period_fs;
                row = recorded_row(fractional, n_integer, {fraction, 1'b1});
                if (row < 0) begin
                    row = longest_row();
                    if (!ratio_error)
                        $display("alcmash_behavioural: N_int %0d, A %0d (%s) is no recorded start at %s, so it takes the longest",
                                 n_integer, fractional ? {fraction, 1'b1} : 10'd0,
                                 fractional ? "fractional" : "integer", CORNER);
                end
                if (row < 0)
                    $fatal(1, "alcmash_behavioural: no recorded start locked at %s", CORNER);

                // Time each state from the recorded steps
                // The duty step runs from the return's end to locked, whose entry the record gives.
                state_ends[0] = 1 + table_value(TARGET_SETTLE, row);
                state_ends[1] = state_ends[0] + table_value(TARGET_SEARCH, row);
                state_ends[2] = state_ends[1] + table_value(TARGET_PRESET, row);
                state_ends[3] = state_ends[2] + table_value(TARGET_GAIN, row);
                state_ends[4] = state_ends[3] + table_value(TARGET_CLOSE, row);
                state_ends[5] = state_ends[4] + table_value(TARGET_TRIM_CYCLES, row);
                state_ends[6] = state_ends[5] + table_value(TARGET_RETURN_CYCLES, row);
                locked_at = table_value(TARGET_RUN_TO_LOCKED, row);
                failed_at = 0;
                if (ratio_error || preset_error) begin
                    failed_at = 2;
                    failing_state = IDLE;
                end else if (output_hz < LOWEST_HZ || output_hz > HIGHEST_HZ) begin
                    // Out of range, the band search keeps band 0 or 15 and the loop never locks
                    state_ends[0] = 1 + BIAS_CYCLES;
                    state_ends[4] = state_ends[3] + CLOSE_LIMIT + 1;
                    failed_at = state_ends[4] + 1;
                    failing_state = CLOSE;
                    output_hz = output_hz < LOWEST_HZ ? LOWEST_HZ : HIGHEST_HZ;
                end
            end

            // Follow the planned states
            if (failed_at > 0 && elapsed + 1 >= failed_at - 1) begin
                state <= FAILED;
                fail_state <= failing_state;
                failed_flag <= elapsed + 1 >= failed_at;
                running <= 1'b0;
            end else if (failed_at == 0 && elapsed + 1 >= locked_at - 1) begin
                state <= LOCKED;
                locked_flag <= elapsed + 1 >= locked_at;
                restarts <= 4'(table_value(TARGET_RESTARTS, row));
                band <= 4'(table_value(TARGET_BAND, row));
                tap <= 6'(table_value(TARGET_TAP, row));
                pump_code <= 6'(table_value(TARGET_PUMP_CODE, row));
                trim <= table_value(TARGET_TRIM, row) > 0 ? {1'b1, 4'(table_value(TARGET_TRIM, row))}
                                                            : {1'b0, 4'(-table_value(TARGET_TRIM, row))};
                duty_codes <= duty_override ? duty_setting : '0;
            end else begin
                running <= 1'b1;
                state <= elapsed + 1 < state_ends[0] ? SETTLE : elapsed + 1 < state_ends[1] ? SEARCH
                         : elapsed + 1 < state_ends[2] ? PRESET : elapsed + 1 < state_ends[3] ? GAIN
                         : elapsed + 1 < state_ends[4] ? CLOSE : elapsed + 1 < state_ends[5] ? TRIM
                         : elapsed + 1 < state_ends[6] ? RETURN : DUTY;
            end
        end
    end

    // Run the phases in two pairs, ck0 with ck180 and ck90 with ck270 a quarter period later
    // Each pair steps by the whole femtoseconds of a half period, and every 64th edge to its exact place, since
    // Icarus takes a fraction of the time for a fixed delay; an edge lies within 64 fs of its exact time.
    real    even_start_fs, odd_start_fs, half_fs;
    longint whole_fs, even_count, odd_count;

    always begin : even_phases
        wait (running);
        half_fs = 0.5e15 / output_hz;
        whole_fs = longint'($floor(half_fs));
        even_start_fs = $realtime;
        even_count = 0;
        {ck180, ck0} = 2'b10;
        forever begin
            repeat (63) begin
                {ck180, ck0} = ~{ck180, ck0};
                #(whole_fs);
            end
            {ck180, ck0} = ~{ck180, ck0};
            even_count = even_count + 64;
            #(longint'(even_start_fs + even_count * half_fs) - $time);
        end
    end

    always begin : odd_phases
        wait (running);
        #(longint'(0.25e15 / output_hz));
        odd_start_fs = even_start_fs + 0.5 * half_fs;
        odd_count = 0;
        {ck270, ck90} = 2'b10;
        forever begin
            repeat (63) begin
                {ck270, ck90} = ~{ck270, ck90};
                #(whole_fs);
            end
            {ck270, ck90} = ~{ck270, ck90};
            odd_count = odd_count + 64;
            #(longint'(odd_start_fs + odd_count * half_fs) - $time);
        end
    end

    // Stop the phases low when the ring stops
    logic powered;
    assign powered = vdd === 1'b1 && vss === 1'b0;
    initial {ck270, ck180, ck90, ck0} = 4'b0000;

    always @(negedge running) begin
        disable even_phases;
        disable odd_phases;
        {ck270, ck180, ck90, ck0} = 4'b0000;
    end

    // Give unknown phases without power, and start them again when it returns
    always @(powered) begin
        if (!powered) begin
            force ck0 = 1'bx;
            force ck90 = 1'bx;
            force ck180 = 1'bx;
            force ck270 = 1'bx;
        end else begin
            release ck0;
            release ck90;
            release ck180;
            release ck270;
            disable even_phases;
            disable odd_phases;
            {ck270, ck180, ck90, ck0} = 4'b0000;
        end
    end

    assign read_data = powered ? register_data : 16'hxxxx;
    assign locked = powered ? locked_flag : 1'bx;
    assign cal_fail = powered ? failed_flag : 1'bx;

endmodule
