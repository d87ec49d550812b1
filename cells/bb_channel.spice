* bb_channel one baseband channel
.subckt bb_channel inp inm outp outm t0 t1 atest vdd vss

* amplifier core, with each stage's CMFB strap drawn in the top from its I4, I5 and I7 to its I6 gates
Xcore ip im outp outm cm1 cm2 g6_1 g6_1 g6_2 g6_2 vref vdd vss bb_ota

* gain, pole, loads and test-pin pull-downs
Xnetwork inp inm ip im outp outm t0 t1 vss bb_network

* half-supply reference and the test path
Xvref vref vdd vss bb_vref
Xdecoder t0 t1 sel_vref sel_vref_n sel_cm1 sel_cm1_n sel_cm2 sel_cm2_n vdd vss bb_testdec
Xbus sel_vref sel_vref_n sel_cm1 sel_cm1_n sel_cm2 sel_cm2_n vref cm1 cm2 atest vdd vss bb_testbus
.ends bb_channel
