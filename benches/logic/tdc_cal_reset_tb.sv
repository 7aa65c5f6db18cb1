`timescale 1ns / 1ps

module tdc_cal_reset_tb;

    logic       clk;
    logic       rst_n;
    logic       clka;
    logic [7:0] therm;
    logic [3:0] trim;
    logic       done;
    logic [3:0] code;

    int unknowns = 0;
    int checks = 0;

    tdc_cal dut (
        .clk(clk), .rst_n(rst_n), .clka(clka), .therm(therm),
        .trim(trim), .done(done)
    );

    tdc_encode encoder (.therm(therm), .code(code));

    task automatic check_outputs(input string label);
        int bad;
        bad = 0;
        for (int i = 0; i < 4; i++) if ($isunknown(trim[i])) bad++;
        if ($isunknown(done)) bad++;

        // The encoder holds no state, so its code is judged once therm is known.
        if (!$isunknown(therm)) for (int i = 0; i < 4; i++) if ($isunknown(code[i])) bad++;
        checks++;
        if (bad != 0) $display("UNKNOWN %0t ns %s: trim=%b done=%b code=%b", $realtime, label, trim, done, code);
        unknowns += bad;
    endtask

    task automatic clock_cycles(input int count, input string label);
        repeat (count) begin
            #10 clk = 1'b1;
            #10 clk = 1'b0;
            check_outputs(label);
        end
    endtask

    initial begin
        clk   = 1'bx;
        rst_n = 1'bx;
        clka  = 1'bx;
        therm = 8'bx;

        // RESET WITH UNKNOWN INPUTS
        #5 rst_n = 1'b0;
        #1 check_outputs("reset with clk unknown");
        clk = 1'b0;
        clock_cycles(8, "reset with inputs unknown");
        therm = 8'bz;
        clock_cycles(4, "reset with therm floating");

        // RELEASE WITH UNKNOWN INPUTS
        therm = 8'bx;
        #3 rst_n = 1'b1;
        clock_cycles(40, "released with inputs unknown");

        // SEARCH WITH KNOWN INPUTS
        #3 rst_n = 1'b0;
        #1 check_outputs("second reset");
        rst_n = 1'b1;
        clka = 1'b0;
        therm = 8'b0011_1111;
        repeat (10) begin
            clka = 1'b1;
            clock_cycles(5, "search high phase");
            clka = 1'b0;
            clock_cycles(25, "search low phase");
        end
        if (done !== 1'b1) begin
            unknowns++;
            $display("UNKNOWN search did not finish: trim=%b done=%b", trim, done);
        end

        $display("checks = %0d", checks);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
