// Test-mode decoder testbench

`timescale 1ns / 1ps

module bb_testdec_tb;

    logic t0;
    logic t1;
    logic sel_vref;
    logic sel_vref_n;
    logic sel_cm1;
    logic sel_cm1_n;
    logic sel_cm2;
    logic sel_cm2_n;

    int checks = 0;
    int failures = 0;

    bb_testdec dut (
        .t0(t0),
        .t1(t1),
        .sel_vref(sel_vref),
        .sel_vref_n(sel_vref_n),
        .sel_cm1(sel_cm1),
        .sel_cm1_n(sel_cm1_n),
        .sel_cm2(sel_cm2),
        .sel_cm2_n(sel_cm2_n)
    );

    task automatic check(input string name, input logic actual, input logic expected, input logic [1:0] code);
        checks++;
        if (actual !== expected) begin
            failures++;
            $display("FAIL code %b: %s = %b, expected %b", code, name, actual, expected);
        end
    endtask

    // compare every select and complement with the code table
    task automatic check_code(input logic [1:0] code);
        logic [2:0] expected;
        logic [2:0] selects;
        case (code)
            2'b00: expected = 3'b000;
            2'b01: expected = 3'b001;
            2'b10: expected = 3'b010;
            2'b11: expected = 3'b100;
        endcase
        selects = {sel_cm2, sel_cm1, sel_vref};
        check("sel_vref", sel_vref, expected[0], code);
        check("sel_cm1", sel_cm1, expected[1], code);
        check("sel_cm2", sel_cm2, expected[2], code);
        check("sel_vref_n", sel_vref_n, ~expected[0], code);
        check("sel_cm1_n", sel_cm1_n, ~expected[1], code);
        check("sel_cm2_n", sel_cm2_n, ~expected[2], code);

        // count the asserted selects on their own as well
        checks++;
        if ($countones(selects) !== (code == 2'b00 ? 0 : 1)) begin
            failures++;
            $display("FAIL code %b: %0d selects asserted", code, $countones(selects));
        end
    endtask

    // step through every code from every other code
    initial begin
        for (int from = 0; from < 4; from++) begin
            for (int to = 0; to < 4; to++) begin
                {t1, t0} = from[1:0];
                #10;
                check_code(from[1:0]);
                {t1, t0} = to[1:0];
                #10;
                check_code(to[1:0]);
            end
        end
        $display("bb_testdec_tb: checks = %0d", checks);
        $display("bb_testdec_tb: failures = %0d", failures);
        $finish;
    end

endmodule
