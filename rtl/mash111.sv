// MASH 1-1-1 modulator with constant dither
`timescale 1ps / 1ps

module mash111 (
    input  logic       clock,
    input  logic       reset_n,
    input  logic       fractional,
    input  logic       dither,
    input  logic [4:0] n_integer,
    input  logic [9:1] fraction,
    output logic [4:0] ratio
);

    logic [9:0]  word;
    logic [9:0]  state1, sum1;
    logic [11:0] state2, sum2, input2;
    logic [13:0] state3, sum3, input3;
    logic        carry1, carry2, carry3;
    logic        carry2_last;
    logic        carry3_last, carry3_before;
    logic [1:0]  dither_bits;
    logic signed [6:0] total;

    // Hold the first stage's LSB high
    assign word = {fraction, 1'b1};

    // Widen stages two and three with dither bits
    assign dither_bits = dither ? 2'b11 : 2'b00;
    assign input2 = {sum1, dither_bits};
    assign input3 = {sum2, dither_bits};

    // Add in each accumulator
    assign {carry1, sum1} = {1'b0, state1} + {1'b0, word};
    assign {carry2, sum2} = {1'b0, state2} + {1'b0, input2};
    assign {carry3, sum3} = {1'b0, state3} + {1'b0, input3};

    // Cancel the noise of stages one and two
    assign total = $signed({2'b00, n_integer})
                 + $signed({6'b0, carry1})
                 + $signed({6'b0, carry2}) - $signed({6'b0, carry2_last})
                 + $signed({6'b0, carry3}) - $signed({5'b0, carry3_last, 1'b0})
                 + $signed({6'b0, carry3_before});

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            state1 <= '0;
            state2 <= '0;
            state3 <= '0;
            carry2_last <= 1'b0;
            carry3_last <= 1'b0;
            carry3_before <= 1'b0;
            ratio <= 5'd16;
        end else if (fractional) begin
            state1 <= sum1;
            state2 <= sum2;
            state3 <= sum3;
            carry2_last <= carry2;
            carry3_last <= carry3;
            carry3_before <= carry3_last;
            if (total < 7'sd9)
                ratio <= 5'd9;
            else if (total > 7'sd24)
                ratio <= 5'd24;
            else
                ratio <= total[4:0];
        end else begin
            ratio <= n_integer;
        end
    end

endmodule
