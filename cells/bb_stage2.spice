* bb_stage2 output stage
.subckt bb_stage2 ip im op om cm feed g6 vref vdd vss

* gain inverters I1 (ip to om) and I1' (im to op)
XI1_0 om ip vdd vss sg13g2_inv_4 ; 36 units, the fewest whole inv_4 that keep 4.4 dB at slow and 4.2 dB at every crossing
XI1_1 om ip vdd vss sg13g2_inv_4
XI1_2 om ip vdd vss sg13g2_inv_4
XI1_3 om ip vdd vss sg13g2_inv_4
XI1_4 om ip vdd vss sg13g2_inv_4
XI1_5 om ip vdd vss sg13g2_inv_4
XI1_6 om ip vdd vss sg13g2_inv_4
XI1_7 om ip vdd vss sg13g2_inv_4
XI1_8 om ip vdd vss sg13g2_inv_4
XI1B_0 op im vdd vss sg13g2_inv_4 ; matches I1
XI1B_1 op im vdd vss sg13g2_inv_4
XI1B_2 op im vdd vss sg13g2_inv_4
XI1B_3 op im vdd vss sg13g2_inv_4
XI1B_4 op im vdd vss sg13g2_inv_4
XI1B_5 op im vdd vss sg13g2_inv_4
XI1B_6 op im vdd vss sg13g2_inv_4
XI1B_7 op im vdd vss sg13g2_inv_4
XI1B_8 op im vdd vss sg13g2_inv_4

* CMFB inverters I6 and I6' on the outputs
XI6_0 om g6 vdd vss sg13g2_inv_4 ; alpha = 1
XI6_1 om g6 vdd vss sg13g2_inv_4
XI6_2 om g6 vdd vss sg13g2_inv_4
XI6_3 om g6 vdd vss sg13g2_inv_4
XI6_4 om g6 vdd vss sg13g2_inv_4
XI6_5 om g6 vdd vss sg13g2_inv_4
XI6_6 om g6 vdd vss sg13g2_inv_4
XI6_7 om g6 vdd vss sg13g2_inv_4
XI6_8 om g6 vdd vss sg13g2_inv_4
XI6B_0 op g6 vdd vss sg13g2_inv_4 ; matches I6
XI6B_1 op g6 vdd vss sg13g2_inv_4
XI6B_2 op g6 vdd vss sg13g2_inv_4
XI6B_3 op g6 vdd vss sg13g2_inv_4
XI6B_4 op g6 vdd vss sg13g2_inv_4
XI6B_5 op g6 vdd vss sg13g2_inv_4
XI6B_6 op g6 vdd vss sg13g2_inv_4
XI6B_7 op g6 vdd vss sg13g2_inv_4
XI6B_8 op g6 vdd vss sg13g2_inv_4

* CM estimator I2, I2' and I3
XI2_00 cm op vdd vss sg13g2_inv_1 ; 10 units, lambda = 2.5 with I3, twice the pair's counts for the output CM under mismatch
XI2_01 cm op vdd vss sg13g2_inv_1
XI2_02 cm op vdd vss sg13g2_inv_1
XI2_03 cm op vdd vss sg13g2_inv_1
XI2_04 cm op vdd vss sg13g2_inv_1
XI2_05 cm op vdd vss sg13g2_inv_1
XI2_06 cm op vdd vss sg13g2_inv_1
XI2_07 cm op vdd vss sg13g2_inv_1
XI2_08 cm op vdd vss sg13g2_inv_1
XI2_09 cm op vdd vss sg13g2_inv_1
XI2B_00 cm om vdd vss sg13g2_inv_1 ; matches I2
XI2B_01 cm om vdd vss sg13g2_inv_1
XI2B_02 cm om vdd vss sg13g2_inv_1
XI2B_03 cm om vdd vss sg13g2_inv_1
XI2B_04 cm om vdd vss sg13g2_inv_1
XI2B_05 cm om vdd vss sg13g2_inv_1
XI2B_06 cm om vdd vss sg13g2_inv_1
XI2B_07 cm om vdd vss sg13g2_inv_1
XI2B_08 cm om vdd vss sg13g2_inv_1
XI2B_09 cm om vdd vss sg13g2_inv_1
XI3_0 cm cm vdd vss sg13g2_inv_1 ; 4 units
XI3_1 cm cm vdd vss sg13g2_inv_1
XI3_2 cm cm vdd vss sg13g2_inv_1
XI3_3 cm cm vdd vss sg13g2_inv_1

* CMFB amplifier I4, I5 and reference inverter I7
XI4_0 feed cm vdd vss sg13g2_inv_1 ; 4 units, rho = 1
XI4_1 feed cm vdd vss sg13g2_inv_1
XI4_2 feed cm vdd vss sg13g2_inv_1
XI4_3 feed cm vdd vss sg13g2_inv_1
XI5_0 feed feed vdd vss sg13g2_inv_1 ; 4 units
XI5_1 feed feed vdd vss sg13g2_inv_1
XI5_2 feed feed vdd vss sg13g2_inv_1
XI5_3 feed feed vdd vss sg13g2_inv_1
XI7_00 feed vref vdd vss sg13g2_inv_1 ; 22 units, beta = 5.5: holds the stage's own CM nearest vref at every corner
XI7_01 feed vref vdd vss sg13g2_inv_1
XI7_02 feed vref vdd vss sg13g2_inv_1
XI7_03 feed vref vdd vss sg13g2_inv_1
XI7_04 feed vref vdd vss sg13g2_inv_1
XI7_05 feed vref vdd vss sg13g2_inv_1
XI7_06 feed vref vdd vss sg13g2_inv_1
XI7_07 feed vref vdd vss sg13g2_inv_1
XI7_08 feed vref vdd vss sg13g2_inv_1
XI7_09 feed vref vdd vss sg13g2_inv_1
XI7_10 feed vref vdd vss sg13g2_inv_1
XI7_11 feed vref vdd vss sg13g2_inv_1
XI7_12 feed vref vdd vss sg13g2_inv_1
XI7_13 feed vref vdd vss sg13g2_inv_1
XI7_14 feed vref vdd vss sg13g2_inv_1
XI7_15 feed vref vdd vss sg13g2_inv_1
XI7_16 feed vref vdd vss sg13g2_inv_1
XI7_17 feed vref vdd vss sg13g2_inv_1
XI7_18 feed vref vdd vss sg13g2_inv_1
XI7_19 feed vref vdd vss sg13g2_inv_1
XI7_20 feed vref vdd vss sg13g2_inv_1
XI7_21 feed vref vdd vss sg13g2_inv_1

* dummies at the ends of the I1 and I6 rows
XDUM_0 vss vdd vdd vss sg13g2_inv_4 ; one at each end of every matched row, off with Y on vss
XDUM_1 vss vdd vdd vss sg13g2_inv_4
XDUM_2 vss vdd vdd vss sg13g2_inv_4
XDUM_3 vss vdd vdd vss sg13g2_inv_4
XDUM_4 vss vdd vdd vss sg13g2_inv_4
XDUM_5 vss vdd vdd vss sg13g2_inv_4
XDUM_6 vss vdd vdd vss sg13g2_inv_4
XDUM_7 vss vdd vdd vss sg13g2_inv_4
.ends bb_stage2
