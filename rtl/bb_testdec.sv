// Test-mode decoder

module bb_testdec (
    input  logic t0,
    input  logic t1,
    output logic sel_vref,
    output logic sel_vref_n,
    output logic sel_cm1,
    output logic sel_cm1_n,
    output logic sel_cm2,
    output logic sel_cm2_n
);

    // decode the static test code (t1 t0), with 00 as mission mode
    assign sel_vref = ~t1 & t0;
    assign sel_cm1  = t1 & ~t0;
    assign sel_cm2  = t1 & t0;

    // drive the p-gate complements from logic
    assign sel_vref_n = ~sel_vref;
    assign sel_cm1_n  = ~sel_cm1;
    assign sel_cm2_n  = ~sel_cm2;

endmodule
