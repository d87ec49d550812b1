* bb_channel one baseband channel
.subckt bb_channel inp inm outp outm t0 t1 atest vdd vss
Xcore ip im core_op core_om cm1 cm2 feed1 g6_1 feed2 g6_2 vref vdd vss bb_ota
Xvref vref vdd vss bb_vref
Xdecoder t0 t1 sel_vref sel_vref_n sel_cm1 sel_cm1_n sel_cm2 sel_cm2_n vdd vss bb_testdec
Xbus sel_vref sel_vref_n sel_cm1 sel_cm1_n sel_cm2 sel_cm2_n vref cm1 cm2 atest vdd vss bb_testbus

* input resistors
XRin_p inp ip vss rppd w=0.5e-6 l=98.2e-6 ; 50 kOhm unit, 98.2 um measured against the kit model with its contacts
XRin_m inm im vss rppd w=0.5e-6 l=98.2e-6 ; matches XRin_p

* feedback, Rf as two Rin units in series
XRf_p1 outm rf_p vss rppd w=0.5e-6 l=98.2e-6 ; Rin unit
XRf_p2 rf_p ip vss rppd w=0.5e-6 l=98.2e-6 ; Rin unit
XRf_m1 outp rf_m vss rppd w=0.5e-6 l=98.2e-6 ; Rin unit
XRf_m2 rf_m im vss rppd w=0.5e-6 l=98.2e-6 ; Rin unit
XCf_p ip outm cap_cmim w=32.5e-6 l=32.5e-6 ; 1.590 pF, with 100 kOhm a 1.00 MHz pole; bottom plate on the output side
XCf_m im outp cap_cmim w=32.5e-6 l=32.5e-6 ; matches XCf_p

* output loads
XCload_p outp vss cap_cmim w=66e-6 l=66e-6 ; 6.5 pF, the smallest that keeps 55 degrees of differential margin
XCload_m outm vss cap_cmim w=66e-6 l=66e-6 ; matches XCload_p

* test pin pull-downs, so that open pins read mission mode
XRpd_t0 t0 vss vss rhigh w=0.5e-6 l=42e-6 b=7 ; 1.0 MOhm
XRpd_t1 t1 vss vss rhigh w=0.5e-6 l=42e-6 b=7 ; 1.0 MOhm

* CMFB straps from each stage's I4, I5 and I7 to its I6 gates, outside the drawn core
* Note that the stab testbench breaks each stage's CM loop across these straps.
Rstrap_1 feed1 g6_1 50 ; estimated wire, to the 240 stage-1 I6 gates
Rstrap_2 feed2 g6_2 20 ; estimated wire

* estimated wire loads from the core to the network and the pins
* Note that the stab testbench breaks the differential and the outer CM loop across Rwire_op and Rwire_om.
Rwire_op core_op outp 20
Rwire_om core_om outm 20
Cwire_op outp vss 20f
Cwire_om outm vss 20f
Cwire_ip ip vss 10f
Cwire_im im vss 10f
.ends bb_channel
