* netlist for the sizing tests: two small stages in bb_ota
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_inv_2 Y A VDD VSS
.ends
.subckt sg13g2_inv_4 Y A VDD VSS
.ends
.subckt bb_stage1 ip im op om cm feed g6 vref vdd vss
XI1_0 om ip vdd vss sg13g2_inv_4
XI1_1 om ip vdd vss sg13g2_inv_4
XI1_2 om ip vdd vss sg13g2_inv_4
XI1B_0 op im vdd vss sg13g2_inv_4
XI1B_1 op im vdd vss sg13g2_inv_4
XI1B_2 op im vdd vss sg13g2_inv_4
XI6_0 om g6 vdd vss sg13g2_inv_4
XI6_1 om g6 vdd vss sg13g2_inv_4
XI6_2 om g6 vdd vss sg13g2_inv_4
XI6B_0 op g6 vdd vss sg13g2_inv_4
XI6B_1 op g6 vdd vss sg13g2_inv_4
XI6B_2 op g6 vdd vss sg13g2_inv_4
XI2_0 cm op vdd vss sg13g2_inv_1
XI2_1 cm op vdd vss sg13g2_inv_1
XI2_2 cm op vdd vss sg13g2_inv_1
XI2B_0 cm om vdd vss sg13g2_inv_1
XI2B_1 cm om vdd vss sg13g2_inv_1
XI2B_2 cm om vdd vss sg13g2_inv_1
XI3_0 cm cm vdd vss sg13g2_inv_2
XI4_0 feed cm vdd vss sg13g2_inv_1
XI4_1 feed cm vdd vss sg13g2_inv_1
XI5_0 feed feed vdd vss sg13g2_inv_1
XI5_1 feed feed vdd vss sg13g2_inv_1
XI7_0 feed vref vdd vss sg13g2_inv_1
XI7_1 feed vref vdd vss sg13g2_inv_1
XI7_2 feed vref vdd vss sg13g2_inv_1
XI7_3 feed vref vdd vss sg13g2_inv_1
XI7_4 feed vref vdd vss sg13g2_inv_1
Cwire_g6 g6 vss 20f
Cwire_op op vss 15f
Cwire_om om vss 15f
Cwire_cm cm vss 5f
.ends bb_stage1
.subckt bb_stage2 ip im op om cm feed g6 vref vdd vss
XI1_0 om ip vdd vss sg13g2_inv_1
XI1_1 om ip vdd vss sg13g2_inv_1
XI1_2 om ip vdd vss sg13g2_inv_1
XI1_3 om ip vdd vss sg13g2_inv_1
XI1_4 om ip vdd vss sg13g2_inv_1
XI1_5 om ip vdd vss sg13g2_inv_1
XI1B_0 op im vdd vss sg13g2_inv_1
XI1B_1 op im vdd vss sg13g2_inv_1
XI1B_2 op im vdd vss sg13g2_inv_1
XI1B_3 op im vdd vss sg13g2_inv_1
XI1B_4 op im vdd vss sg13g2_inv_1
XI1B_5 op im vdd vss sg13g2_inv_1
XI6_0 om g6 vdd vss sg13g2_inv_2
XI6_1 om g6 vdd vss sg13g2_inv_2
XI6_2 om g6 vdd vss sg13g2_inv_2
XI6B_0 op g6 vdd vss sg13g2_inv_2
XI6B_1 op g6 vdd vss sg13g2_inv_2
XI6B_2 op g6 vdd vss sg13g2_inv_2
XI2_0 cm op vdd vss sg13g2_inv_2
XI2B_0 cm om vdd vss sg13g2_inv_2
XI3_0 cm cm vdd vss sg13g2_inv_1
XI3_1 cm cm vdd vss sg13g2_inv_1
XI4_0 feed cm vdd vss sg13g2_inv_1
XI5_0 feed feed vdd vss sg13g2_inv_1
XI7_0 feed vref vdd vss sg13g2_inv_1
XI7_1 feed vref vdd vss ; wrapped line
+ sg13g2_inv_1
Cwire_g6 g6 vss 5f
Cwire_op op vss 10f
Cwire_om om vss 10f
.ends bb_stage2
.subckt bb_ota ip im op om cm1 cm2 feed1 g6_1 feed2 g6_2 vref vdd vss
Xstage1 ip im o1p o1m cm1 feed1 g6_1 vref vdd vss bb_stage1
Xstage2 o1p o1m op om cm2 feed2 g6_2 vref vdd vss bb_stage2
Cwire_o1p o1p vss 10f
Cwire_o1m o1m vss 10f
.ends bb_ota
