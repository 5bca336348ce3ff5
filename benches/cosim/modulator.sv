// Modulator in the loop
`timescale 1ps / 1ps

module modulator #(
    parameter logic [4:0] N_INTEGER = 5'd16,
    parameter logic [9:0] WORD = 10'b0000000001,
    parameter logic FRACTIONAL = 1'b1,
    parameter logic DITHER = 1'b1
) (
    input  logic       divided,
    input  logic       reset_n,
    output logic [4:0] ratio
);

    mash111 modulator (
        .clock(divided),
        .reset_n(reset_n),
        .fractional(FRACTIONAL),
        .dither(DITHER),
        .n_integer(N_INTEGER),
        .fraction(WORD[9:1]),
        .ratio(ratio)
    );

    // Log each new ratio for the bench
    always @(posedge divided)
        $strobe("modulator ratio %0d at %0t ps", ratio, $time);

endmodule
