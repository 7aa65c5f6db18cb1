`timescale 1ns / 1ps

module converter_model (
    input  logic       clka,
    input  logic [3:0] trim,
    output logic [7:0] therm
);

    real lsb_base = 20.0;   // ps at trim 0
    real lsb_step = 1.0;    // ps per trim code
    real offset   = 0.0;    // code offset
    real settle   = 880.0;  // ns a trim must be held before the bias follows it

    logic [3:0] settled_trim = 4'b1000;
    realtime    moved_at = 0;

    function automatic int code_of(input int code_trim);
        real value;
        value = 150.0 / (lsb_base + lsb_step * code_trim) + offset;
        if (value <= 0.0) return 0;
        if (value >= 8.0) return 8;
        return $rtoi(value);
    endfunction

    always @(trim) moved_at = $realtime;

    // A conversion sees a new trim only once the bias has had time to settle,
    // and until then the trim that it last settled on.
    always @(posedge clka) begin
        #0.15;
        if ($realtime - moved_at >= settle) settled_trim = trim;
        therm <= 8'((9'd1 << code_of(int'(settled_trim))) - 9'd1);
    end

endmodule


module tdc_cal_tb;

    localparam real CLK_HALF   = 10.0;
    localparam real HIGH       = 50.0;
    localparam real SAMPLE_MIN = 60.0;   // clka fall to a decision, earliest
    localparam real SAMPLE_MAX = 100.0;  // clka fall to a decision, latest
    localparam real RESET_LOW  = 1000.0; // rst_n low before a search, so the model's bias settles at 1000
    localparam int  TIMEOUT_FRAMES = 40;
    localparam int  SHORT_SETTLE = 47;   // the default
    localparam int  LONG_SETTLE  = 75;

    typedef enum {NORMAL, HELD_LOW, HELD_HIGH, SHORT_LOW} frame_mode_t;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       clka = 1'b0;
    logic [7:0] therm_short, therm_long;
    logic [3:0] trim_short, trim_long;
    logic       done_short, done_long;

    real         frame = 550.0;
    frame_mode_t frame_mode = NORMAL;
    int failures = 0;
    int checks = 0;
    bit [15:0] codes_seen = '0;

    // DEVICES UNDER TEST
    tdc_cal dut_short (
        .clk(clk), .rst_n(rst_n), .clka(clka), .therm(therm_short),
        .trim(trim_short), .done(done_short)
    );

    tdc_cal #(.SETTLE_CYCLES(LONG_SETTLE)) dut_long (
        .clk(clk), .rst_n(rst_n), .clka(clka), .therm(therm_long),
        .trim(trim_long), .done(done_long)
    );

    converter_model model_short (.clka(clka), .trim(trim_short), .therm(therm_short));
    converter_model model_long (.clka(clka), .trim(trim_long), .therm(therm_long));

    // CLOCKS
    // Clock edges fall at 10 ns modulo 20 ns and clka edges at 3 or 13 ns,
    // so the two never coincide.
    always #CLK_HALF clk = ~clk;

    initial begin
        #3.0;
        forever begin
            case (frame_mode)
                NORMAL:    begin clka = 1'b1; #HIGH; clka = 1'b0; #(frame - HIGH); end
                HELD_LOW:  begin clka = 1'b0; #frame; end
                HELD_HIGH: begin clka = 1'b1; #frame; end
                SHORT_LOW: begin clka = 1'b1; #HIGH; clka = 1'b0; #30.0; end
            endcase
        end
    end

    // CHECK HELPERS
    task automatic check(input bit condition, input string message);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL %.1f ns: %s", $realtime, message);
        end
    endtask

    // SETTLING RULE
    realtime done_short_time, done_long_time;

    settle_watch #(.SETTLE_CYCLES(SHORT_SETTLE)) watch_short (
        .clk(clk), .rst_n(rst_n), .clka(clka), .trim(trim_short), .done(done_short)
    );

    settle_watch #(.SETTLE_CYCLES(LONG_SETTLE)) watch_long (
        .clk(clk), .rst_n(rst_n), .clka(clka), .trim(trim_long), .done(done_long)
    );

    assign done_short_time = watch_short.done_time;
    assign done_long_time = watch_long.done_time;

    task automatic set_model(input real lsb_base, input real lsb_step, input real offset);
        model_short.lsb_base = lsb_base;
        model_short.lsb_step = lsb_step;
        model_short.offset   = offset;
        model_long.lsb_base  = lsb_base;
        model_long.lsb_step  = lsb_step;
        model_long.offset    = offset;
    endtask

    function automatic int expected_trim();
        int result = 0;
        for (int b = 3; b >= 0; b--) begin
            if (model_short.code_of(result | (1 << b)) >= 6) result = result | (1 << b);
        end
        return result;
    endfunction

    // Frames from one decision to the next at the current frame period. The
    // earliest and the latest case must agree, or the frame period sits on
    // the boundary of the rule and the stimulus is wrong.
    function automatic int frames_per_bit(input int settle_cycles);
        int earliest, latest;
        earliest = 1;
        while (earliest * frame - HIGH - SAMPLE_MIN < 20.0 * settle_cycles - 40.0) earliest++;
        latest = 1;
        while (latest * frame - HIGH - SAMPLE_MAX < 20.0 * settle_cycles - 20.0) latest++;
        if (earliest != latest) begin
            failures++;
            $display("FAIL frame period %.1f ns lies on the settling boundary of %0d cycles",
                     frame, settle_cycles);
        end
        return latest;
    endfunction

    task automatic wait_frames(input int count);
        repeat (count) begin
            @(posedge clka);
        end
    endtask

    task automatic wait_done(input int frames);
        int cycles = 0;
        while (!(done_short && done_long) && cycles < frames * int'(frame / (2 * CLK_HALF))) begin
            @(negedge clk);
            cycles++;
        end
    endtask

    task automatic assert_reset(input string label);
        #1.7 rst_n = 1'b0;
        #0.1;
        check(trim_short === 4'b1000 && done_short === 1'b0,
              $sformatf("%s: short trim=%b done=%b after async reset", label, trim_short, done_short));
        check(trim_long === 4'b1000 && done_long === 1'b0,
              $sformatf("%s: long trim=%b done=%b after async reset", label, trim_long, done_long));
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
        realtime release_time, first_rise, fall_short, fall_long;
        int expected, short_frames, long_frames;
        logic [3:0] final_short, final_long;

        assert_reset("search start");
        set_model(lsb_base, lsb_step, offset);
        expected = expected_trim();
        codes_seen[expected] = 1'b1;
        #RESET_LOW;
        check(trim_short === 4'b1000 && done_short === 1'b0, "trim held in reset");
        short_frames = frames_per_bit(SHORT_SETTLE);
        long_frames = frames_per_bit(LONG_SETTLE);

        release_reset(phase, release_time, first_rise);
        wait_done(TIMEOUT_FRAMES);

        check(trim_short === 4'(expected) && done_short === 1'b1,
              $sformatf("short: frame %.0f base %.3f step %.3f offset %.2f trim=%b done=%b expected %b",
                        frame, lsb_base, lsb_step, offset, trim_short, done_short, 4'(expected)));
        check(trim_long === 4'(expected) && done_long === 1'b1,
              $sformatf("long: frame %.0f base %.3f step %.3f offset %.2f trim=%b done=%b expected %b",
                        frame, lsb_base, lsb_step, offset, trim_long, done_long, 4'(expected)));

        // The first whole frame decides the top bit, and each later bit waits
        // out the settling.
        fall_short = first_rise + 3 * short_frames * frame + HIGH;
        fall_long = first_rise + 3 * long_frames * frame + HIGH;
        check(done_short_time >= fall_short + SAMPLE_MIN && done_short_time <= fall_short + SAMPLE_MAX,
              $sformatf("short done at %.1f ns, window %.1f to %.1f ns", done_short_time,
                        fall_short + SAMPLE_MIN, fall_short + SAMPLE_MAX));
        check(done_long_time >= fall_long + SAMPLE_MIN && done_long_time <= fall_long + SAMPLE_MAX,
              $sformatf("long done at %.1f ns, window %.1f to %.1f ns", done_long_time,
                        fall_long + SAMPLE_MIN, fall_long + SAMPLE_MAX));

        final_short = trim_short;
        final_long = trim_long;
        set_model(1.0, 0.0, 0.0);
        repeat (4) begin
            wait_frames(1);
            check(trim_short === final_short && done_short === 1'b1, "short trim frozen, all ones");
            check(trim_long === final_long && done_long === 1'b1, "long trim frozen, all ones");
        end
        set_model(1000.0, 0.0, 0.0);
        repeat (4) begin
            wait_frames(1);
            check(trim_short === final_short && done_short === 1'b1, "short trim frozen, all zeros");
            check(trim_long === final_long && done_long === 1'b1, "long trim frozen, all zeros");
        end
    endtask

    // WATCHDOG
    localparam real TIME_LIMIT = 3000000.0;

    initial begin
        #TIME_LIMIT;
        failures++;
        $display("FAIL stimulus did not finish within %.0f ns", TIME_LIMIT);
        $display("checks = %0d", checks + watch_short.checks + watch_long.checks);
        $display("failures = %0d", failures + watch_short.failures + watch_long.failures);
        $finish;
    end

    // STIMULUS
    real phases[8] = '{1.0, 8.0, 49.0, 97.0, 101.0, 150.0, 171.0, 246.0};

    initial begin
        int case_index;
        realtime release_time, first_rise;
        logic [3:0] before_reset;

        case_index = 0;
        #(4 * frame);

        // SEARCH SWEEP
        // Every landing code at the datasheet's frame period, and a few at a
        // faster one, at which more frames are discarded.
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

        frame = 250.0;
        for (int target = 0; target < 16; target += 5) begin
            run_search(25.0 - 1.5 * (target + 0.5), 1.5, 0.0, phases[case_index % 8]);
            case_index++;
        end
        frame = 550.0;

        // RESET DURING THE SEARCH
        assert_reset("mid-search setup");
        set_model(25.0 - 1.5 * 5.5, 1.5, 0.0);
        #RESET_LOW;
        release_reset(49.0, release_time, first_rise);
        wait_frames(2);
        #(HIGH + 80.0);
        before_reset = trim_short;
        check(before_reset !== 4'b1000 && done_short === 1'b0,
              $sformatf("search under way before reset, trim=%b", before_reset));
        assert_reset("mid-search");
        wait_frames(3);
        check(trim_short === 4'b1000 && trim_long === 4'b1000 && !done_short && !done_long,
              "trim held during reset");
        release_reset(17.0, release_time, first_rise);
        wait_done(TIMEOUT_FRAMES);
        check(trim_short === 4'd5 && trim_long === 4'd5 && done_short && done_long,
              $sformatf("search after mid-search reset, trim=%b/%b", trim_short, trim_long));

        assert_reset("after done");

        // MISSING AND SHORT FRAMES
        frame_mode = HELD_LOW;
        #(2 * frame + 1.0) rst_n = 1'b1;
        #(TIMEOUT_FRAMES * frame);
        check(trim_short === 4'b1000 && trim_long === 4'b1000 && !done_short && !done_long,
              "no frames with clka low");

        frame_mode = HELD_HIGH;
        #(TIMEOUT_FRAMES * frame);
        check(trim_short === 4'b1000 && trim_long === 4'b1000 && !done_short && !done_long,
              "no frames with clka high");

        frame_mode = SHORT_LOW;
        #(TIMEOUT_FRAMES * frame);
        check(trim_short === 4'b1000 && trim_long === 4'b1000 && !done_short && !done_long,
              "no frames with a short low phase");

        frame_mode = NORMAL;
        wait_done(TIMEOUT_FRAMES);
        check(trim_short === 4'd5 && trim_long === 4'd5 && done_short && done_long,
              $sformatf("search after frames resume, trim=%b/%b", trim_short, trim_long));

        $display("checks = %0d", checks + watch_short.checks + watch_long.checks);
        $display("failures = %0d", failures + watch_short.failures + watch_long.failures);
        $finish;
    end

endmodule


// Each decision after the first must be taken on a frame whose clka rose at
// least 20 * SETTLE_CYCLES - 40 ns after the trim last moved. A decision shows
// as a trim move or as done rising, on the clk edge that samples the frame,
// and that frame is the last one to have risen.
module settle_watch #(
    parameter int SETTLE_CYCLES = 47
) (
    input logic       clk,
    input logic       rst_n,
    input logic       clka,
    input logic [3:0] trim,
    input logic       done
);

    int      checks = 0;
    int      failures = 0;
    int      decisions = 0;
    realtime done_time = 0;
    realtime last_rise = 0;
    realtime moved_at = 0;
    logic [3:0] trim_before;
    logic       done_before;

    always @(posedge clka) last_rise = $realtime;

    always @(posedge rst_n) begin
        decisions = 0;
        done_time = 0;
    end

    always @(posedge clk) begin
        trim_before = trim;
        done_before = done;
        #1;
        if (rst_n && (trim !== trim_before || (done === 1'b1 && done_before !== 1'b1))) begin
            if (decisions > 0) begin
                checks++;
                if (last_rise - moved_at < 20.0 * SETTLE_CYCLES - 40.0) begin
                    failures++;
                    $display("FAIL %.1f ns: settle %0d, decision on a frame %.1f ns after the trim moved",
                             $realtime, SETTLE_CYCLES, last_rise - moved_at);
                end
            end
            decisions++;
            moved_at = $realtime - 1;
            if (done === 1'b1 && done_before !== 1'b1) begin
                done_time = $realtime - 1;
                checks++;
                if (decisions != 4) begin
                    failures++;
                    $display("FAIL %.1f ns: settle %0d, done after %0d decisions",
                             $realtime, SETTLE_CYCLES, decisions);
                end
            end
        end
    end

endmodule
