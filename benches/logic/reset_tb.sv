// Reset test of the overshoot calibration: no output may be unknown once reset is asserted.
`timescale 1ns / 1ps

module reset_tb;

    logic clk = 1'b0;
    always #12.5 clk = ~clk;

    // DUT
    // rst_n starts unknown, as at power-up, and the sign latches and timeout flags stay unknown
    // until the search reads them.

    logic       rst_n = 1'bx, speed = 1'b1;
    logic       sign1 = 1'bx, sign2 = 1'bx, timeout1 = 1'bx, timeout2 = 1'bx;
    logic [5:0] code1, code2;
    logic       half1, half2;
    logic       cal, short_int, cal_done, cal_error;

    overshoot_calibration dut (
        .clk, .rst_n, .speed, .sign1, .sign2, .timeout1, .timeout2,
        .code1, .code2, .half1, .half2, .cal, .short_int, .cal_done, .cal_error
    );

    // CHECK
    // Every output bit is sampled on both clock edges and between them from the assertion of
    // reset on; a bit counts once however often it is unknown.

    logic [17:0] outputs;
    logic [17:0] seen_unknown = '0;
    bit checking = 1'b0;
    int samples = 0;

    assign outputs = {code1, code2, half1, half2, cal, short_int, cal_done, cal_error};

    task automatic check(input string when);
        samples++;
        for (int bit_index = 0; bit_index < 18; bit_index++) begin
            if ($isunknown(outputs[bit_index]) && !seen_unknown[bit_index]) begin
                seen_unknown[bit_index] = 1'b1;
                $display("UNKNOWN output bit %0d (%s) = %b at %0.1f ns, %s", bit_index,
                         bit_index >= 12 ? "code1" : bit_index >= 6 ? "code2" : bit_index >= 4 ? "half" : "flags",
                         outputs[bit_index], $realtime, when);
            end
        end
    endtask

    always @(clk) if (checking) begin
        #1 check("after an edge");
        #10 check("before an edge");
    end

    // STIMULUS

    int unsigned seed = 32'd7;

    task automatic random_signs(input int clocks);
        repeat (clocks) begin
            @(posedge clk);
            #0.2 sign1 = $urandom(seed) % 2;
            timeout1 = ($urandom(seed) % 16) == 0;
            @(negedge clk);
            #0.2 sign2 = $urandom(seed) % 2;
            timeout2 = ($urandom(seed) % 16) == 0;
            seed = seed + 1;
        end
    endtask

    initial begin
        #3 rst_n = 1'b0;
        #0.5 checking = 1'b1;
        check("in reset");
        #100 rst_n = 1'b1;

        // Random signs from the third clock of calibration, with a speed change on the way
        repeat (4) @(posedge clk);
        random_signs(60);
        speed = 1'b0;
        random_signs(60);

        // Reset again in the middle of a clock, with the signs unknown once more
        #3 rst_n = 1'b0;
        sign1 = 1'bx;
        sign2 = 1'bx;
        timeout1 = 1'bx;
        timeout2 = 1'bx;
        #1 check("after the second reset");
        #60 rst_n = 1'b1;
        repeat (4) @(posedge clk);
        random_signs(150);

        check("at the end");
        $display("checked %0d samples of every output bit", samples);
        $display("unknowns = %0d", $countones(seen_unknown));
        $finish;
    end

endmodule
