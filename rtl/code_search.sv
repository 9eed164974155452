// One integrator's up/down search, stepping on the rising edge of its clock.
`timescale 1ns / 1ps

module code_search #(
    parameter int FIRST = 3,        // first calibration clock with a valid sign
    parameter int COUNT_FROM = 24   // first clock whose reversals and end stops count
) (
    input  logic       clk,
    input  logic       run_n,
    input  logic       clear,
    input  logic       search,
    input  logic [6:0] clock_count,
    input  logic       sign,
    input  logic       timeout,
    output logic [5:0] code,
    output logic       half,        // half a step above code, set when the search ends
    output logic       ended,
    output logic       error
);

    localparam logic [5:0] MID_CODE = 6'd32;
    localparam logic [5:0] TOP_CODE = 6'd63;
    localparam logic [2:0] REVERSALS = 3'd4;
    localparam logic [3:0] END_STOP_CLOCKS = 4'd8;

    logic       use_sign, counted, step, reversal, pinned;
    logic       last_sign, have_sign;
    logic [2:0] reversals;
    logic [3:0] pinned_clocks;

    assign use_sign = search && (clock_count >= 7'(FIRST)) && !ended && !timeout;
    assign counted  = clock_count >= 7'(COUNT_FROM);
    assign reversal = have_sign && (sign != last_sign);
    assign pinned   = sign ? (code == TOP_CODE) : (code == 6'd0);
    assign step     = !(counted && reversal && (reversals == REVERSALS - 3'd1));

    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            code          <= MID_CODE;
            last_sign     <= 1'b0;
            have_sign     <= 1'b0;
            reversals     <= 3'd0;
            pinned_clocks <= 4'd0;
            half          <= 1'b0;
            ended         <= 1'b0;
            error         <= 1'b0;
        end else if (clear) begin
            code          <= MID_CODE;
            last_sign     <= 1'b0;
            have_sign     <= 1'b0;
            reversals     <= 3'd0;
            pinned_clocks <= 4'd0;
            half          <= 1'b0;
            ended         <= 1'b0;
            error         <= 1'b0;
        end else if (use_sign) begin
            last_sign <= sign;
            have_sign <= 1'b1;
            if (step && !pinned) code <= sign ? code + 6'd1 : code - 6'd1;
            if (counted) begin
                if (reversal) reversals <= reversals + 3'd1;
                // The search ends half a step above the lower code of its final pair, the one
                // that still read a positive residual, so the residual ends within half a step.
                if (!step) begin
                    ended <= 1'b1;
                    half  <= 1'b1;
                    if (!sign && code != 6'd0) code <= code - 6'd1;
                end
                if (pinned) begin
                    pinned_clocks <= pinned_clocks + 4'd1;
                    if (pinned_clocks == END_STOP_CLOCKS - 4'd1) begin
                        ended <= 1'b1;
                        error <= 1'b1;
                    end
                end else begin
                    pinned_clocks <= 4'd0;
                end
            end
        end
    end

endmodule
