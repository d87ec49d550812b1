* flat bb_ota for the sizing tests, as a capacitance-only extraction writes it
.subckt bb_ota ip im op om cm1 cm2 feed1 g6_1 feed2 g6_2 vref vdd vss
X0 o1m ip vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=1.4e-13 as=1.95e-13 pd=1.125e-06 ps=1.65e-06 pre_layout=0
X1 o1m ip vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=1.4e-13 as=1.95e-13 pd=1.125e-06 ps=1.65e-06 pre_layout=0
X2 o1m ip vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=1.4e-13 as=1.95e-13 pd=1.125e-06 ps=1.65e-06 pre_layout=0
X3 o1m ip vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=1.4e-13 as=1.95e-13 pd=1.125e-06 ps=1.65e-06 pre_layout=0
X4 o1m ip vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=2.125e-13 as=3e-13 pd=1.5e-06 ps=2.2e-06 pre_layout=0
X5 o1m ip vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=2.125e-13 as=3e-13 pd=1.5e-06 ps=2.2e-06 pre_layout=0
X6 o1m ip vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=2.125e-13 as=3e-13 pd=1.5e-06 ps=2.2e-06 pre_layout=0
X7 o1m ip vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=2.125e-13 as=3e-13 pd=1.5e-06 ps=2.2e-06 pre_layout=0
X8 o1p im vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=1.4e-13 as=1.95e-13 pd=1.125e-06 ps=1.65e-06 pre_layout=0
X9 o1p im vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=1.4e-13 as=1.95e-13 pd=1.125e-06 ps=1.65e-06 pre_layout=0
X10 o1p im vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=1.4e-13 as=1.95e-13 pd=1.125e-06 ps=1.65e-06 pre_layout=0
X11 o1p im vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=1.4e-13 as=1.95e-13 pd=1.125e-06 ps=1.65e-06 pre_layout=0
X12 o1p im vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=2.125e-13 as=3e-13 pd=1.5e-06 ps=2.2e-06 pre_layout=0
X13 o1p im vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=2.125e-13 as=3e-13 pd=1.5e-06 ps=2.2e-06 pre_layout=0
X14 o1p im vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=2.125e-13 as=3e-13 pd=1.5e-06 ps=2.2e-06 pre_layout=0
X15 o1p im vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=2.125e-13 as=3e-13 pd=1.5e-06 ps=2.2e-06 pre_layout=0
X16 cm1 o1p vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.5e-13 as=2.5e-13 pd=2.2e-06 ps=2.2e-06 pre_layout=0
X17 feed1 cm1 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.5e-13 as=2.5e-13 pd=2.2e-06 ps=2.2e-06 pre_layout=0
X18 o1m g6_1 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=1.4e-13 as=1.95e-13 pd=1.125e-06 ps=1.65e-06 pre_layout=0
X19 o1m g6_1 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=1.4e-13 as=1.95e-13 pd=1.125e-06 ps=1.65e-06 pre_layout=0
X20 o1m g6_1 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=1.4e-13 as=1.95e-13 pd=1.125e-06 ps=1.65e-06 pre_layout=0
X21 o1m g6_1 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=1.4e-13 as=1.95e-13 pd=1.125e-06 ps=1.65e-06 pre_layout=0
X22 om o1p vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=1.4e-13 as=1.95e-13 pd=1.125e-06 ps=1.65e-06 pre_layout=0
X23 om o1p vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=1.4e-13 as=1.95e-13 pd=1.125e-06 ps=1.65e-06 pre_layout=0
X24 om o1p vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=1.4e-13 as=1.95e-13 pd=1.125e-06 ps=1.65e-06 pre_layout=0
X25 om o1p vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=1.4e-13 as=1.95e-13 pd=1.125e-06 ps=1.65e-06 pre_layout=0
X26 op o1m vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=1.4e-13 as=1.95e-13 pd=1.125e-06 ps=1.65e-06 pre_layout=0
X27 op o1m vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=1.4e-13 as=1.95e-13 pd=1.125e-06 ps=1.65e-06 pre_layout=0
X28 op o1m vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=1.4e-13 as=1.95e-13 pd=1.125e-06 ps=1.65e-06 pre_layout=0
X29 op o1m vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=1.4e-13 as=1.95e-13 pd=1.125e-06 ps=1.65e-06 pre_layout=0
X30 cm2 op vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.5e-13 as=2.5e-13 pd=2.2e-06 ps=2.2e-06 pre_layout=0
X31 feed2 cm2 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.5e-13 as=2.5e-13 pd=2.2e-06 ps=2.2e-06 pre_layout=0
X32 op g6_2 xstage2_n7 vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=1.4e-13 as=1.95e-13 pd=1.125e-06 ps=1.65e-06 pre_layout=0
X33 op g6_2 xstage2_n7 vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=1.4e-13 as=1.95e-13 pd=1.125e-06 ps=1.65e-06 pre_layout=0
X34 op g6_2 xstage2_n7 vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=1.4e-13 as=1.95e-13 pd=1.125e-06 ps=1.65e-06 pre_layout=0
X35 op g6_2 xstage2_n7 vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=1.4e-13 as=1.95e-13 pd=1.125e-06 ps=1.65e-06 pre_layout=0
X36 feed1 vref vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.5e-13 as=2.5e-13 pd=2.2e-06 ps=2.2e-06 pre_layout=0
X37 feed2 vref vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.5e-13 as=2.5e-13 pd=2.2e-06 ps=2.2e-06 pre_layout=0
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
