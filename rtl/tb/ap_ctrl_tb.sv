// ----------------------------------------------------------------------------
// ap_ctrl_tb.sv  self-checking bench of ap_ctrl on a behavioural channel
// ----------------------------------------------------------------------------
`timescale 1us / 1us
`default_nettype none

module ap_ctrl_tb;

    localparam int  TICK_US     = 1000;
    localparam int  DECIDE_US   = 100;
    localparam int  MCU_US      = 217;
    localparam int  SAR_BITS    = 8;
    localparam int  MAX_WINDOWS = 14;
    localparam int  TRIAL_TICKS = 403;
    localparam real STEP_MV     = 4.9;
    localparam real WINDOW      = 400.0;

    localparam int START  = 0;
    localparam int TRIM   = 1;
    localparam int SAMPLE = 2;

    logic       clk    = 1'b0;
    logic       rst_n  = 1'b0;
    logic       start  = 1'b0;
    logic       trim   = 1'b0;
    logic       sample = 1'b0;
    logic       cmp    = 1'b0;
    logic       zero, cal, strobe, busy, done, sign, trim_error;
    logic [7:0] code;

    ap_ctrl dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .start      (start),
        .trim       (trim),
        .sample     (sample),
        .cmp        (cmp),
        .zero       (zero),
        .cal        (cal),
        .strobe     (strobe),
        .code       (code),
        .busy       (busy),
        .done       (done),
        .sign       (sign),
        .trim_error (trim_error)
    );

    always #(TICK_US / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // Behavioural channel
    // ------------------------------------------------------------------------
    // The integrated output grows by STEP_MV x (code - 128 - offset) over a
    // window, plus the input while cal is released. Offsets and inputs are in
    // codes. The comparator decides 100 us after its strobe edge, against its
    // own offset, and holds the decision.
    real offset_codes   = 0.0;
    real input_codes    = 0.0;
    real comparator_mv  = 0.0;
    real drift_codes    = 0.0;
    real output_mv      = 0.0;
    int  strobe_count   = 0;

    always @(negedge clk) begin
        if (zero)
            output_mv = 0.0;
        else
            output_mv = output_mv + STEP_MV / WINDOW
                        * ($itor(code) - 128.0 - offset_codes + (cal ? 0.0 : input_codes));
    end

    // The SAR ends just below a fixed trip point, so a downward scan is made
    // by moving the offset after the last SAR window, as slow drift can.
    always @(posedge strobe) begin
        strobe_count = strobe_count + 1;
        #(DECIDE_US);
        cmp = output_mv > comparator_mv;
        if (strobe_count == SAR_BITS)
            offset_codes = offset_codes + drift_codes;
    end

    // ------------------------------------------------------------------------
    // Observers
    // ------------------------------------------------------------------------
    int  zero_ticks      = 0;
    int  integrate_ticks = 0;
    int  strobe_ticks    = 0;
    int  busy_rises      = 0;
    int  cal_released    = 0;
    bit  in_trim         = 1'b0;

    always @(negedge clk) begin
        if (zero && busy)
            zero_ticks = zero_ticks + 1;
        if (!zero && !cal)
            integrate_ticks = integrate_ticks + 1;
        if (strobe)
            strobe_ticks = strobe_ticks + 1;
        if (in_trim && !cal)
            cal_released = cal_released + 1;
    end

    always @(posedge busy) busy_rises = busy_rises + 1;

    task automatic clear_counts();
        zero_ticks      = 0;
        integrate_ticks = 0;
        strobe_ticks    = 0;
        busy_rises      = 0;
        cal_released    = 0;
        strobe_count    = 0;
    endtask

    // ------------------------------------------------------------------------
    // MCU side
    // ------------------------------------------------------------------------
    int failures = 0;
    int checks   = 0;

    task automatic check(input string name, input bit ok, input string detail);
        checks = checks + 1;
        if (ok) begin
            $display("PASS  %s", name);
        end else begin
            failures = failures + 1;
            $display("FAIL  %s  (%s)", name, detail);
        end
    endtask

    task automatic ticks(input int count);
        repeat (count) @(negedge clk);
    endtask

    // A request rises off the tick grid, as from the MCU's own clock.
    task automatic raise(input int line);
        @(negedge clk);
        #(MCU_US);
        case (line)
            START:   start  = 1'b1;
            TRIM:    trim   = 1'b1;
            default: sample = 1'b1;
        endcase
    endtask

    task automatic lower_all();
        start  = 1'b0;
        trim   = 1'b0;
        sample = 1'b0;
    endtask

    // Raised for the two ticks that the interface asks for.
    task automatic request(input int line);
        raise(line);
        #(2 * TICK_US);
        lower_all();
    endtask

    task automatic wait_idle(input int limit, output bit timed_out);
        int count = 0;
        while (busy && count < limit) begin
            @(negedge clk);
            count = count + 1;
        end
        timed_out = busy;
    endtask

    // ------------------------------------------------------------------------
    // Trim cases
    // ------------------------------------------------------------------------
    task automatic trim_case(input string name, input real offset, input real comparator,
                             input real drift, input bit expect_error, input int expect_code);
        bit    timed_out;
        string detail;

        offset_codes  = offset;
        comparator_mv = comparator;
        drift_codes   = drift;
        input_codes   = 0.0;
        clear_counts();

        in_trim = 1'b1;
        request(TRIM);
        ticks(2);
        wait_idle((MAX_WINDOWS + 1) * TRIAL_TICKS, timed_out);
        in_trim = 1'b0;

        detail = $sformatf("code %0d error %0b done %0b zero %0b cal %0b, %0d windows, cal released %0d ticks",
                           code, trim_error, done, zero, cal, strobe_count, cal_released);
        if (timed_out)
            detail = {detail, ", timed out"};
        check(name, !timed_out && done && zero && cal && cal_released == 0
                    && strobe_count <= MAX_WINDOWS && trim_error == expect_error
                    && (expect_error || code == 8'(expect_code)), detail);
    endtask

    // ------------------------------------------------------------------------
    // Window, hold and sample cases
    // ------------------------------------------------------------------------
    // The offset matches the code, so the output holds still after the window.
    task automatic window(input real input_value, output bit timed_out);
        offset_codes = $itor(code) - 128.0;
        input_codes  = input_value;
        clear_counts();
        request(START);
        ticks(2);
        wait_idle(500, timed_out);
    endtask

    task automatic sample_case(input string name, input real input_value, input bit expect_sign);
        bit    timed_out;
        bit    zero_rose = 1'b0;
        real   held;

        window(input_value, timed_out);
        held = output_mv;
        clear_counts();
        request(SAMPLE);
        repeat (6) begin
            @(negedge clk);
            zero_rose |= zero;
        end
        check(name, !timed_out && strobe_ticks == 1 && sign == expect_sign && !zero_rose
                    && !busy && done && output_mv == held,
              $sformatf("strobe ticks %0d sign %0b zero rose %0b, held %.2f mV now %.2f mV",
                        strobe_ticks, sign, zero_rose, held, output_mv));
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------
    initial begin
        bit    timed_out;
        bit    zero_rose;
        bit    busy_early;
        bit    busy_before;
        int    count;
        int    code_before;

        // reset
        ticks(3);
        #(MCU_US);
        rst_n = 1'b1;
        ticks(4);

        // one window and its hold
        window(10.0, timed_out);
        check("window_2_zero_400_integrate", !timed_out && zero_ticks == 2 && integrate_ticks == 400
                                             && done && cal && !zero && busy_rises == 1,
              $sformatf("zero %0d ticks, integrate %0d ticks, done %0b cal %0b zero %0b",
                        zero_ticks, integrate_ticks, done, cal, zero));

        zero_rose = 1'b0;
        repeat (2000) begin
            @(negedge clk);
            zero_rose |= zero | !cal | busy;
        end
        raise(START);
        count = 0;
        while (!zero && count < 5) begin
            @(negedge clk);
            count = count + 1;
        end
        lower_all();
        check("hold_zero_low_until_start", !zero_rose && zero && count <= 3,
              $sformatf("zero, cal or busy moved in hold %0b, zero after start %0b in %0d ticks",
                        zero_rose, zero, count));
        wait_idle(500, timed_out);

        // request timing: acted on at the third tick edge after it rises
        ticks(4);
        raise(START);
        ticks(2);
        busy_early = busy;
        ticks(1);
        check("start_taken_third_tick", !busy_early && busy,
              $sformatf("busy %0b after 2 ticks, %0b after 3", busy_early, busy));
        lower_all();
        wait_idle(500, timed_out);

        // sample in hold
        sample_case("sample_in_hold_positive", 10.0, 1'b1);
        sample_case("sample_in_hold_negative", -10.0, 1'b0);

        // a request held high acts once
        clear_counts();
        offset_codes = $itor(code) - 128.0;
        raise(START);
        ticks(1000);
        lower_all();
        check("held_start_acts_once", busy_rises == 1 && integrate_ticks == 400 && !busy && !zero,
              $sformatf("%0d windows started, %0d ticks integrated", busy_rises, integrate_ticks));

        // requests while busy
        clear_counts();
        request(START);
        ticks(100);
        request(TRIM);
        ticks(100);
        request(START);
        wait_idle(500, timed_out);
        ticks(10);
        check("start_and_trim_dropped_in_window", !timed_out && busy_rises == 1
                                                  && integrate_ticks == 400 && strobe_ticks == 0
                                                  && !busy && !zero,
              $sformatf("%0d busy rises, %0d ticks integrated, %0d strobe ticks",
                        busy_rises, integrate_ticks, strobe_ticks));

        offset_codes  = 10.1;
        comparator_mv = 0.0;
        drift_codes   = 0.0;
        clear_counts();
        in_trim = 1'b1;
        request(TRIM);
        ticks(100);
        request(START);
        request(SAMPLE);
        ticks(10);
        count = strobe_ticks;
        wait_idle((MAX_WINDOWS + 1) * TRIAL_TICKS, timed_out);
        ticks(10);
        in_trim = 1'b0;
        check("start_and_sample_dropped_in_trim", !timed_out && count == 0 && busy_rises == 1
                                                  && code == 8'd138 && zero && cal && !busy,
              $sformatf("%0d strobe ticks before the first window ended, %0d busy rises, code %0d",
                        count, busy_rises, code));

        // trim and start together: the trim runs
        clear_counts();
        offset_codes = 10.1;
        @(negedge clk);
        #(MCU_US);
        start = 1'b1;
        trim  = 1'b1;
        ticks(2);
        lower_all();
        in_trim = 1'b1;
        ticks(2);
        wait_idle((MAX_WINDOWS + 1) * TRIAL_TICKS, timed_out);
        in_trim = 1'b0;
        check("trim_wins_over_start", !timed_out && cal_released == 0 && strobe_count > SAR_BITS
                                      && code == 8'd138,
              $sformatf("cal released %0d ticks, %0d windows, code %0d",
                        cal_released, strobe_count, code));

        // nearest code, both scan directions, trip 0.1 and 0.9 of a step past a code
        trim_case("trim_up_trip_0p1",                    10.1,  0.0,  0.0, 1'b0, 138);
        trim_case("trim_up_trip_0p9",                    10.9,  0.0,  0.0, 1'b0, 139);
        trim_case("trim_down_trip_0p1",                 -20.4,  0.0, -2.5, 1'b0, 105);
        trim_case("trim_down_trip_0p9",                 -20.4,  0.0, -1.7, 1'b0, 106);

        // comparator offsets: the search keeps the code nearest the trip point
        trim_case("trim_comparator_plus_2mv",            10.3,  2.0,  0.0, 1'b0, 139);
        trim_case("trim_comparator_minus_2mv",           10.7, -2.0,  0.0, 1'b0, 138);

        // ends of the range and the four-step scan
        trim_case("trim_error_top",                     130.0,  0.0,  0.0, 1'b1, 0);
        trim_case("trim_error_bottom",                 -130.0,  0.0,  0.0, 1'b1, 0);
        trim_case("trim_change_on_fourth_step_up",       10.4,  0.0,  3.2, 1'b0, 142);
        trim_case("trim_error_four_steps_up",            10.4,  0.0,  4.3, 1'b1, 0);
        trim_case("trim_error_four_steps_down",         -20.4,  0.0, -5.0, 1'b1, 0);
        trim_case("trim_top_code_kept",                 126.8,  0.0,  0.0, 1'b0, 255);
        trim_case("trim_bottom_code_kept",             -127.8,  0.0,  0.0, 1'b0, 0);

        // reset during a trim takes effect at once
        offset_codes = 10.1;
        drift_codes  = 0.0;
        request(TRIM);
        ticks(3 * TRIAL_TICKS);
        code_before = code;
        busy_before = busy;
        #(MCU_US);
        rst_n = 1'b0;
        #1;
        check("reset_in_trim_to_idle_at_once",
              busy_before && code_before != 128 && zero && cal && !strobe && !busy && !done
              && code == 8'd128 && !trim_error && !sign,
              $sformatf("zero %0b cal %0b strobe %0b busy %0b done %0b sign %0b code %0d (was %0d)",
                        zero, cal, strobe, busy, done, sign, code, code_before));
        ticks(2);

        // a request already high at release acts once
        clear_counts();
        sample = 1'b1;
        ticks(1);
        #(MCU_US);
        rst_n = 1'b1;
        ticks(8);
        sample = 1'b0;
        check("sample_high_at_release_acts_once", strobe_ticks == 1 && !busy && zero,
              $sformatf("%0d strobe ticks", strobe_ticks));

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

`default_nettype wire
