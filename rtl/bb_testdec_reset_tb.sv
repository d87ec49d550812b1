// Test-mode decoder reset test

`timescale 1ns / 1ps

module bb_testdec_reset_tb;

    // The pads carry weak pull-downs in bb_channel, outside the decoder, so the nets model them here.
    tri0 t0_pad;
    tri0 t1_pad;

    logic drive = 1'b0;
    logic [1:0] code = 2'b00;

    wire sel_vref;
    wire sel_vref_n;
    wire sel_cm1;
    wire sel_cm1_n;
    wire sel_cm2;
    wire sel_cm2_n;

    int checks = 0;
    int unknowns = 0;
    int failures = 0;

    assign t0_pad = drive ? code[0] : 1'bz;
    assign t1_pad = drive ? code[1] : 1'bz;

    bb_testdec dut (
        .t0(t0_pad),
        .t1(t1_pad),
        .sel_vref(sel_vref),
        .sel_vref_n(sel_vref_n),
        .sel_cm1(sel_cm1),
        .sel_cm1_n(sel_cm1_n),
        .sel_cm2(sel_cm2),
        .sel_cm2_n(sel_cm2_n)
    );

    // require mission mode with every output known
    task automatic check_released(input string when);
        logic [5:0] outputs;
        outputs = {sel_cm2_n, sel_cm1_n, sel_vref_n, sel_cm2, sel_cm1, sel_vref};
        checks++;
        for (int i = 0; i < 6; i++) begin
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
                unknowns++;
                $display("UNKNOWN %s: output bit %0d is %b", when, i, outputs[i]);
            end
        end
        if (outputs !== 6'b111000) begin
            failures++;
            $display("FAIL %s: outputs %b, expected mission mode 111000", when, outputs);
        end
    endtask

    initial begin
        // power up with both pads released
        #1;
        check_released("at power-up");
        #10;
        check_released("after 10 ns released");

        // release the pads after each test code
        for (int value = 1; value < 4; value++) begin
            code = value[1:0];
            drive = 1'b1;
            #10;
            drive = 1'b0;
            #10;
            check_released($sformatf("after releasing code %b", code));
        end

        $display("bb_testdec_reset_tb: checks = %0d", checks);
        $display("bb_testdec_reset_tb: unknowns = %0d", unknowns);
        $display("bb_testdec_reset_tb: failures = %0d", failures);
        $finish;
    end

endmodule
