// Two-flop synchroniser
`timescale 1ps / 1ps

module synchroniser (
    input  logic clock,
    input  logic reset_n,
    input  logic data,
    output logic synchronised
);

    logic first;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            first <= 1'b0;
            synchronised <= 1'b0;
        end else begin
            first <= data;
            synchronised <= first;
        end
    end

endmodule
