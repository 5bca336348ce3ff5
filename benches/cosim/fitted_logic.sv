// Modulator and fitted divider count
`timescale 1ps / 1ps

// ngspice runs one Icarus simulation a deck, so the fitted divider's count shares the modulator's.
module fitted_logic #(
    parameter logic [4:0] N_INTEGER = 5'd16,
    parameter logic [9:0] WORD = 10'b0000000001,
    parameter logic [12:0] FIRST = 13'd64
) (
    input  logic        divided,
    input  logic        reset_n,
    input  logic        late,
    output logic [4:0]  ratio,
    output logic [12:0] count
);

    modulator #(.N_INTEGER(N_INTEGER), .WORD(WORD)) modulator (
        .divided(divided),
        .reset_n(reset_n),
        .ratio(ratio)
    );

    initial count = FIRST;

    // Move the next edge on by the ratio in force
    always @(posedge late)
        count <= count + 13'(ratio);

endmodule
