// Lock detector
`timescale 1ps / 1ps

module lock_detect #(
    parameter int WINDOW = 1024,
    parameter int GOOD_WINDOWS = 4
) (
    input  logic        reference_clock,
    input  logic        divided_clock,
    input  logic        reset_n,
    input  logic        enable,
    input  logic        clear,
    input  logic        up,
    input  logic        dn,
    input  logic        measure_start,
    input  logic [11:0] measure_window,
    output logic        measure_done,
    output logic        measure_stopped,
    output logic [13:0] count,
    output logic        lock,
    output logic        window_bad,
    output logic        stopped,
    output logic        slip,
    output logic        window_end
);

    localparam logic [11:0] LOCK_WINDOW = 12'(WINDOW);
    localparam logic [2:0] ENOUGH = 3'(GOOD_WINDOWS);
    localparam logic signed [15:0] CENTRE = 16'(WINDOW);

    logic        open, busy, done, counter_stopped;
    logic        measure_pending, measuring, discard;
    logic        late, late_seen, slipped;
    logic [2:0]  good_windows;
    logic [11:0] window;
    logic signed [15:0] error;
    logic        good, bad;

    // Serve measurements first, then lock windows
    assign open = !busy && (measure_pending || enable);
    assign window = measure_pending ? measure_window : LOCK_WINDOW;

    divided_counter #(.WIDTH(14)) counter (
        .reference_clock(reference_clock),
        .divided_clock(divided_clock),
        .reset_n(reset_n),
        .open(open),
        .window(window),
        .busy(busy),
        .done(done),
        .stopped(counter_stopped),
        .count(count)
    );

    // Judge a window against its centre
    assign error = $signed({2'b00, count}) - CENTRE;
    assign good = error >= -16'sd1 && error <= 16'sd1;
    assign bad = error < -16'sd2 || error > 16'sd2;

    // Sample up and dn half a period after the reference edge
    always_ff @(negedge reference_clock or negedge reset_n) begin
        if (!reset_n)
            late <= 1'b0;
        else
            late <= up | dn;
    end

    synchroniser slip_synchroniser (
        .clock(reference_clock),
        .reset_n(reset_n),
        .data(late),
        .synchronised(late_seen)
    );

    assign slip = enable && late_seen;

    // Route results and count good windows
    always_ff @(posedge reference_clock or negedge reset_n) begin
        if (!reset_n) begin
            measure_pending <= 1'b0;
            measuring <= 1'b0;
            discard <= 1'b0;
            slipped <= 1'b0;
            good_windows <= '0;
            measure_done <= 1'b0;
            measure_stopped <= 1'b0;
            window_bad <= 1'b0;
            stopped <= 1'b0;
            window_end <= 1'b0;
        end else begin
            measure_done <= 1'b0;
            measure_stopped <= 1'b0;
            window_bad <= 1'b0;
            stopped <= 1'b0;
            window_end <= 1'b0;

            if (measure_start)
                measure_pending <= 1'b1;
            if (open) begin
                measuring <= measure_pending;
                measure_pending <= 1'b0;
                if (!measure_pending)
                    discard <= 1'b0;
            end

            if (slip)
                slipped <= 1'b1;

            if ((done || counter_stopped) && measuring) begin
                measure_done <= done;
                measure_stopped <= counter_stopped;
            end else if (counter_stopped) begin
                stopped <= enable;
                good_windows <= '0;
                slipped <= 1'b0;
            end else if (done) begin
                window_bad <= bad && !discard && enable;
                window_end <= !discard && enable;
                if (good && !slipped && !discard && enable)
                    good_windows <= good_windows == ENOUGH ? ENOUGH : good_windows + 3'd1;
                else
                    good_windows <= '0;
                slipped <= 1'b0;
            end

            if (clear || !enable) begin
                good_windows <= '0;
                slipped <= 1'b0;
                if (busy && !measuring)
                    discard <= 1'b1;
            end
        end
    end

    assign lock = good_windows == ENOUGH;

endmodule
