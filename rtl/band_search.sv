// Band search and gain measurement
`timescale 1ps / 1ps

module band_search #(
    parameter int SETTLE = 32,
    parameter int BAND_WINDOW = 256,
    parameter int GAIN_WINDOW = 2048
) (
    input  logic        clock,
    input  logic        reset_n,
    input  logic        start_search,
    input  logic        start_gain,
    input  logic        load_band,
    input  logic [3:0]  band_preset,
    input  logic [4:0]  n_integer,
    input  logic [9:0]  word,
    input  logic [7:0]  gain_target,
    output logic        count_start,
    output logic [11:0] count_window,
    input  logic        count_done,
    input  logic        count_stopped,
    input  logic [13:0] count,
    output logic [3:0]  band,
    output logic        psel1,
    output logic        psel0,
    output logic [5:0]  pump_code,
    output logic        done,
    output logic        fail
);

    localparam logic [1:0] IDLE = 2'd0, SETTLING = 2'd1, COUNTING = 2'd2, DIVIDING = 2'd3;
    localparam logic [2:0] TRIAL = 3'd0, ZERO = 3'd1, NEIGHBOUR = 3'd2, HIGH = 3'd3, LOW = 3'd4;
    localparam logic [11:0] LAST_SETTLE = 12'(SETTLE - 1);
    localparam logic [3:0] HIGHEST_BAND = 4'd15;
    localparam logic [5:0] HIGHEST_CODE = 6'd63;
    localparam logic [5:0] LOWEST_CODE = 6'd1;

    // Select vpreset's level as the bias block decodes psel1, psel0
    localparam logic [1:0] MIDDLE = 2'b00, HIGH_LEVEL = 2'b01, LOW_LEVEL = 2'b10;

    logic [1:0]  state;
    logic [2:0]  step;
    logic [1:0]  bit_index;
    logic [11:0] timer;
    logic [3:0]  kept;
    logic        kept_valid;
    logic [13:0] count_high;
    logic [1:0]  psel;
    logic [2:0]  quotient_bit;
    logic [28:0] remainder, divisor;
    logic [5:0]  quotient;

    // Compare count * n * 1024 with 256 * (n * 1024 + word), both divided by 256
    logic [21:0] scaled, target, distance, kept_distance;
    logic        at_most;
    logic [3:0]  kept_next;
    logic        kept_valid_next;

    assign scaled = 22'(count) * 22'(n_integer) * 22'd4;
    assign target = 22'(n_integer) * 22'd1024 + 22'(word);
    assign at_most = scaled <= target;
    assign distance = scaled > target ? scaled - target : target - scaled;
    assign kept_next = at_most ? band : kept;
    assign kept_valid_next = kept_valid | at_most;

    // Form the pump code's dividend and divisor
    // code = floor((2 G (H + L) + 128 D) / (256 D)) with D = H - L rounds G (H + L) / (128 D) half up.
    logic [14:0] count_sum;
    logic [13:0] count_difference;
    logic [28:0] dividend, gain_divisor;

    assign count_sum = 15'(count_high) + 15'(count);
    assign count_difference = count_high - count;
    assign dividend = 29'(gain_target) * 29'(count_sum) * 29'd2 + 29'(count_difference) * 29'd128;
    assign gain_divisor = 29'(count_difference) * 29'd256;

    // Take one quotient bit
    logic [28:0] shifted_divisor;
    logic        takes;
    logic [5:0]  next_quotient;

    assign shifted_divisor = divisor << quotient_bit;
    assign takes = remainder >= shifted_divisor;
    assign next_quotient = takes ? quotient | 6'(1 << quotient_bit) : quotient;

    assign {psel1, psel0} = psel;
    assign count_window = step == HIGH || step == LOW ? 12'(GAIN_WINDOW) : 12'(BAND_WINDOW);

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
            count_high <= '0;
            psel <= MIDDLE;
            quotient_bit <= '0;
            remainder <= '0;
            divisor <= '0;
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
                        psel <= MIDDLE;
                    end else if (start_gain) begin
                        state <= SETTLING;
                        timer <= LAST_SETTLE;
                        step <= HIGH;
                        psel <= HIGH_LEVEL;
                    end else if (load_band) begin
                        band <= band_preset;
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

                COUNTING: begin
                    if (count_stopped) begin
                        state <= IDLE;
                        psel <= MIDDLE;
                        fail <= 1'b1;
                    end else if (count_done) begin
                        state <= SETTLING;
                        timer <= LAST_SETTLE;
                        case (step)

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

                            // Measure the gain at both preset levels
                            HIGH: begin
                                count_high <= count;
                                step <= LOW;
                                psel <= LOW_LEVEL;
                            end

                            default: begin
                                psel <= MIDDLE;
                                if (count_high <= count) begin
                                    state <= IDLE;
                                    pump_code <= HIGHEST_CODE;
                                    done <= 1'b1;
                                end else if (dividend >= gain_divisor << 6) begin
                                    state <= IDLE;
                                    pump_code <= HIGHEST_CODE;
                                    done <= 1'b1;
                                end else begin
                                    state <= DIVIDING;
                                    remainder <= dividend;
                                    divisor <= gain_divisor;
                                    quotient <= '0;
                                    quotient_bit <= 3'd5;
                                end
                            end
                        endcase
                    end
                end

                // Divide one quotient bit a cycle
                default: begin
                    if (takes) begin
                        remainder <= remainder - shifted_divisor;
                        quotient <= next_quotient;
                    end
                    if (quotient_bit == 3'd0) begin
                        state <= IDLE;
                        done <= 1'b1;
                        pump_code <= next_quotient == '0 ? LOWEST_CODE : next_quotient;
                    end else begin
                        quotient_bit <= quotient_bit - 3'd1;
                    end
                end
            endcase
        end
    end

endmodule
