// Overshoot calibration of the two CBSC integrators' correction codes.
`timescale 1ns / 1ps

module overshoot_calibration #(
    parameter int HOLDOFF = 24
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       speed,
    input  logic       sign1,
    input  logic       sign2,
    input  logic       timeout1,
    input  logic       timeout2,
    output logic [5:0] code1,
    output logic [5:0] code2,
    output logic       half1,
    output logic       half2,
    output logic       cal,
    output logic       short_int,
    output logic       cal_done,
    output logic       cal_error
);

    localparam logic [6:0] LAST_CLOCK = 7'd127;
    localparam logic [1:0] SPEED_WAIT = 2'd3;
    localparam logic [1:0] SETTLE_WAIT = 2'd3;  // cal_done four clocks after the loop starts from reset

    typedef enum logic [2:0] {
        ENTRY,
        SEARCH,
        EXIT,
        SETTLE,
        DONE,
        WAIT
    } state_t;

    state_t state;
    logic [6:0] clock_count;  // calibration clock, 1 in the entry clock
    logic [1:0] wait_count;
    logic       clear;

    // RESET AND SPEED SYNCHRONISERS, RISING EDGE

    logic [1:0] reset_sync;
    logic       run_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else reset_sync <= {reset_sync[0], 1'b1};
    end

    assign run_n = reset_sync[1];

    logic [1:0] speed_sync;
    logic       speed_last;
    logic       speed_known;  // speed_last is loaded in the first clock after reset
    logic       speed_change;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) speed_sync <= 2'b00;
        else speed_sync <= {speed_sync[0], speed};
    end

    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            speed_last  <= 1'b0;
            speed_known <= 1'b0;
        end else begin
            speed_last  <= speed_sync[1];
            speed_known <= 1'b1;
        end
    end

    assign speed_change = speed_known && (speed_sync[1] != speed_last);

    // SEQUENCE, RISING EDGE

    logic ended1, ended2, error1, error2;

    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            state       <= ENTRY;
            clock_count <= 7'd1;
            wait_count  <= 2'd0;
            cal         <= 1'b1;
            short_int   <= 1'b1;
            cal_done    <= 1'b0;
            cal_error   <= 1'b0;
        end else if (speed_change) begin
            state       <= WAIT;
            clock_count <= 7'd1;
            wait_count  <= 2'd0;
            cal         <= 1'b1;
            short_int   <= 1'b0;
            cal_done    <= 1'b0;
            cal_error   <= 1'b0;
        end else begin
            cal_error <= error1 || error2;
            case (state)
                WAIT: begin
                    wait_count <= wait_count + 2'd1;
                    if (wait_count == SPEED_WAIT) begin
                        state     <= ENTRY;
                        short_int <= 1'b1;
                    end
                end
                ENTRY: begin
                    state       <= SEARCH;
                    short_int   <= 1'b0;
                    clock_count <= clock_count + 7'd1;
                end
                SEARCH: begin
                    if (clock_count != LAST_CLOCK) clock_count <= clock_count + 7'd1;
                    if (ended1 && ended2) begin
                        state     <= EXIT;
                        short_int <= 1'b1;
                    end
                end
                EXIT: begin
                    state      <= SETTLE;
                    wait_count <= 2'd0;
                    short_int  <= 1'b0;
                    cal        <= 1'b0;
                end
                SETTLE: begin
                    wait_count <= wait_count + 2'd1;
                    if (wait_count == SETTLE_WAIT) begin
                        state    <= DONE;
                        cal_done <= 1'b1;
                    end
                end
                default: ;
            endcase
        end
    end

    // The searches restart while the sequence waits or enters, and after a speed change.
    assign clear = (state == WAIT) || (state == ENTRY) || speed_change;

    // SEARCHES
    // Int2 transfers in phi1, so its sign belongs to the clock that the rising edge ends; the
    // shorted clock (1) and the one after it (2) give no valid transfer. Int1 transfers in phi2,
    // so its sign belongs to the clock before the current one, and its code lands at the falling
    // edge, well ahead of its next correction.

    logic search;
    assign search = state == SEARCH;

    code_search #(.FIRST(3), .COUNT_FROM(HOLDOFF)) search2 (
        .clk(clk), .run_n(run_n), .clear(clear), .search(search), .clock_count(clock_count),
        .sign(sign2), .timeout(timeout2), .code(code2), .half(half2), .ended(ended2), .error(error2)
    );

    code_search #(.FIRST(4), .COUNT_FROM(HOLDOFF + 1)) search1 (
        .clk(~clk), .run_n(run_n), .clear(clear), .search(search), .clock_count(clock_count),
        .sign(sign1), .timeout(timeout1), .code(code1), .half(half1), .ended(ended1), .error(error1)
    );

endmodule
