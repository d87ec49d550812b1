* bb_stage2 output stage
.subckt bb_stage2 ip im op om cm feed g6 vref vdd vss

* gain inverters I1 (ip to om) and I1' (im to op)
XI1_0 om ip vdd vss sg13g2_inv_4 ; 32 units, the fewest that keep 4.4 dB of gain at the slow corner
XI1_1 om ip vdd vss sg13g2_inv_4
XI1_2 om ip vdd vss sg13g2_inv_4
XI1_3 om ip vdd vss sg13g2_inv_4
XI1_4 om ip vdd vss sg13g2_inv_4
XI1_5 om ip vdd vss sg13g2_inv_4
XI1_6 om ip vdd vss sg13g2_inv_4
XI1_7 om ip vdd vss sg13g2_inv_4
XI1B_0 op im vdd vss sg13g2_inv_4 ; matches I1
XI1B_1 op im vdd vss sg13g2_inv_4
XI1B_2 op im vdd vss sg13g2_inv_4
XI1B_3 op im vdd vss sg13g2_inv_4
XI1B_4 op im vdd vss sg13g2_inv_4
XI1B_5 op im vdd vss sg13g2_inv_4
XI1B_6 op im vdd vss sg13g2_inv_4
XI1B_7 op im vdd vss sg13g2_inv_4

* CMFB inverters I6 and I6' on the outputs
XI6_0 om g6 vdd vss sg13g2_inv_4 ; alpha = 1
XI6_1 om g6 vdd vss sg13g2_inv_4
XI6_2 om g6 vdd vss sg13g2_inv_4
XI6_3 om g6 vdd vss sg13g2_inv_4
XI6_4 om g6 vdd vss sg13g2_inv_4
XI6_5 om g6 vdd vss sg13g2_inv_4
XI6_6 om g6 vdd vss sg13g2_inv_4
XI6_7 om g6 vdd vss sg13g2_inv_4
XI6B_0 op g6 vdd vss sg13g2_inv_4 ; matches I6
XI6B_1 op g6 vdd vss sg13g2_inv_4
XI6B_2 op g6 vdd vss sg13g2_inv_4
XI6B_3 op g6 vdd vss sg13g2_inv_4
XI6B_4 op g6 vdd vss sg13g2_inv_4
XI6B_5 op g6 vdd vss sg13g2_inv_4
XI6B_6 op g6 vdd vss sg13g2_inv_4
XI6B_7 op g6 vdd vss sg13g2_inv_4

* CM estimator I2, I2' and I3
XI2_0 cm op vdd vss sg13g2_inv_1 ; 5 units, lambda = 2.5 with I3: the largest that keeps stage 1's CM-loop margin
XI2_1 cm op vdd vss sg13g2_inv_1
XI2_2 cm op vdd vss sg13g2_inv_1
XI2_3 cm op vdd vss sg13g2_inv_1
XI2_4 cm op vdd vss sg13g2_inv_1
XI2B_0 cm om vdd vss sg13g2_inv_1 ; matches I2
XI2B_1 cm om vdd vss sg13g2_inv_1
XI2B_2 cm om vdd vss sg13g2_inv_1
XI2B_3 cm om vdd vss sg13g2_inv_1
XI2B_4 cm om vdd vss sg13g2_inv_1
XI3_0 cm cm vdd vss sg13g2_inv_1 ; 2 units
XI3_1 cm cm vdd vss sg13g2_inv_1

* CMFB amplifier I4, I5 and reference inverter I7
XI4_0 feed cm vdd vss sg13g2_inv_1 ; 2 units, rho = 1
XI4_1 feed cm vdd vss sg13g2_inv_1
XI5_0 feed feed vdd vss sg13g2_inv_1 ; 2 units
XI5_1 feed feed vdd vss sg13g2_inv_1
XI7_00 feed vref vdd vss sg13g2_inv_1 ; 11 units, beta = 5.5: holds the stage's own CM nearest vref at every corner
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

* dummies at the ends of the I1 and I6 rows
XDUM_0 vss vdd vdd vss sg13g2_inv_4 ; one at each end of every matched row, off with Y on vss
XDUM_1 vss vdd vdd vss sg13g2_inv_4
XDUM_2 vss vdd vdd vss sg13g2_inv_4
XDUM_3 vss vdd vdd vss sg13g2_inv_4
.ends bb_stage2
