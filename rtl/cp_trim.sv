// Pump offset trim
`timescale 1ps / 1ps

module cp_trim #(
    parameter int SETTLE = 192,
    parameter int AVERAGE = 64,
    parameter int HIGHEST = 15
) (
    input  logic       clock,
    input  logic       reset_n,
    input  logic       start,
    input  logic       bbpd,
    output logic [4:0] trim,
    output logic       done,
    output logic       fail
);

    localparam logic [1:0] IDLE = 2'd0, SETTLING = 2'd1, AVERAGING = 2'd2;
    localparam logic [8:0] LAST_SETTLE = 9'(SETTLE - 1);
    localparam logic [8:0] LAST_SAMPLE = 9'(AVERAGE - 1);
    localparam logic [7:0] HALF = 8'(AVERAGE / 2);
    localparam logic signed [4:0] TOP = 5'(HIGHEST);
    localparam logic signed [4:0] BOTTOM = -5'(HIGHEST);

    logic [1:0]        state;
    logic [8:0]        timer;
    logic [7:0]        early_count, total;
    logic signed [4:0] code;
    logic              stepped, last_down;
    logic              early_seen, down;

    synchroniser bbpd_synchroniser (
        .clock(clock),
        .reset_n(reset_n),
        .data(bbpd),
        .synchronised(early_seen)
    );

    // Step down when the divided edge is mostly early
    // A positive code bleeds charge into vcp, which the loop answers with an earlier divided edge.
    assign total = early_count + {7'd0, early_seen};
    assign down = total > HALF;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            state <= IDLE;
            timer <= '0;
            early_count <= '0;
            code <= '0;
            stepped <= 1'b0;
            last_down <= 1'b0;
            done <= 1'b0;
            fail <= 1'b0;
        end else begin
            done <= 1'b0;
            fail <= 1'b0;
            case (state)
                IDLE: ;

                // Let the loop settle at this code
                SETTLING: begin
                    if (timer == '0) begin
                        state <= AVERAGING;
                        timer <= LAST_SAMPLE;
                        early_count <= '0;
                    end else begin
                        timer <= timer - 9'd1;
                    end
                end

                // Average the sign, then step or stop
                default: begin
                    if (timer != '0) begin
                        early_count <= total;
                        timer <= timer - 9'd1;
                    end else if (total == HALF || (stepped && down != last_down)) begin
                        state <= IDLE;
                        done <= 1'b1;
                    end else if ((down && code == BOTTOM) || (!down && code == TOP)) begin
                        state <= IDLE;
                        fail <= 1'b1;
                    end else begin
                        state <= SETTLING;
                        timer <= LAST_SETTLE;
                        code <= down ? code - 5'sd1 : code + 5'sd1;
                        stepped <= 1'b1;
                        last_down <= down;
                    end
                end
            endcase

            // Start again from zero
            if (start) begin
                state <= SETTLING;
                timer <= LAST_SETTLE;
                code <= '0;
                stepped <= 1'b0;
            end
        end
    end

    // Give the code as sign and magnitude
    assign trim = code[4] ? {1'b0, 4'(-code)} : {code > 5'sd0, code[3:0]};

endmodule
