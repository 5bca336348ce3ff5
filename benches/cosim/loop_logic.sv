// Loop bench logic
`timescale 1ps / 1fs

// ngspice runs one Icarus simulation a deck, so the modulator, the fitted divider's count and the
// reference clock share it. The reference clock times itself inside Icarus, and in a long run ngspice
// lost one of its edges, so the fitted settling run takes its reference from an analog source.
module loop_logic #(
    parameter logic [4:0] N_INTEGER = 5'd16,
    parameter logic [9:0] WORD = 10'b0000000001,
    parameter logic PRELOAD = 1'b0,
    parameter logic [9:0] START1 = '0,
    parameter logic [11:0] START2 = '0,
    parameter logic [13:0] START3 = '0,
    parameter logic [2:0] START_CARRIES = '0,
    parameter logic [4:0] START_RATIO = 5'd16,
    parameter logic [12:0] FIRST = 13'd64,
    parameter logic PRESET = 1'b0,
    parameter logic CLOCK = 1'b1,
    parameter real LEAD = 20.0,
    parameter real SETTLE = 500.0
) (
    input  logic        divided,
    input  logic        reset_n,
    input  logic        late,
    input  logic        divided_detector,
    input  logic        reference_detector,
    output logic [4:0]  ratio,
    output logic [12:0] count,
    output logic        reference_drive,
    output logic        enable,
    output logic        preset
);

    modulator #(.N_INTEGER(N_INTEGER), .WORD(WORD), .PRELOAD(PRELOAD), .START1(START1), .START2(START2),
                .START3(START3), .START_CARRIES(START_CARRIES), .START_RATIO(START_RATIO)) modulator (
        .divided(divided),
        .reset_n(reset_n),
        .ratio(ratio)
    );

    // Place the reference, or leave it to an analog source
    if (CLOCK) begin : placed
        reference_clock #(.LEAD(LEAD), .SETTLE(SETTLE)) reference_clock (
            .divided(divided_detector),
            .reference(reference_detector),
            .ratio(ratio),
            .drive(reference_drive),
            .enable(enable)
        );
    end else begin : unplaced
        assign reference_drive = 1'b1;
        assign enable = 1'b0;
    end

    // Log times in ps, as the modulator's records are read
    initial $timeformat(-12, 0, "", 0);

    // Hold the filter at vpreset until the detector opens
    assign preset = PRESET & ~enable;

    // Move the fitted divider's next edge on by the ratio in force
    initial count = FIRST;
    always @(posedge late)
        count <= count + 13'(ratio);

endmodule
