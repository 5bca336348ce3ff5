// Start-up sequencer
`timescale 1ps / 1ps

// The bias waits 262 us, because the ring converter's filtered fixed share settles slowest at ss, where the
// starving current comes within one count in 2048 of its final value 237 us after the enable (make bias-settle).
module sequencer #(
    parameter int BIAS_CYCLES = 65536,
    parameter int SEARCH_LIMIT = 4096,
    parameter int PRESET_LIMIT = 16384,
    parameter int GAIN_LIMIT = 8192,
    parameter int CLOSE_LIMIT = 16384,
    parameter int TRIM_LIMIT = 8192,
    parameter int RETURN_LIMIT = 16384,
    parameter int DUTY_LIMIT = 4096,
    parameter int ATTEMPTS = 4
) (
    input  logic       clock,
    input  logic       reset_n,

    input  logic       run,
    input  logic       ratio_error,
    input  logic       preset_error,
    input  logic       use_table,
    input  logic       band_override,
    input  logic       preset_override,
    input  logic       pump_override,
    input  logic       trim_override,
    input  logic       duty_override,
    input  logic [5:0] pump_setting,
    input  logic [5:0] table_code,

    output logic       search_start,
    output logic       preset_start,
    output logic       gain_start,
    output logic       load_band,
    output logic       load_tap,
    input  logic       search_done,
    input  logic       search_fail,
    input  logic [5:0] measured_code,

    output logic       trim_start,
    input  logic       trim_done,
    input  logic       trim_fail,

    output logic       duty_start,
    output logic       duty_load,
    output logic       duty_searching,
    output logic       duty_settled,
    input  logic       duty_done,

    output logic       lock_enable,
    output logic       lock_clear,
    input  logic       lock,
    input  logic       window_bad,
    input  logic       stopped,
    input  logic       slip,

    output logic       bias_enable,
    output logic       preset,
    output logic       detector_enable,
    output logic       at_closing_ratio,
    output logic       fraction_on,
    output logic [5:0] pump_code,
    output logic       locked,
    output logic       cal_fail,
    output logic [3:0] state,
    output logic [3:0] restarts,
    output logic [3:0] fail_state
);

    localparam logic [3:0] IDLE = 4'd0, SETTLE = 4'd1, SEARCH = 4'd2, PRESET = 4'd3, GAIN = 4'd4, CLOSE = 4'd5,
                           TRIM = 4'd6, RETURN = 4'd7, LOCKED = 4'd8, FAILED = 4'd9, DUTY = 4'd10;

    logic [15:0] timer, limit;
    logic        entering, expired, loss, measure;
    logic [2:0]  attempts;

    // Time every state from its first cycle
    assign entering = timer == '0;
    always_comb begin
        case (state)
            SETTLE: limit = 16'(BIAS_CYCLES - 1);
            SEARCH: limit = 16'(SEARCH_LIMIT);
            PRESET: limit = 16'(PRESET_LIMIT);
            GAIN: limit = 16'(GAIN_LIMIT);
            CLOSE: limit = 16'(CLOSE_LIMIT);
            TRIM: limit = 16'(TRIM_LIMIT);
            RETURN: limit = 16'(RETURN_LIMIT);
            DUTY: limit = 16'(DUTY_LIMIT);
            default: limit = '1;
        endcase
    end
    assign expired = timer == limit;

    // Start each step as its state begins
    assign measure = !(use_table || pump_override);
    assign search_start = state == SEARCH && entering && !band_override;
    assign load_band = state == SEARCH && entering && band_override;
    assign preset_start = state == PRESET && entering && !preset_override;
    assign load_tap = state == PRESET && entering && preset_override;
    assign gain_start = state == GAIN && entering && measure;
    assign trim_start = state == TRIM && entering;
    assign duty_start = state == DUTY && entering && !duty_override;
    assign duty_load = state == DUTY && entering && duty_override;
    assign duty_searching = state == DUTY;
    assign duty_settled = state == DUTY || state == LOCKED;
    assign lock_clear = (state == CLOSE || state == RETURN) && entering;
    assign lock_enable = state == CLOSE || state == TRIM || state == RETURN || state == DUTY || state == LOCKED;
    assign loss = window_bad || stopped || slip;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            state <= IDLE;
            timer <= '0;
            attempts <= '0;
            restarts <= '0;
            fail_state <= '0;
            pump_code <= 6'd32;
        end else begin
            timer <= timer == '1 ? timer : timer + 16'd1;
            if (!run) begin
                state <= IDLE;
                timer <= '0;
                attempts <= '0;
            end else begin
                case (state)

                    // Refuse a ratio that the divider cannot hold, or a tap off the ladder
                    IDLE: begin
                        state <= ratio_error || preset_error ? FAILED : SETTLE;
                        timer <= '0;
                        restarts <= '0;
                        fail_state <= '0;
                    end

                    // Settle the bias
                    SETTLE: begin
                        if (expired) begin
                            state <= SEARCH;
                            timer <= '0;
                        end
                    end

                    // Find the band
                    SEARCH: begin
                        if (band_override && entering) begin
                            state <= PRESET;
                            timer <= '0;
                        end else if (search_fail || expired) begin
                            state <= FAILED;
                            fail_state <= SEARCH;
                        end else if (search_done) begin
                            state <= PRESET;
                            timer <= '0;
                        end
                    end

                    // Search the preset tap at the closing ratio
                    // An override written off the ladder after the start fails here, as it would have at the start.
                    PRESET: begin
                        if (preset_override && entering && preset_error) begin
                            state <= FAILED;
                            fail_state <= PRESET;
                        end else if (preset_override && entering) begin
                            state <= GAIN;
                            timer <= '0;
                        end else if (search_fail || expired) begin
                            state <= FAILED;
                            fail_state <= PRESET;
                        end else if (search_done) begin
                            state <= GAIN;
                            timer <= '0;
                        end
                    end

                    // Set the pump code
                    GAIN: begin
                        if (!measure && entering) begin
                            state <= CLOSE;
                            timer <= '0;
                            pump_code <= pump_override ? pump_setting : table_code;
                        end else if (search_fail || expired) begin
                            state <= FAILED;
                            fail_state <= GAIN;
                        end else if (search_done) begin
                            state <= CLOSE;
                            timer <= '0;
                            pump_code <= measured_code;
                        end
                    end

                    // Close the loop at the trim ratio and wait for lock
                    CLOSE: begin
                        if (lock && !entering) begin
                            state <= trim_override ? RETURN : TRIM;
                            timer <= '0;
                        end else if (expired) begin
                            state <= FAILED;
                            fail_state <= CLOSE;
                        end
                    end

                    // Trim the pump offset in integer mode
                    TRIM: begin
                        if (trim_fail || expired) begin
                            state <= FAILED;
                            fail_state <= TRIM;
                        end else if (loss) begin
                            if (attempts == 3'(ATTEMPTS - 1)) begin
                                state <= FAILED;
                                fail_state <= TRIM;
                            end else begin
                                state <= SEARCH;
                                timer <= '0;
                                attempts <= attempts + 3'd1;
                                restarts <= restarts == '1 ? restarts : restarts + 4'd1;
                            end
                        end else if (trim_done) begin
                            state <= RETURN;
                            timer <= '0;
                        end
                    end

                    // Return to the programmed ratio, ignoring slips, and wait for lock again
                    RETURN: begin
                        if (lock && !entering) begin
                            state <= DUTY;
                            timer <= '0;
                        end else if (expired) begin
                            state <= FAILED;
                            fail_state <= RETURN;
                        end
                    end

                    // Correct each phase's duty after the return
                    // The duty step follows the return rather than the trim, since the clock buffers' edges and the
                    // senses' filters depend on the frequency, and the duty is set at the one the PLL then runs.
                    DUTY: begin
                        if (duty_override && entering) begin
                            state <= LOCKED;
                            timer <= '0;
                            attempts <= '0;
                        end else if (expired) begin
                            state <= FAILED;
                            fail_state <= DUTY;
                        end else if (loss) begin
                            if (attempts == 3'(ATTEMPTS - 1)) begin
                                state <= FAILED;
                                fail_state <= DUTY;
                            end else begin
                                state <= SEARCH;
                                timer <= '0;
                                attempts <= attempts + 3'd1;
                                restarts <= restarts == '1 ? restarts : restarts + 4'd1;
                            end
                        end else if (duty_done) begin
                            state <= LOCKED;
                            timer <= '0;
                            attempts <= '0;
                        end
                    end

                    // Search again on loss of lock
                    LOCKED: begin
                        if (loss) begin
                            state <= SEARCH;
                            timer <= '0;
                            attempts <= 3'd1;
                            restarts <= restarts == '1 ? restarts : restarts + 4'd1;
                        end
                    end

                    // Hold a failure, with the bias off, until run is cleared
                    default: begin
                        state <= FAILED;
                    end
                endcase
            end
        end
    end

    // Drive the analog controls from the state
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            bias_enable <= 1'b0;
            preset <= 1'b1;
            detector_enable <= 1'b0;
            at_closing_ratio <= 1'b0;
            fraction_on <= 1'b0;
            locked <= 1'b0;
            cal_fail <= 1'b0;
        end else begin
            bias_enable <= state != IDLE && state != FAILED;
            preset <= !lock_enable;
            detector_enable <= lock_enable;
            at_closing_ratio <= state == PRESET || state == GAIN || state == CLOSE || state == TRIM;
            fraction_on <= state == RETURN || state == DUTY || state == LOCKED;
            locked <= state == LOCKED;
            cal_fail <= state == FAILED;
        end
    end

endmodule
