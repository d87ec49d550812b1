* bb_testbus analog test bus
.subckt bb_testbus sel_vref sel_vref_n sel_cm1 sel_cm1_n sel_cm2 sel_cm2_n vref cm1 cm2 atest vdd vss

* Note that the n devices are single wide fingers, because the kit model gives a wide finger more current per width than split fingers.
* The p devices help little at half supply in the slow corner (ss, 0.72 V, 0 C) and are kept small.

* pin isolation
* Keep the series resistor, because at the fast corner a gate of 0.6 kOhm puts the 10 pF pin load straight on cm1 and the stage-1 CM loop oscillates in code 10.
XRiso bus atest vss rppd w=0.5e-6 l=19.4e-6 ; 10 kOhm, 3% of the slow-corner path

* vref gate
XMn_vref vref sel_vref bus vss sg13_lv_nmos w=12u l=0.13u ng=1 ad=4.08e-12 as=4.08e-12 pd=24.68e-6 ps=24.68e-6 ; Ron 327 kOhm at slow and 0.36 V, 18% under the 400 kOhm budget
XMp_vref vref sel_vref_n bus vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68e-6 ps=4.68e-6 ; keeps the gate complementary for 1.6 fF

* cm1 gate
XMn_cm1 cm1 sel_cm1 bus vss sg13_lv_nmos w=19u l=0.13u ng=1 ad=6.46e-12 as=6.46e-12 pd=38.68e-6 ps=38.68e-6 ; Ron 335 kOhm at slow and 25 mV above half supply, about 19 fF off capacitance on cm1
XMp_cm1 cm1 sel_cm1_n bus vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68e-6 ps=4.68e-6 ; matches XMp_vref

* cm2 gate
XMn_cm2 cm2 sel_cm2 bus vss sg13_lv_nmos w=19u l=0.13u ng=1 ad=6.46e-12 as=6.46e-12 pd=38.68e-6 ps=38.68e-6 ; matches XMn_cm1
XMp_cm2 cm2 sel_cm2_n bus vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68e-6 ps=4.68e-6 ; matches XMp_vref
.ends bb_testbus
