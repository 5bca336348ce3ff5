// Duty trim
`timescale 1ps / 1ps

// Codes are signed two's complement, phase k in bits 5k+4 to 5k of codes and setting (ck0, ck90, ck180, ck270).
module dcc_trim #(
    parameter int SETTLE = 64,
    parameter int SAMPLES = 32,
    parameter int CEILING_WINDOWS = 64
) (
    input  logic        clock,
    input  logic        reset_n,
    input  logic        start,
    input  logic        searching,
    input  logic        load,
    input  logic [19:0] setting,
    input  logic        tracking,
    input  logic        window_end,
    input  logic [3:0]  duty_sign,
    output logic [19:0] codes,
    output logic        enable,
    output logic        at_end,
    output logic        done
);

    localparam logic [1:0] IDLE = 2'd0, SETTLING = 2'd1, SAMPLING = 2'd2, TRACKING = 2'd3;
    // The wait counts the sign's two synchroniser flops on top of the sense's own settling
    localparam logic [6:0] LAST_SETTLE = 7'(SETTLE + 2 - 1);
    localparam logic [5:0] LAST_SAMPLE = 6'(SAMPLES - 1);
    localparam logic [5:0] HALF = 6'(SAMPLES / 2);
    localparam logic [6:0] WARM = 7'(SETTLE + 2);
    localparam logic [6:0] CEILING_OPEN = 7'(CEILING_WINDOWS);
    localparam logic [4:0] TOP = 5'b01111;
    localparam logic [4:0] BOTTOM = 5'b10001;

    logic [1:0]  state;
    logic [6:0]  timer;
    logic [1:0]  phase;
    logic [2:0]  bit_index;
    logic [4:0]  word;
    logic [4:0]  trial;
    logic [3:0]  sign_seen;
    logic [6:0]  warm;
    logic        warmed;

    // Count the high samples of each phase, including this cycle's
    logic [5:0]  highs [4];
    logic [5:0]  total [4];
    logic [3:0]  high;

    // Hold each phase's last window sign and how long its upper neighbour has been known high
    logic [3:0]  last_sign, have_last;
    logic [6:0]  ceiling_age [4];

    // Synchronise each sense's sign
    synchroniser sign0_synchroniser (.clock(clock), .reset_n(reset_n), .data(duty_sign[0]), .synchronised(sign_seen[0]));
    synchroniser sign1_synchroniser (.clock(clock), .reset_n(reset_n), .data(duty_sign[1]), .synchronised(sign_seen[1]));
    synchroniser sign2_synchroniser (.clock(clock), .reset_n(reset_n), .data(duty_sign[2]), .synchronised(sign_seen[2]));
    synchroniser sign3_synchroniser (.clock(clock), .reset_n(reset_n), .data(duty_sign[3]), .synchronised(sign_seen[3]));

    // Ties, which an even count of samples can give, count as high
    always_comb begin
        for (int k = 0; k < 4; k++) begin
            total[k] = highs[k] + {5'd0, sign_seen[k]};
            high[k] = total[k] >= HALF;
        end
    end

    // Try the next bit above the word kept so far; the code is the word less 16
    assign trial = word | (5'd1 << bit_index);
    assign warmed = warm == WARM;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            state <= IDLE;
            timer <= '0;
            phase <= '0;
            bit_index <= 3'd4;
            word <= '0;
            codes <= '0;
            enable <= 1'b0;
            done <= 1'b0;
            warm <= '0;
            last_sign <= '0;
            have_last <= '0;
            for (int k = 0; k < 4; k++) begin
                highs[k] <= '0;
                ceiling_age[k] <= CEILING_OPEN;
            end
        end else begin
            done <= 1'b0;
            warm <= !enable ? '0 : warmed ? warm : warm + 7'd1;
            case (state)

                // Wait for a search, or for a lock window's end while tracking
                IDLE: begin
                    enable <= tracking;
                    if (tracking && warmed && window_end) begin
                        state <= TRACKING;
                        timer <= {1'b0, LAST_SAMPLE};
                        for (int k = 0; k < 4; k++)
                            highs[k] <= '0;
                    end
                end

                // Let the sense's filter settle at the trial code
                SETTLING: begin
                    if (timer == '0) begin
                        state <= SAMPLING;
                        timer <= {1'b0, LAST_SAMPLE};
                        highs[phase] <= '0;
                    end else begin
                        timer <= timer - 7'd1;
                    end
                end

                // Take the majority, keep the bit when the duty is below the trip point
                SAMPLING: begin
                    if (timer != '0) begin
                        highs[phase] <= total[phase];
                        timer <= timer - 7'd1;
                    end else begin
                        state <= SETTLING;
                        timer <= LAST_SETTLE;
                        if (bit_index != '0) begin
                            word <= high[phase] ? word : trial;
                            bit_index <= bit_index - 3'd1;
                            codes[5 * phase +: 5] <= ((high[phase] ? word : trial) | 5'd1 << (bit_index - 3'd1))
                                                     ^ 5'b10000;
                        end else begin
                            // Code -16 is not used, so a word of 0 becomes -15
                            codes[5 * phase +: 5] <= high[phase] ? (word == '0 ? BOTTOM : word ^ 5'b10000)
                                                                 : trial ^ 5'b10000;
                            word <= '0;
                            bit_index <= 3'd4;
                            phase <= phase + 2'd1;
                            if (phase == 2'd3) begin
                                state <= IDLE;
                                done <= 1'b1;
                                have_last <= '0;
                                for (int k = 0; k < 4; k++)
                                    ceiling_age[k] <= '0;
                            end
                        end
                    end
                end

                // Take every phase's majority at a window's end, and step a phase after two equal signs
                // A phase whose upper neighbour read high within CEILING_WINDOWS windows does not step up, so a
                // still duty leaves the code alone instead of toggling across the trip point.
                default: begin
                    if (timer != '0) begin
                        for (int k = 0; k < 4; k++)
                            highs[k] <= total[k];
                        timer <= timer - 7'd1;
                    end else begin
                        state <= IDLE;
                        for (int k = 0; k < 4; k++) begin
                            ceiling_age[k] <= ceiling_age[k] == CEILING_OPEN ? CEILING_OPEN : ceiling_age[k] + 7'd1;
                            last_sign[k] <= high[k];
                            have_last[k] <= 1'b1;
                            if (have_last[k] && last_sign[k] == high[k]) begin
                                if (high[k] && codes[5 * k +: 5] != BOTTOM) begin
                                    codes[5 * k +: 5] <= codes[5 * k +: 5] - 5'd1;
                                    have_last[k] <= 1'b0;
                                    ceiling_age[k] <= '0;
                                end else if (!high[k] && codes[5 * k +: 5] != TOP
                                             && ceiling_age[k] == CEILING_OPEN) begin
                                    codes[5 * k +: 5] <= codes[5 * k +: 5] + 5'd1;
                                    have_last[k] <= 1'b0;
                                end
                            end
                        end
                    end
                end
            endcase

            // Stop tracking at once when it is turned off or lock is lost
            if (state == TRACKING && !tracking)
                state <= IDLE;

            // Start a search from code 0 on every phase, or load the setting
            if (start) begin
                state <= SETTLING;
                timer <= LAST_SETTLE;
                phase <= '0;
                bit_index <= 3'd4;
                word <= '0;
                codes <= '0;
                enable <= 1'b1;
            end else if (load) begin
                state <= IDLE;
                codes <= setting;
                enable <= 1'b0;
            end else if (!searching && (state == SETTLING || state == SAMPLING)) begin
                state <= IDLE;
                enable <= 1'b0;
            end
        end
    end

    // Flag any code at either end
    always_comb begin
        at_end = 1'b0;
        for (int k = 0; k < 4; k++)
            at_end |= codes[5 * k +: 5] == TOP || codes[5 * k +: 5] == BOTTOM;
    end

endmodule
