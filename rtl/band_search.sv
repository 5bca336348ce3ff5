// Band search, preset search and gain measurement
`timescale 1ps / 1ps

module band_search #(
    parameter int SETTLE = 32,
    parameter int BAND_WINDOW = 256,
    parameter int PRESET_WINDOW = 2048,
    parameter int GAIN_WINDOW = 2048
) (
    input  logic        clock,
    input  logic        reset_n,
    input  logic        start_search,
    input  logic        start_preset,
    input  logic        start_gain,
    input  logic        load_band,
    input  logic        load_tap,
    input  logic [3:0]  band_preset,
    input  logic [5:0]  tap_preset,
    input  logic [4:0]  n_integer,
    input  logic [9:0]  word,
    input  logic [7:0]  gain_target,
    output logic        count_start,
    output logic [11:0] count_window,
    input  logic        count_done,
    input  logic        count_stopped,
    input  logic [13:0] count,
    output logic [3:0]  band,
    output logic [5:0]  tap,
    output logic        tap_at_end,
    output logic [5:0]  pump_code,
    output logic        done,
    output logic        fail
);

    localparam logic [2:0] IDLE = 3'd0, SETTLING = 3'd1, COUNTING = 3'd2, MULTIPLYING = 3'd3, DECIDING = 3'd4,
                           DIVIDING = 3'd5;
    localparam logic [2:0] TRIAL = 3'd0, ZERO = 3'd1, NEIGHBOUR = 3'd2, HIGH = 3'd3, LOW = 3'd4, COARSE = 3'd5,
                           FINE = 3'd6;
    localparam logic [11:0] LAST_SETTLE = 12'(SETTLE - 1);
    localparam logic [3:0] HIGHEST_BAND = 4'd15;
    localparam logic [5:0] HIGHEST_CODE = 6'd63;
    localparam logic [5:0] LOWEST_CODE = 6'd1;
    localparam logic [5:0] MIDDLE_TAP = 6'd32;
    localparam logic [5:0] HIGHEST_TAP = 6'd63;
    localparam logic [5:0] GAIN_TAPS = 6'd14;
    localparam logic [5:0] GAIN_SPAN = 2 * GAIN_TAPS;

    logic [2:0]  state;
    logic [2:0]  step;
    logic [1:0]  bit_index;
    logic [11:0] timer;
    logic [3:0]  kept;
    logic        kept_valid;
    logic [21:0] kept_distance;
    logic [5:0]  kept_tap;

    // Hold the high count, then its difference from the low count with the borrow on top
    logic [14:0] count_high;

    // Share one accumulator and one operand between the product and the quotient
    // The product is taken a bit a cycle, multiplier first, since the two multiplier arrays were a quarter of the logic.
    logic [24:0] accumulator;
    logic [26:0] operand;
    logic [7:0]  multiplier;
    logic [2:0]  bit_count;
    logic [4:0]  quotient;

    // Add the operand for each multiplier bit
    logic [24:0] accumulated;

    assign accumulated = {accumulator[23:0], 1'b0} + (multiplier[7] ? 25'(operand[14:0]) : 25'd0);

    // Compare count * n * 1024 with 256 * (n * 1024 + word), both divided by 256
    logic [21:0] scaled, target, distance;
    logic [22:0] difference;
    logic        at_most;
    logic [3:0]  kept_next;
    logic        kept_valid_next;

    assign scaled = {accumulator[19:0], 2'b00};
    assign target = 22'({n_integer, word});
    assign difference = {1'b0, scaled} - {1'b0, target};
    assign at_most = difference[22] || difference == '0;
    assign distance = difference[22] ? 22'(-difference) : difference[21:0];
    assign kept_next = at_most ? band : kept;
    assign kept_valid_next = kept_valid | at_most;

    // Form the pump code's dividend and divisor
    // code = floor((2 G (H + L) + 128 D) / (256 D)) with D = H - L rounds G (H + L) / (128 D) half up.
    logic [14:0] count_sum;
    logic [14:0] count_difference;
    logic [13:0] gain_difference;
    logic        no_gain;
    logic [24:0] dividend;

    assign count_sum = 15'(count_high[13:0]) + 15'(count);
    assign count_difference = {1'b0, count_high[13:0]} - {1'b0, count};
    assign gain_difference = count_high[13:0];
    assign no_gain = count_high[14] || gain_difference == '0;
    assign dividend = {accumulator[23:0], 1'b0} + {4'b0, gain_difference, 7'b0};

    // Take one quotient bit
    logic takes;

    assign takes = 27'(accumulator) >= operand;

    // Keep a tap whose count is at most the window
    // At the integer ratio where the loop closes, the target count is the window itself.
    logic       fits;
    logic [5:0] tap_next;
    logic [3:0] window_base;

    assign fits = step == FINE ? count <= 14'(PRESET_WINDOW) : count <= 14'(BAND_WINDOW);
    assign tap_next = fits ? tap : kept_tap;

    // Open the long counts' window four taps below the short counts' answer, a multiple of four
    assign window_base = tap_next[5:2] == '0 ? '0 : tap_next[5:2] - 4'd1;

    // Place the high gain tap above the kept tap, inside the ladder, and the low one the span below it
    logic [5:0] gain_high;

    assign gain_high = kept_tap < GAIN_TAPS ? GAIN_SPAN
                     : kept_tap > HIGHEST_TAP - GAIN_TAPS ? HIGHEST_TAP : kept_tap + GAIN_TAPS;

    always_comb begin
        case (step)
            HIGH, LOW: count_window = 12'(GAIN_WINDOW);
            FINE: count_window = 12'(PRESET_WINDOW);
            default: count_window = 12'(BAND_WINDOW);
        endcase
    end

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            state <= IDLE;
            step <= TRIAL;
            bit_index <= 2'd3;
            timer <= '0;
            band <= '0;
            kept <= '0;
            kept_valid <= 1'b0;
            kept_distance <= '0;
            kept_tap <= MIDDLE_TAP;
            tap <= MIDDLE_TAP;
            tap_at_end <= 1'b0;
            count_high <= '0;
            accumulator <= '0;
            operand <= '0;
            multiplier <= '0;
            bit_count <= '0;
            quotient <= '0;
            pump_code <= 6'd32;
            count_start <= 1'b0;
            done <= 1'b0;
            fail <= 1'b0;
        end else begin
            count_start <= 1'b0;
            done <= 1'b0;
            fail <= 1'b0;
            case (state)
                IDLE: begin
                    if (start_search) begin
                        state <= SETTLING;
                        timer <= LAST_SETTLE;
                        step <= TRIAL;
                        bit_index <= 2'd3;
                        band <= 4'b1000;
                        kept <= '0;
                        kept_valid <= 1'b0;
                        tap <= MIDDLE_TAP;
                    end else if (start_preset) begin
                        // The first trial is the middle tap, where the band search or its override left vpreset.
                        state <= SETTLING;
                        timer <= LAST_SETTLE;
                        step <= COARSE;
                        kept_tap <= '0;
                        bit_index <= 2'd3;
                        tap_at_end <= 1'b0;
                    end else if (start_gain) begin
                        state <= SETTLING;
                        timer <= LAST_SETTLE;
                        step <= HIGH;
                        tap <= gain_high;
                    end else if (load_band) begin
                        band <= band_preset;
                        tap <= MIDDLE_TAP;
                    end else if (load_tap) begin
                        kept_tap <= tap_preset;
                        tap <= tap_preset;
                        tap_at_end <= 1'b0;
                    end
                end

                // Settle, then count
                SETTLING: begin
                    if (timer == '0) begin
                        state <= COUNTING;
                        count_start <= 1'b1;
                    end else begin
                        timer <= timer - 12'd1;
                    end
                end

                // Keep the high count, or start the product of the count
                COUNTING: begin
                    if (count_stopped) begin
                        state <= IDLE;
                        fail <= 1'b1;
                    end else if (count_done) begin
                        accumulator <= '0;
                        if (step == COARSE || step == FINE) begin
                            state <= DECIDING;
                        end else if (step == HIGH) begin
                            state <= SETTLING;
                            timer <= LAST_SETTLE;
                            count_high <= 15'(count);
                            step <= LOW;
                            tap <= tap - GAIN_SPAN;
                        end else if (step == LOW) begin
                            state <= MULTIPLYING;
                            count_high <= count_difference;
                            operand <= 27'(count_sum);
                            multiplier <= gain_target;
                            bit_count <= 3'd7;
                        end else begin
                            state <= MULTIPLYING;
                            operand <= 27'(count);
                            multiplier <= {n_integer, 3'b000};
                            bit_count <= 3'd4;
                        end
                    end
                end

                // Add one multiplier bit a cycle
                MULTIPLYING: begin
                    accumulator <= accumulated;
                    multiplier <= {multiplier[6:0], 1'b0};
                    bit_count <= bit_count - 3'd1;
                    if (bit_count == '0)
                        state <= DECIDING;
                end

                // Judge the preset trials on the count itself, which the counter holds until its next window
                DECIDING: begin
                    state <= SETTLING;
                    timer <= LAST_SETTLE;
                    case (step)

                        // Search tap bits 5 to 2 with short counts, then the eight taps from four below
                        COARSE: begin
                            if (bit_index != 2'd0) begin
                                kept_tap <= tap_next;
                                bit_index <= bit_index - 2'd1;
                                tap <= tap_next | (6'd2 << bit_index);
                            end else begin
                                step <= FINE;
                                bit_index <= 2'd2;
                                kept_tap <= {window_base, 2'b00};
                                tap <= tap_next[5:2] == '0 ? 6'd4 : tap_next;
                            end
                        end

                        // Search the last three bits with long counts
                        FINE: begin
                            kept_tap <= tap_next;
                            if (bit_index != 2'd0) begin
                                bit_index <= bit_index - 2'd1;
                                tap <= tap_next + {4'd0, 2'd1 << (bit_index - 2'd1)};
                            end else begin
                                state <= IDLE;
                                tap <= tap_next;
                                tap_at_end <= tap_next == '0 || tap_next == HIGHEST_TAP;
                                done <= 1'b1;
                            end
                        end

                        // Keep a trial at or below the target
                        TRIAL: begin
                            kept <= kept_next;
                            kept_valid <= kept_valid_next;
                            if (at_most)
                                kept_distance <= distance;
                            if (bit_index != 2'd0) begin
                                bit_index <= bit_index - 2'd1;
                                band <= kept_next | (4'b0001 << (bit_index - 2'd1));
                            end else if (!kept_valid_next) begin
                                step <= ZERO;
                                band <= 4'd0;
                            end else if (kept_next == HIGHEST_BAND) begin
                                state <= IDLE;
                                band <= HIGHEST_BAND;
                                done <= 1'b1;
                            end else begin
                                step <= NEIGHBOUR;
                                band <= kept_next + 4'd1;
                            end
                        end

                        // Count band 0 when no trial was kept
                        ZERO: begin
                            kept_distance <= distance;
                            step <= NEIGHBOUR;
                            band <= 4'd1;
                        end

                        // Keep the nearer of the band and its neighbour
                        NEIGHBOUR: begin
                            state <= IDLE;
                            done <= 1'b1;
                            if (!(distance < kept_distance))
                                band <= kept;
                        end

                        // Divide the gain counts into the pump code
                        default: begin
                            tap <= kept_tap;
                            if (no_gain) begin
                                state <= IDLE;
                                pump_code <= HIGHEST_CODE;
                                done <= 1'b1;
                            end else if (28'(dividend) >= {gain_difference, 14'b0}) begin
                                state <= IDLE;
                                pump_code <= HIGHEST_CODE;
                                done <= 1'b1;
                            end else begin
                                state <= DIVIDING;
                                accumulator <= dividend;
                                operand <= {gain_difference, 13'b0};
                                quotient <= '0;
                                bit_count <= 3'd5;
                            end
                        end
                    endcase
                end

                // Divide one quotient bit a cycle
                default: begin
                    if (takes)
                        accumulator <= accumulator - operand[24:0];
                    operand <= operand >> 1;
                    quotient <= {quotient[3:0], takes};
                    if (bit_count == 3'd0) begin
                        state <= IDLE;
                        done <= 1'b1;
                        pump_code <= {quotient, takes} == '0 ? LOWEST_CODE : {quotient, takes};
                    end else begin
                        bit_count <= bit_count - 3'd1;
                    end
                end
            endcase
        end
    end

endmodule
