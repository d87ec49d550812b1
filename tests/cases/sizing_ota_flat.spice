* flat bb_ota for the sizing tests, as a capacitance-only extraction writes it
.subckt bb_ota ip im op om cm1 cm2 feed1 g6_1 feed2 g6_2 vref vdd vss
X0 o1m ip vss vss sg13_lv_nmos w=2.96u l=0.13u ng=4 ad=5.6e-13 as=7.8e-13 pd=4.5e-06 ps=6.6e-06
X1 o1m ip vdd vdd sg13_lv_pmos w=4.48u l=0.13u ng=4 ad=8.5e-13 as=1.2e-12 pd=6e-06 ps=8.8e-06
X2 o1p im vss vss sg13_lv_nmos w=2.96u l=0.13u ng=4 ad=5.6e-13 as=7.8e-13 pd=4.5e-06 ps=6.6e-06
X3 o1p im vdd vdd sg13_lv_pmos w=4.48u l=0.13u ng=4 ad=8.5e-13 as=1.2e-12 pd=6e-06 ps=8.8e-06
X4 cm1 o1p vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.5e-13 as=2.5e-13 pd=2.2e-06 ps=2.2e-06
X5 feed1 cm1 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.5e-13 as=2.5e-13 pd=2.2e-06 ps=2.2e-06
X6 o1m g6_1 vss vss sg13_lv_nmos w=2.96u l=0.13u ng=4 ad=5.6e-13 as=7.8e-13 pd=4.5e-06 ps=6.6e-06
X7 om o1p vss vss sg13_lv_nmos w=2.96u l=0.13u ng=4 ad=5.6e-13 as=7.8e-13 pd=4.5e-06 ps=6.6e-06
X8 op o1m vss vss sg13_lv_nmos w=2.96u l=0.13u ng=4 ad=5.6e-13 as=7.8e-13 pd=4.5e-06 ps=6.6e-06
X9 cm2 op vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.5e-13 as=2.5e-13 pd=2.2e-06 ps=2.2e-06
X10 feed2 cm2 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.5e-13 as=2.5e-13 pd=2.2e-06 ps=2.2e-06
X11 op g6_2 xstage2_n7 vss sg13_lv_nmos w=2.96u l=0.13u ng=4 ad=5.6e-13 as=7.8e-13 pd=4.5e-06 ps=6.6e-06
X12 feed1 vref vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.5e-13 as=2.5e-13 pd=2.2e-06 ps=2.2e-06
X13 feed2 vref vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.5e-13 as=2.5e-13 pd=2.2e-06 ps=2.2e-06
C0 o1p vss 12f
C1 o1m vss 11f
C2 o1p o1m 3f
C3 cm1 0 4f
C4 feed1 g6_1 2f
C5 op om 5f
C6 op vss 7f
C7 om VSUBS 6f
C8 op xstage2_n7 1f
C9 ip im 2f
C10 ip vss 3f
C11 im vss 3.5f
C12 vref vdd 6f
C13 cm2 vdd 2.5f
C14 g6_2 vss 1.5f
C15 o1p op 0.5f
C16 xstage2_n7 vss 9f
.ends bb_ota
