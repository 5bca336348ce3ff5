// Divided clock cycle counter
`timescale 1ps / 1ps

module divided_counter #(
    parameter int WIDTH = 14,
    parameter int RETURN_LIMIT = 16
) (
    input  logic             reference_clock,
    input  logic             divided_clock,
    input  logic             reset_n,
    input  logic             open,
    input  logic [11:0]      window,
    output logic             busy,
    output logic             done,
    output logic             stopped,
    output logic [WIDTH-1:0] count
);

    localparam logic [1:0] IDLE = 2'd0, WAITING = 2'd1, COUNTING = 2'd2, CLOSING = 2'd3;
    localparam logic [11:0] LAST_RETURN = 12'(RETURN_LIMIT - 1);
    localparam logic [WIDTH-1:0] FULL = '1;

    logic [1:0]       state;
    logic [11:0]      timer;
    logic             gate, acknowledged;
    logic             gate_first, gate_seen, counting_seen;
    logic [WIDTH-1:0] divided_count;

    assign busy = state != IDLE;

    // Open, close and wait for the count on the reference clock
    // A window opens only once the divided side has seen the last one close, and a count is taken only
    // when the divided side was seen counting in this window, so a stopped clock never returns a stale count.
    always_ff @(posedge reference_clock or negedge reset_n) begin
        if (!reset_n) begin
            state <= IDLE;
            timer <= '0;
            gate <= 1'b0;
            acknowledged <= 1'b0;
            done <= 1'b0;
            stopped <= 1'b0;
            count <= '0;
        end else begin
            done <= 1'b0;
            stopped <= 1'b0;
            case (state)
                IDLE: begin
                    acknowledged <= 1'b0;
                    if (open) begin
                        if (counting_seen) begin
                            state <= WAITING;
                            timer <= LAST_RETURN;
                        end else begin
                            state <= COUNTING;
                            gate <= 1'b1;
                            timer <= window - 12'd1;
                        end
                    end
                end
                WAITING: begin
                    if (!counting_seen) begin
                        state <= COUNTING;
                        gate <= 1'b1;
                        timer <= window - 12'd1;
                    end else if (timer == '0) begin
                        state <= IDLE;
                        stopped <= 1'b1;
                    end else begin
                        timer <= timer - 12'd1;
                    end
                end
                COUNTING: begin
                    acknowledged <= acknowledged | counting_seen;
                    if (timer == '0) begin
                        state <= CLOSING;
                        gate <= 1'b0;
                        timer <= LAST_RETURN;
                    end else begin
                        timer <= timer - 12'd1;
                    end
                end
                default: begin
                    acknowledged <= acknowledged | counting_seen;
                    if (acknowledged && !counting_seen) begin
                        state <= IDLE;
                        done <= 1'b1;
                        count <= divided_count;
                    end else if (timer == '0) begin
                        state <= IDLE;
                        stopped <= 1'b1;
                    end else begin
                        timer <= timer - 12'd1;
                    end
                end
            endcase
        end
    end

    // Count while the gate is seen open
    // The gate's first stage clears the count as the window opens, and the second stage both counts and
    // returns, so the last count is in place on the edge where the return falls.
    always_ff @(posedge divided_clock or negedge reset_n) begin
        if (!reset_n) begin
            gate_first <= 1'b0;
            gate_seen <= 1'b0;
            divided_count <= '0;
        end else begin
            gate_first <= gate;
            gate_seen <= gate_first;
            if (gate_first && !gate_seen)
                divided_count <= '0;
            else if (gate_seen && divided_count != FULL)
                divided_count <= divided_count + 1'b1;
        end
    end

    // Return the counting state
    synchroniser return_synchroniser (
        .clock(reference_clock),
        .reset_n(reset_n),
        .data(gate_seen),
        .synchronised(counting_seen)
    );

endmodule
