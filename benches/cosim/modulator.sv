// Modulator in the loop
`timescale 1ps / 1ps

module modulator #(
    parameter logic [4:0] N_INTEGER = 5'd16,
    parameter logic [9:0] WORD = 10'b0000000001,
    parameter logic PRELOAD = 1'b0,
    parameter logic [9:0] START1 = '0,
    parameter logic [11:0] START2 = '0,
    parameter logic [13:0] START3 = '0,
    parameter logic [2:0] START_CARRIES = '0,
    parameter logic [4:0] START_RATIO = 5'd16
) (
    input  logic       divided,
    input  logic       reset_n,
    output logic [4:0] ratio
);

    mash111 modulator (
        .clock(divided),
        .reset_n(reset_n),
        .fractional(1'b1),
        .dither(1'b1),
        .n_integer(N_INTEGER),
        .fraction(WORD[9:1]),
        .ratio(ratio)
    );

    // Start mid-sequence, as a locked loop would be
    // A run that starts in lock loads the state that the model reaches after many cycles, so that the
    // ratio moves within the few cycles simulated. The load is forced and released as reset ends.
    always @(posedge reset_n)
        if (PRELOAD) begin
            force modulator.state1 = START1;
            force modulator.state2 = START2;
            force modulator.state3 = START3;
            force modulator.carry2_last = START_CARRIES[2];
            force modulator.carry3_last = START_CARRIES[1];
            force modulator.carry3_before = START_CARRIES[0];
            force modulator.ratio = START_RATIO;
            #1;
            release modulator.state1;
            release modulator.state2;
            release modulator.state3;
            release modulator.carry2_last;
            release modulator.carry3_last;
            release modulator.carry3_before;
            release modulator.ratio;
        end

    // Log each new ratio for the bench
    always @(posedge divided)
        $strobe("modulator ratio %0d at %0t ps", ratio, $time);

endmodule
