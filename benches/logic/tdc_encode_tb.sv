`timescale 1ns / 1ps

module tdc_encode_tb;

    logic [7:0] therm;
    logic [3:0] code;

    int failures = 0;
    int checks = 0;

    tdc_encode dut (.therm(therm), .code(code));

    function automatic logic [7:0] thermometer(input int count);
        return 8'((9'd1 << count) - 9'd1);
    endfunction

    function automatic int ones(input logic [7:0] word);
        int count = 0;
        for (int i = 0; i < 8; i++) count += int'(word[i]);
        return count;
    endfunction

    task automatic expect_code(input logic [7:0] word, input int low, input int high, input string label);
        therm = word;
        #1;
        checks++;
        if ($isunknown(code) || int'(code) < low || int'(code) > high) begin
            failures++;
            $display("FAIL %s: therm=%b code=%b, expected %0d to %0d", label, word, code, low, high);
        end
    endtask

    initial begin
        // CLEAN CODES
        for (int count = 0; count <= 8; count++)
            expect_code(thermometer(count), count, count, "clean code");

        // ONE BUBBLE NEXT TO THE EDGE
        // A stage cut part-way and resolved high beyond the edge, or low just
        // below it, must read within one code of the edge.
        for (int count = 1; count <= 6; count++) begin
            expect_code(thermometer(count) | 8'(1 << (count + 1)), count, count + 1, "one above the edge");
            expect_code(thermometer(count + 1) & ~8'(1 << (count - 1)), count, count + 1, "one below the edge");
        end

        // EVERY WORD
        for (int word = 0; word < 256; word++)
            expect_code(8'(word), ones(8'(word)), ones(8'(word)), "ones count");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
