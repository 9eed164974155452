// Self-checking testbench of the overshoot calibration against a model of the search.
`timescale 1ns / 1ps

module calibration_tb;

    localparam int LAST = 200;       // calibration clocks a plan covers
    localparam int FIRST_SIGN = 3;   // first transfer whose sign steers a code
    localparam int HOLDOFF = 24;     // first transfer whose reversals and end-stop clocks count
    localparam int REVERSALS = 4;
    localparam int END_STOP_CLOCKS = 8;
    localparam int NEVER = 1000;

    // CLOCK
    // The first integrator transfers while clk is low, the second while it is high.

    logic clk = 1'b0;
    real  half_ns = 12.5;
    realtime rise_time = 0.0, fall_time = 0.0;
    int   edges = 0;

    initial begin
        #(5.0);
        forever begin
            rise_time = $realtime;
            edges = edges + 1;
            clk = 1'b1;
            #(half_ns);
            fall_time = $realtime;
            clk = 1'b0;
            #(half_ns);
        end
    end

    // DUT

    logic       rst_n = 1'b0, speed = 1'b1;
    logic       sign1 = 1'b0, sign2 = 1'b0, timeout1 = 1'b0, timeout2 = 1'b0;
    logic [5:0] code1, code2;
    logic       half1, half2;
    logic       cal, short_int, cal_done, cal_error;

    overshoot_calibration dut (
        .clk, .rst_n, .speed, .sign1, .sign2, .timeout1, .timeout2,
        .code1, .code2, .half1, .half2, .cal, .short_int, .cal_done, .cal_error
    );

    // FAILURES

    int    failures = 0;
    int    code_checks = 0, flag_checks = 0;
    string scenario = "start";

    task automatic fail(input string what);
        failures = failures + 1;
        $display("FAIL %s, %0.1f ns: %s", scenario, $realtime, what);
    endtask

    // PLANT
    // Codes are counted in half steps (2 code + half). The residual after correction is
    // overshoot - code x LSB; the sign latch reports it at the end of the transfer. A timed-out
    // ramp never crosses, so its latch reads an over-correction (0).

    real overshoot_mv[2] = '{80.0, 80.0};
    real lsb_mv[2] = '{2.0, 2.0};
    bit  timeout_at[2][LAST + 1];

    function automatic bit residual_sign(input int which, input int halves);
        return overshoot_mv[which] - halves * lsb_mv[which] / 2.0 > 0.0;
    endfunction

    // MODEL
    // plan() runs the search of one integrator transfer by transfer from its entry clock (1).
    // planned[i][t] is the code that transfer t must use, in half steps; the search ends on the
    // sign of transfer ended_at[i], with error set when an end stop ended it. A search that ends on
    // its reversals holds the lower code of its final pair plus half a step.

    int planned[2][LAST + 1];
    int ended_at[2];
    bit errored[2];

    function automatic void plan(input int which);
        int code = 32, reversals = 0, stopped = 0;
        bit sign, last_sign = 1'b0, have_sign = 1'b0, counted;
        ended_at[which] = NEVER;
        errored[which] = 1'b0;
        for (int t = 1; t <= LAST; t++) begin
            planned[which][t] = 2 * code + (ended_at[which] != NEVER && !errored[which]);
            if (ended_at[which] != NEVER || t < FIRST_SIGN || timeout_at[which][t]) continue;

            sign = residual_sign(which, 2 * code);
            counted = t >= HOLDOFF;
            if (counted && have_sign && sign != last_sign) reversals++;
            last_sign = sign;
            have_sign = 1'b1;
            if (reversals == REVERSALS) begin
                ended_at[which] = t;
                if (!sign && code > 0) code--;
                continue;
            end

            if (sign ? code == 63 : code == 0) begin
                if (counted) stopped++;
                if (stopped == END_STOP_CLOCKS) begin
                    ended_at[which] = t;
                    errored[which] = 1'b1;
                end
            end else begin
                code += sign ? 1 : -1;
                if (counted) stopped = 0;
            end
        end
    endfunction

    // Both searches end, then one shorted clock (exit), then four clocks of conversion before
    // cal_done. The exit clock comes two clocks after the later integrator's last transfer, because
    // its code register takes that sign one edge later and the sequence sees it on the next.
    int exit_clock, error_clock;

    task automatic plan_calibration();
        plan(0);
        plan(1);
        exit_clock = (ended_at[0] == NEVER || ended_at[1] == NEVER) ? NEVER
                   : (ended_at[0] > ended_at[1] ? ended_at[0] : ended_at[1]) + 2;
        error_clock = NEVER;
        for (int i = 0; i < 2; i++)
            if (errored[i] && ended_at[i] + 2 < error_clock) error_clock = ended_at[i] + 2;
    endtask

    // CALIBRATION CLOCK
    // entry_edge is the rising edge that starts calibration clock 1; checks run for clocks from
    // 1 to check_last. A check is dropped when a new entry was planned while it waited.

    int entry_edge = NEVER;
    int first_checked = 1;
    int check_last = 0;
    bit tracking = 1'b0;

    function automatic int clock_now();
        return edges - entry_edge + 1;
    endfunction

    // FIRST INTEGRATOR
    // The code must hold from its correction to the end of the transfer; the sign appears just
    // after the next rising edge.
    always @(negedge clk) begin : first_integrator
        int  t, used;
        real half;
        t = clock_now();
        half = half_ns;
        #(0.8 * half);
        used = 2 * int'(code1) + int'(half1);
        if (tracking && clock_now() == t && t >= 1 && t <= check_last) code_checks++;
        if (tracking && clock_now() == t && t >= 1 && t <= check_last && used != planned[0][t])
            fail($sformatf("transfer %0d: code1 %0.1f at the correction, model %0.1f", t, used / 2.0,
                           planned[0][t] / 2.0));
        #(0.19 * half);
        if (tracking && 2 * int'(code1) + int'(half1) != used)
            fail($sformatf("transfer %0d: code1 moved after the correction", t));
        @(posedge clk);
        #(0.2);
        timeout1 = tracking && t >= 1 && t <= LAST && timeout_at[0][t];
        sign1 = timeout1 ? 1'b0 : residual_sign(0, used);
    end

    // SECOND INTEGRATOR
    always @(posedge clk) begin : second_integrator
        int  t, used;
        real half;
        t = clock_now();
        half = half_ns;
        #(0.8 * half);
        used = 2 * int'(code2) + int'(half2);
        if (tracking && clock_now() == t && t >= 1 && t <= check_last) code_checks++;
        if (tracking && clock_now() == t && t >= 1 && t <= check_last && used != planned[1][t])
            fail($sformatf("transfer %0d: code2 %0.1f at the correction, model %0.1f", t, used / 2.0,
                           planned[1][t] / 2.0));
        #(0.19 * half);
        if (tracking && 2 * int'(code2) + int'(half2) != used)
            fail($sformatf("transfer %0d: code2 moved after the correction", t));
        @(negedge clk);
        #(0.2);
        timeout2 = tracking && t >= 1 && t <= LAST && timeout_at[1][t];
        sign2 = timeout2 ? 1'b0 : residual_sign(1, used);
    end

    // SIGN-TO-CODE EDGES
    // Each code register takes its integrator's sign on the edge after it: code1 on falling edges,
    // code2 on rising edges, and never anywhere else once reset is released.
    always @(code1 or half1)
        if (rst_n && tracking && !(clk == 1'b0 && $realtime == fall_time))
            fail($sformatf("code1 changed to %0d.%0d off a falling edge", code1, 5 * half1));

    always @(code2 or half2)
        if (rst_n && tracking && !(clk == 1'b1 && $realtime == rise_time))
            fail($sformatf("code2 changed to %0d.%0d off a rising edge", code2, 5 * half2));

    // SEQUENCE OUTPUTS
    // Sampled in the middle of each high half. After a speed change the checks start with the
    // four waiting clocks (-3 to 0).
    always @(posedge clk) begin : sequence_outputs
        int t;
        bit want_short, want_cal, want_done, want_error;
        t = clock_now();
        #(0.5 * half_ns);
        if (tracking && clock_now() == t && t >= first_checked && t <= check_last) begin
            want_short = t == 1 || t == exit_clock;
            want_cal   = t <= exit_clock;
            want_done  = t >= exit_clock + 5;
            want_error = t >= error_clock;
            flag_checks++;
            if (short_int != want_short) fail($sformatf("clock %0d: short_int %b, model %b", t, short_int, want_short));
            if (t >= 1 && cal != want_cal) fail($sformatf("clock %0d: cal %b, model %b", t, cal, want_cal));
            if (cal_done != want_done) fail($sformatf("clock %0d: cal_done %b, model %b", t, cal_done, want_done));
            if (cal_error != want_error) fail($sformatf("clock %0d: cal_error %b, model %b", t, cal_error, want_error));
        end
    end

    // SCENARIO STEPS

    task automatic wait_edges(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic add_timeout(input int which, input int t);
        timeout_at[which][t] = 1'b1;
    endtask

    task automatic set_integrators(input real overshoot1, input real lsb1, input real overshoot2, input real lsb2);
        overshoot_mv[0] = overshoot1;
        lsb_mv[0] = lsb1;
        overshoot_mv[1] = overshoot2;
        lsb_mv[1] = lsb2;
        for (int i = 0; i < 2; i++)
            for (int t = 0; t <= LAST; t++) timeout_at[i][t] = 1'b0;
    endtask

    // Reset is released in a low half; the two synchroniser edges that follow lead to the entry.
    task automatic start_from_reset(input bit fast);
        tracking = 1'b0;
        rst_n = 1'b0;
        @(posedge clk);
        #(0.1);
        speed = fast;
        half_ns = fast ? 12.5 : 50.0;
        wait_edges(3);
        @(negedge clk);
        plan_calibration();
        entry_edge = edges + 2;
        first_checked = 1;
        check_last = LAST;
        rst_n = 1'b1;
        tracking = 1'b1;
    endtask

    // The speed pin and the clock change together just after a rising edge. The edge that
    // follows and the next one synchronise the pin, the third registers the change, and four
    // waiting clocks later the entry clock starts.
    task automatic change_speed(input bit fast, input real overshoot1, input real overshoot2);
        @(posedge clk);
        check_last = clock_now() - 1;
        first_checked = -3;
        set_integrators(overshoot1, 2.0, overshoot2, 2.0);
        #(0.1);
        speed = fast;
        half_ns = fast ? 12.5 : 50.0;
        wait_edges(2);
        #(0.1);
        plan_calibration();
        entry_edge = edges + 5;
        check_last = LAST;
    endtask

    // Runs until cal_done plus eight clocks, so that the frozen codes and flags are checked too.
    // A case whose model does not end as the case intends is a failure of the bench itself.
    task automatic finish_calibration(input bit want_error);
        if ((error_clock != NEVER) != want_error)
            fail($sformatf("the model's searches end %s cal_error, the case wants the opposite",
                           want_error ? "without" : "with"));
        if (exit_clock == NEVER) begin
            fail("the model's searches never end");
            return;
        end
        while (clock_now() < exit_clock + 12) @(posedge clk);
        if (!cal_done) fail("cal_done never rose");
    endtask

    // CASES

    int first_timeouts[] = '{5, 6, 26, 29, 30};
    int second_timeouts[] = '{3, 8, 25, 27};

    initial begin
        // Search from mid-code at the fast speed; the second code sits near 32 and reverses inside
        // the hold-off.
        scenario = "search, fast";
        set_integrators(87.3, 2.0, 64.1, 2.0);
        start_from_reset(1'b1);
        finish_calibration(1'b0);

        // The slow speed, the first code walking 22 steps up through the hold-off
        scenario = "search, slow";
        set_integrators(108.5, 2.0, 61.0, 2.1);
        start_from_reset(1'b0);
        finish_calibration(1'b0);

        // Timeouts hold the code, also in counted clocks and between reversals.
        scenario = "timeouts";
        set_integrators(95.2, 1.9, 70.7, 2.2);
        foreach (first_timeouts[k]) add_timeout(0, first_timeouts[k]);
        foreach (second_timeouts[k]) add_timeout(1, second_timeouts[k]);
        start_from_reset(1'b1);
        finish_calibration(1'b0);

        // A range too short for the first overshoot pins its code at 63 and raises cal_error.
        scenario = "pinned at 63";
        set_integrators(140.0, 2.0, 75.3, 2.0);
        add_timeout(0, 38);
        start_from_reset(1'b1);
        finish_calibration(1'b1);

        // A detector that trips early leaves a negative residual at every code: the second code
        // pins at 0.
        scenario = "pinned at 0";
        set_integrators(81.0, 2.0, -3.0, 2.0);
        start_from_reset(1'b0);
        finish_calibration(1'b1);

        // From a finished calibration at the fast speed to the slow one, which has less overshoot
        scenario = "restart after done";
        set_integrators(90.1, 2.0, 66.6, 2.0);
        start_from_reset(1'b1);
        finish_calibration(1'b0);
        change_speed(1'b0, 48.9, 37.3);
        finish_calibration(1'b0);

        // A speed change in the middle of a search, and one while the restart still waits
        scenario = "restart in search";
        set_integrators(52.2, 2.0, 41.4, 2.0);
        start_from_reset(1'b0);
        wait_edges(20);
        change_speed(1'b1, 99.5, 77.7);
        wait_edges(1);
        change_speed(1'b0, 47.5, 33.3);
        finish_calibration(1'b0);

        $display("checked %0d codes at their corrections and %0d clocks of flags", code_checks, flag_checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // WATCHDOG
    initial begin
        #(400000.0);
        fail("watchdog: the cases did not finish");
        $display("failures = %0d", failures);
        $fatal(1, "calibration_tb: watchdog");
    end

endmodule
