* small two-stage core for the layout tests
.subckt small_stage ip im op om cm feed g6 vref vdd vss
XI1_0 om ip vdd vss sg13g2_inv_4
XI1_1 om ip vdd vss sg13g2_inv_4
XI1_2 om ip vdd vss sg13g2_inv_4
XI1_3 om ip vdd vss sg13g2_inv_4
XI1_4 om ip vdd vss sg13g2_inv_4
XI1_5 om ip vdd vss sg13g2_inv_4
XI1_6 om ip vdd vss sg13g2_inv_4
XI1_7 om ip vdd vss sg13g2_inv_4
XI1_8 om ip vdd vss sg13g2_inv_4
XI1_9 om ip vdd vss sg13g2_inv_4
XI1B_0 op im vdd vss sg13g2_inv_4
XI1B_1 op im vdd vss sg13g2_inv_4
XI1B_2 op im vdd vss sg13g2_inv_4
XI1B_3 op im vdd vss sg13g2_inv_4
XI1B_4 op im vdd vss sg13g2_inv_4
XI1B_5 op im vdd vss sg13g2_inv_4
XI1B_6 op im vdd vss sg13g2_inv_4
XI1B_7 op im vdd vss sg13g2_inv_4
XI1B_8 op im vdd vss sg13g2_inv_4
XI1B_9 op im vdd vss sg13g2_inv_4
XI6_0 om g6 vdd vss sg13g2_inv_4
XI6_1 om g6 vdd vss sg13g2_inv_4
XI6_2 om g6 vdd vss sg13g2_inv_4
XI6B_0 op g6 vdd vss sg13g2_inv_4
XI6B_1 op g6 vdd vss sg13g2_inv_4
XI6B_2 op g6 vdd vss sg13g2_inv_4
XI2_0 cm op vdd vss sg13g2_inv_1
XI2B_0 cm om vdd vss sg13g2_inv_1
XI2_1 cm op vdd vss sg13g2_inv_1
XI2B_1 cm om vdd vss sg13g2_inv_1
XI3_0 cm cm vdd vss sg13g2_inv_2
XI4_0 feed cm vdd vss sg13g2_inv_1
XI5_0 feed feed vdd vss sg13g2_inv_1
XI7_0 feed vref vdd vss sg13g2_inv_1
XDUM_0 vss vdd vdd vss sg13g2_inv_4
XDUM_1 vss vdd vdd vss sg13g2_inv_4
XDUM_2 vss vdd vdd vss sg13g2_inv_4
XDUM_3 vss vdd vdd vss sg13g2_inv_4
XDUM_4 vss vdd vdd vss sg13g2_inv_4
XDUM_5 vss vdd vdd vss sg13g2_inv_4
.ends small_stage

.subckt bb_ota ip im op om cm1 cm2 feed1 g6_1 feed2 g6_2 vref vdd vss
Xstage1 ip im o1p o1m cm1 feed1 g6_1 vref vdd vss small_stage
Xstage2 o1p o1m op om cm2 feed2 g6_2 vref vdd vss small_stage
.ends bb_ota
