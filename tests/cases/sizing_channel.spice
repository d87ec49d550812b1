* channel for the sizing tests
.subckt bb_channel inp inm outp outm t0 t1 atest vdd vss
Xcore ip im core_op core_om cm1 cm2 feed1 g6_1 feed2 g6_2 vref vdd vss bb_ota
Rstrap_1 feed1 g6_1 50
Rstrap_2 feed2 g6_2 20
Xvref vref vdd vss bb_vref
Xdecoder t0 t1 s0 s0n s1 s1n s2 s2n vdd vss bb_testdec
Xbus s0 s0n s1 s1n s2 s2n vref cm1 cm2 atest vdd vss bb_testbus
XRin_p inp ip vss rppd w=0.5e-6 l=98.2e-6
XRin_m inm im vss rppd w=0.5e-6 l=98.2e-6
XRf_p1 outm rf_p vss rppd w=0.5e-6 l=98.2e-6
XRf_p2 rf_p ip vss rppd w=0.5e-6 l=98.2e-6
XRf_m1 outp rf_m vss rppd w=0.5e-6 l=98.2e-6
XRf_m2 rf_m im vss rppd w=0.5e-6 l=98.2e-6
XCf_p ip outm cap_cmim w=32.5e-6 l=32.5e-6
XCf_m im outp cap_cmim w=32.5e-6 l=32.5e-6
XCin_p ip vss cap_cmim w=45e-6 l=45e-6
XCin_m im vss cap_cmim w=45e-6 l=45e-6
XCload_p outp vss cap_cmim w=62e-6 l=62e-6
XCload_m outm vss cap_cmim w=62e-6 l=62e-6
XRpd_t0 t0 vss vss rhigh w=0.5e-6 l=42e-6 b=7
XRpd_t1 t1 vss vss rhigh w=0.5e-6 l=42e-6 b=7
Rwire_op core_op outp 20
Rwire_om core_om outm 20
Cwire_op outp vss 20f
Cwire_om outm vss 20f
Cwire_ip ip vss 10f
Cwire_im im vss 10f
.ends bb_channel
