`timescale 1ns / 1ps

module converter_model (
    input  logic       clka,
    input  logic [3:0] trim,
    output logic [7:0] therm
);

    real lsb_base = 20.0;   // ps at trim 0
    real lsb_step = 1.0;    // ps per trim code
    real offset   = 0.0;    // code offset

    logic [3:0] settled_trim = 4'b1000;

    function automatic int code_of(input int code_trim);
        real value;
        value = 150.0 / (lsb_base + lsb_step * code_trim) + offset;
        if (value <= 0.0) return 0;
        if (value >= 8.0) return 8;
        return $rtoi(value);
    endfunction

    // The bias lags the trim by one frame, so each strobe converts with the
    // trim that was applied at the previous strobe.
    always @(posedge clka) begin
        #0.15;
        therm        <= 8'((9'd1 << code_of(int'(settled_trim))) - 9'd1);
        settled_trim <= trim;
    end

endmodule


module tdc_cal_tb;

    localparam real CLK_HALF = 10.0;
    localparam real FRAME    = 250.0;
    localparam real HIGH     = 100.0;
    localparam real SAMPLE_MIN = 60.0;   // clka fall to done, earliest
    localparam real SAMPLE_MAX = 100.0;  // clka fall to done, latest
    localparam int  TIMEOUT_FRAMES = 20;

    typedef enum {NORMAL, HELD_LOW, HELD_HIGH, SHORT_LOW} frame_mode_t;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       clka = 1'b0;
    logic [7:0] therm_single, therm_double;
    logic [3:0] trim_single, trim_double;
    logic       done_single, done_double;

    frame_mode_t frame_mode = NORMAL;
    int failures = 0;
    int checks = 0;
    bit [15:0] codes_seen = '0;

    // DEVICES UNDER TEST
    tdc_cal dut_single (
        .clk(clk), .rst_n(rst_n), .clka(clka), .therm(therm_single),
        .trim(trim_single), .done(done_single)
    );

    tdc_cal #(.DISCARD_FRAMES(2)) dut_double (
        .clk(clk), .rst_n(rst_n), .clka(clka), .therm(therm_double),
        .trim(trim_double), .done(done_double)
    );

    converter_model model_single (.clka(clka), .trim(trim_single), .therm(therm_single));
    converter_model model_double (.clka(clka), .trim(trim_double), .therm(therm_double));

    // CLOCKS
    // Clock edges fall at 10 ns modulo 20 ns and clka edges at 3 or 13 ns,
    // so the two never coincide.
    always #CLK_HALF clk = ~clk;

    initial begin
        #3.0;
        forever begin
            case (frame_mode)
                NORMAL:    begin clka = 1'b1; #HIGH; clka = 1'b0; #(FRAME - HIGH); end
                HELD_LOW:  begin clka = 1'b0; #FRAME; end
                HELD_HIGH: begin clka = 1'b1; #FRAME; end
                SHORT_LOW: begin clka = 1'b1; #HIGH; clka = 1'b0; #30.0; end
            endcase
        end
    end

    // DONE EDGES
    realtime done_single_time, done_double_time;

    always @(posedge done_single) done_single_time = $realtime;
    always @(posedge done_double) done_double_time = $realtime;

    // CHECK HELPERS
    task automatic check(input bit condition, input string message);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL %.1f ns: %s", $realtime, message);
        end
    endtask

    task automatic set_model(input real lsb_base, input real lsb_step, input real offset);
        model_single.lsb_base = lsb_base;
        model_single.lsb_step = lsb_step;
        model_single.offset   = offset;
        model_double.lsb_base = lsb_base;
        model_double.lsb_step = lsb_step;
        model_double.offset   = offset;
    endtask

    function automatic int expected_trim();
        int result = 0;
        for (int b = 3; b >= 0; b--) begin
            if (model_single.code_of(result | (1 << b)) >= 6) result = result | (1 << b);
        end
        return result;
    endfunction

    task automatic wait_frames(input int count);
        repeat (count) begin
            @(posedge clka);
        end
    endtask

    task automatic wait_done(input int frames);
        int cycles = 0;
        while (!(done_single && done_double) && cycles < frames * int'(FRAME / (2 * CLK_HALF))) begin
            @(negedge clk);
            cycles++;
        end
    endtask

    task automatic assert_reset(input string label);
        #1.7 rst_n = 1'b0;
        #0.1;
        check(trim_single === 4'b1000 && done_single === 1'b0,
              $sformatf("%s: single trim=%b done=%b after async reset", label, trim_single, done_single));
        check(trim_double === 4'b1000 && done_double === 1'b0,
              $sformatf("%s: double trim=%b done=%b after async reset", label, trim_double, done_double));
    endtask

    // Releases reset at the given phase after a clka rise and returns the
    // first rise that the FSM can count, the first one after the next clk edge.
    task automatic release_reset(input real phase, output realtime release_time,
                                 output realtime first_rise);
        @(posedge clka);
        #phase rst_n = 1'b1;
        release_time = $realtime;
        @(posedge clk);
        @(posedge clka);
        first_rise = $realtime;
    endtask

    // One full search from reset, then a frozen-trim check after done.
    task automatic run_search(input real lsb_base, input real lsb_step, input real offset,
                              input real phase);
        realtime release_time, first_rise, fall_single, fall_double;
        int expected;
        logic [3:0] final_single, final_double;

        assert_reset("search start");
        set_model(lsb_base, lsb_step, offset);
        expected = expected_trim();
        codes_seen[expected] = 1'b1;
        wait_frames(2);
        check(trim_single === 4'b1000 && done_single === 1'b0, "trim held in reset");
        done_single_time = 0;
        done_double_time = 0;

        release_reset(phase, release_time, first_rise);
        wait_done(TIMEOUT_FRAMES);

        check(trim_single === 4'(expected) && done_single === 1'b1,
              $sformatf("single: base %.3f step %.3f offset %.2f trim=%b done=%b expected %b",
                        lsb_base, lsb_step, offset, trim_single, done_single, 4'(expected)));
        check(trim_double === 4'(expected) && done_double === 1'b1,
              $sformatf("double: base %.3f step %.3f offset %.2f trim=%b done=%b expected %b",
                        lsb_base, lsb_step, offset, trim_double, done_double, 4'(expected)));

        fall_single = first_rise + 7 * FRAME + HIGH;
        fall_double = first_rise + 11 * FRAME + HIGH;
        check(done_single_time >= fall_single + SAMPLE_MIN && done_single_time <= fall_single + SAMPLE_MAX,
              $sformatf("single done at %.1f ns, window %.1f to %.1f ns", done_single_time,
                        fall_single + SAMPLE_MIN, fall_single + SAMPLE_MAX));
        check(done_double_time >= fall_double + SAMPLE_MIN && done_double_time <= fall_double + SAMPLE_MAX,
              $sformatf("double done at %.1f ns, window %.1f to %.1f ns", done_double_time,
                        fall_double + SAMPLE_MIN, fall_double + SAMPLE_MAX));
        check(done_single_time - release_time <= 9 * FRAME,
              $sformatf("single search took %.1f ns from release", done_single_time - release_time));
        check(done_double_time - release_time <= 13 * FRAME,
              $sformatf("double search took %.1f ns from release", done_double_time - release_time));

        final_single = trim_single;
        final_double = trim_double;
        set_model(1.0, 0.0, 0.0);
        repeat (4) begin
            wait_frames(1);
            check(trim_single === final_single && done_single === 1'b1, "single trim frozen, all ones");
            check(trim_double === final_double && done_double === 1'b1, "double trim frozen, all ones");
        end
        set_model(1000.0, 0.0, 0.0);
        repeat (4) begin
            wait_frames(1);
            check(trim_single === final_single && done_single === 1'b1, "single trim frozen, all zeros");
            check(trim_double === final_double && done_double === 1'b1, "double trim frozen, all zeros");
        end
    endtask

    // WATCHDOG
    localparam real TIME_LIMIT = 400000.0;

    initial begin
        #TIME_LIMIT;
        failures++;
        $display("FAIL stimulus did not finish within %.0f ns", TIME_LIMIT);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // STIMULUS
    real phases[8] = '{1.0, 8.0, 49.0, 97.0, 101.0, 150.0, 171.0, 246.0};

    initial begin
        int case_index;
        realtime release_time, first_rise;
        logic [3:0] before_reset;

        case_index = 0;
        #(4 * FRAME);

        // SEARCH SWEEP
        for (int target = 0; target < 16; target++) begin
            run_search(25.0 - 1.5 * (target + 0.5), 1.5, 0.0, phases[case_index % 8]);
            case_index++;
            run_search(150.0 / 5.6 - (target + 0.5), 1.0, 0.4, phases[case_index % 8]);
            case_index++;
        end
        run_search(40.0, 1.0, 0.0, phases[case_index++ % 8]);
        run_search(2.0, 1.0, 0.0, phases[case_index++ % 8]);
        run_search(24.0, 0.2, -0.3, phases[case_index++ % 8]);
        check(codes_seen === 16'hffff, $sformatf("final codes covered %b", codes_seen));

        // RESET DURING THE SEARCH
        assert_reset("mid-search setup");
        set_model(25.0 - 1.5 * 5.5, 1.5, 0.0);
        release_reset(49.0, release_time, first_rise);
        wait_frames(4);
        #(HIGH + 80.0);
        before_reset = trim_single;
        check(before_reset !== 4'b1000 && done_single === 1'b0,
              $sformatf("search under way before reset, trim=%b", before_reset));
        assert_reset("mid-search");
        wait_frames(3);
        check(trim_single === 4'b1000 && trim_double === 4'b1000 && !done_single && !done_double,
              "trim held during reset");
        release_reset(17.0, release_time, first_rise);
        wait_done(TIMEOUT_FRAMES);
        check(trim_single === 4'd5 && trim_double === 4'd5 && done_single && done_double,
              $sformatf("search after mid-search reset, trim=%b/%b", trim_single, trim_double));

        assert_reset("after done");

        // MISSING AND SHORT FRAMES
        frame_mode = HELD_LOW;
        #(2 * FRAME + 1.0) rst_n = 1'b1;
        #(TIMEOUT_FRAMES * FRAME);
        check(trim_single === 4'b1000 && trim_double === 4'b1000 && !done_single && !done_double,
              "no frames with clka low");

        frame_mode = HELD_HIGH;
        #(TIMEOUT_FRAMES * FRAME);
        check(trim_single === 4'b1000 && trim_double === 4'b1000 && !done_single && !done_double,
              "no frames with clka high");

        frame_mode = SHORT_LOW;
        #(TIMEOUT_FRAMES * FRAME);
        check(trim_single === 4'b1000 && trim_double === 4'b1000 && !done_single && !done_double,
              "no frames with a short low phase");

        frame_mode = NORMAL;
        wait_done(TIMEOUT_FRAMES);
        check(trim_single === 4'd5 && trim_double === 4'd5 && done_single && done_double,
              $sformatf("search after frames resume, trim=%b/%b", trim_single, trim_double));

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
