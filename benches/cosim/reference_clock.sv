// Reference clock placed against the divided clock
`timescale 1ps / 1fs

// The reference must lead a divided edge by a set time, and that edge depends on the divider's
// state after the operating point. Early edges time the reference path to the detector, the divided
// edges give the ring period, and the ratio in force gives the next divided edge. The input bridges
// report an edge at the first time point after it, up to one step late, so the shortest of the early
// paths is kept.
module reference_clock #(
    parameter real PERIOD = 4000.0,
    parameter real PROBE = 500.0,
    parameter real PROBE_SPACING = 750.0,
    parameter integer PROBES = 4,
    parameter real SETTLE = 500.0,
    parameter real LEAD = 20.0
) (
    input  logic       divided,
    input  logic       reference,
    input  logic [4:0] ratio,
    output logic       drive,
    output logic       enable
);

    real path = -1.0;
    real sent = -1.0;
    integer timed = 0;
    real last = -1.0;
    real last_ratio = 0.0;
    real ring, target, first, opening;
    logic placed = 1'b0;
    event place;

    // Send the early edges with the detector off
    initial begin
        drive = 1'b1;
        enable = 1'b0;
        #(PROBE);
        repeat (PROBES) begin
            sent = $realtime;
            drive = 1'b0;
            #(PROBE_SPACING / 2) drive = 1'b1;
            #(PROBE_SPACING / 2);
        end

        // Run the reference once it is placed
        @(place);
        #(opening - $realtime) enable = 1'b1;
        #(first - $realtime);
        forever begin
            drive = 1'b0;
            #(PERIOD / 2) drive = 1'b1;
            #(PERIOD / 2);
        end
    end

    // Time the reference path
    always @(posedge reference)
        if (timed < PROBES && sent >= 0.0) begin
            if (path < 0.0 || $realtime - sent < path)
                path = $realtime - sent;
            timed = timed + 1;
        end

    // Predict the next divided edge
    always @(posedge divided) begin
        if (!placed && timed == PROBES && last > SETTLE) begin
            ring = ($realtime - last) / last_ratio;
            target = $realtime + ratio * ring;
            first = target - LEAD - path;
            opening = ($realtime + first) / 2;
            placed = 1'b1;
            $display("reference placed: path %0.3f ps, ring period %0.4f ps, divided edge expected at %0.3f ps, reference edge at %0.3f ps, enable at %0.3f ps",
                     path, ring, target, first, opening);
            -> place;
        end
        last = $realtime;
        last_ratio = ratio;
    end

endmodule
