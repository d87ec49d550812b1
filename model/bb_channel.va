// bb_channel behavioural model

`include "constants.vams"
`include "disciplines.vams"

module bb_channel(inp, inm, outp, outm, vdd, vss);
    inout inp, inm, outp, outm, vdd, vss;
    electrical inp, inm, outp, outm, vdd, vss;
    electrical ip, im, o1p, o1m, noise_in;

    // network, named after the channel's instances
    parameter real rin_p = 50e3 from (0:inf);
    parameter real rin_m = 50e3 from (0:inf);
    parameter real rf_p = 100e3 from (0:inf);
    parameter real rf_m = 100e3 from (0:inf);
    parameter real cf_p = 1.59e-12 from [0:inf);
    parameter real cf_m = 1.59e-12 from [0:inf);
    parameter real cload_p = 5.6e-12 from [0:inf);
    parameter real cload_m = 5.6e-12 from [0:inf);
    parameter real cin_p = 3.04e-12 from [0:inf);
    parameter real cin_m = 3.04e-12 from [0:inf);

    // OTA input capacitance, each side
    parameter real cin_ota = 0 from [0:inf);

    // stage 1, differential
    parameter real a1 = 5 from (0:inf);
    parameter real p1 = 50e6 from (0:inf);

    // stage 2, each side
    parameter real gm2 = 1e-3 from (0:inf);
    parameter real go2 = 50e-6 from (0:inf);
    parameter real co2 = 0.3e-12 from [0:inf);
    parameter real gcm = 1e-3 from (0:inf);
    parameter real k3_gm = 0;
    parameter real k3_out = 0;

    // errors and input noise
    parameter real cm_err = 0;
    parameter real vos = 0;
    parameter real en = 20e-9 from [0:inf);
    parameter real fc = 0 from [0:inf);

    // The stage-1 pole sits on a 1 kOhm internal node, which carries no noise.
    localparam real r1 = 1e3;

    real vid, v1, vod, vcm, target, drive, fold;

    analog begin
        // input resistors and feedback network
        I(inp, ip) <+ V(inp, ip) / rin_p + white_noise(4 * `P_K * $temperature / rin_p, "rin_p");
        I(inm, im) <+ V(inm, im) / rin_m + white_noise(4 * `P_K * $temperature / rin_m, "rin_m");
        I(outm, ip) <+ V(outm, ip) / rf_p + white_noise(4 * `P_K * $temperature / rf_p, "rf_p");
        I(outp, im) <+ V(outp, im) / rf_m + white_noise(4 * `P_K * $temperature / rf_m, "rf_m");
        I(ip, outm) <+ cf_p * ddt(V(ip, outm));
        I(im, outp) <+ cf_m * ddt(V(im, outp));

        // capacitance at the OTA ports
        I(ip, vss) <+ (cin_p + cin_ota) * ddt(V(ip, vss));
        I(im, vss) <+ (cin_m + cin_ota) * ddt(V(im, vss));
        I(outp, vss) <+ (cload_p + co2) * ddt(V(outp, vss));
        I(outm, vss) <+ (cload_m + co2) * ddt(V(outm, vss));

        // input noise as a voltage on a 1 Ohm node
        I(noise_in, vss) <+ V(noise_in, vss);
        I(noise_in, vss) <+ white_noise(en * en, "ota_white") + flicker_noise(en * en * fc, 1, "ota_flicker");

        // stage 1
        vid = V(ip, im) - vos + V(noise_in, vss);
        I(o1p, vss) <+ (V(o1p, vss) - a1 * vid / 2) / r1 + ddt(V(o1p, vss)) / (2 * `M_PI * p1 * r1);
        I(o1m, vss) <+ (V(o1m, vss) + a1 * vid / 2) / r1 + ddt(V(o1m, vss)) / (2 * `M_PI * p1 * r1);

        // stage 2, with a cubic on its transconductance and one on its output conductance
        v1 = V(o1p, o1m);
        vod = V(outp, outm);
        drive = gm2 * (v1 + k3_gm * v1 * v1 * v1) / 2;
        fold = go2 * (vod + k3_out * vod * vod * vod) / 2;
        vcm = (V(outp, vss) + V(outm, vss)) / 2;
        target = (1 + cm_err) * V(vdd, vss) / 2;
        I(outp, vss) <+ fold - drive + gcm * (vcm - target);
        I(outm, vss) <+ -fold + drive + gcm * (vcm - target);
    end
endmodule
