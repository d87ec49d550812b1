* test bus for the sizing tests
.subckt bb_testbus sel_vref sel_vref_n sel_cm1 sel_cm1_n sel_cm2 sel_cm2_n vref cm1 cm2 atest vdd vss
XRiso bus atest vss rppd w=0.5e-6 l=19.4e-6
XMn_vref vref sel_vref bus vss sg13_lv_nmos w=12u l=0.13u ng=1 ad=4.08e-12 as=4.08e-12 pd=24.68e-6 ps=24.68e-6
XMp_vref vref sel_vref_n bus vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68e-6 ps=4.68e-6
XMn_cm1 cm1 sel_cm1 bus vss sg13_lv_nmos w=19u l=0.13u ng=1 ad=6.46e-12 as=6.46e-12 pd=38.68e-6 ps=38.68e-6
XMp_cm1 cm1 sel_cm1_n bus vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68e-6 ps=4.68e-6
XMn_cm2 cm2 sel_cm2 bus vss sg13_lv_nmos w=19u l=0.13u ng=1 ad=6.46e-12 as=6.46e-12 pd=38.68e-6 ps=38.68e-6
XMp_cm2 cm2 sel_cm2_n bus vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68e-6 ps=4.68e-6
.ends bb_testbus
