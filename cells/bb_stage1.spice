* bb_stage1 input stage
.subckt bb_stage1 ip im op om cm feed g6 vref vdd vss

* gain inverters I1 (ip to om) and I1' (im to op)
XI1_00 om ip vdd vss sg13g2_inv_4 ; 30 x inv_4 = 120 units: the stage-1 noise for 60 nV/rtHz at tt within the 295 uW ceiling, 16 instances or more for per-instance mismatch
XI1_01 om ip vdd vss sg13g2_inv_4
XI1_02 om ip vdd vss sg13g2_inv_4
XI1_03 om ip vdd vss sg13g2_inv_4
XI1_04 om ip vdd vss sg13g2_inv_4
XI1_05 om ip vdd vss sg13g2_inv_4
XI1_06 om ip vdd vss sg13g2_inv_4
XI1_07 om ip vdd vss sg13g2_inv_4
XI1_08 om ip vdd vss sg13g2_inv_4
XI1_09 om ip vdd vss sg13g2_inv_4
XI1_10 om ip vdd vss sg13g2_inv_4
XI1_11 om ip vdd vss sg13g2_inv_4
XI1_12 om ip vdd vss sg13g2_inv_4
XI1_13 om ip vdd vss sg13g2_inv_4
XI1_14 om ip vdd vss sg13g2_inv_4
XI1_15 om ip vdd vss sg13g2_inv_4
XI1_16 om ip vdd vss sg13g2_inv_4
XI1_17 om ip vdd vss sg13g2_inv_4
XI1_18 om ip vdd vss sg13g2_inv_4
XI1_19 om ip vdd vss sg13g2_inv_4
XI1_20 om ip vdd vss sg13g2_inv_4
XI1_21 om ip vdd vss sg13g2_inv_4
XI1_22 om ip vdd vss sg13g2_inv_4
XI1_23 om ip vdd vss sg13g2_inv_4
XI1_24 om ip vdd vss sg13g2_inv_4
XI1_25 om ip vdd vss sg13g2_inv_4
XI1_26 om ip vdd vss sg13g2_inv_4
XI1_27 om ip vdd vss sg13g2_inv_4
XI1_28 om ip vdd vss sg13g2_inv_4
XI1_29 om ip vdd vss sg13g2_inv_4
XI1B_00 op im vdd vss sg13g2_inv_4 ; matches I1
XI1B_01 op im vdd vss sg13g2_inv_4
XI1B_02 op im vdd vss sg13g2_inv_4
XI1B_03 op im vdd vss sg13g2_inv_4
XI1B_04 op im vdd vss sg13g2_inv_4
XI1B_05 op im vdd vss sg13g2_inv_4
XI1B_06 op im vdd vss sg13g2_inv_4
XI1B_07 op im vdd vss sg13g2_inv_4
XI1B_08 op im vdd vss sg13g2_inv_4
XI1B_09 op im vdd vss sg13g2_inv_4
XI1B_10 op im vdd vss sg13g2_inv_4
XI1B_11 op im vdd vss sg13g2_inv_4
XI1B_12 op im vdd vss sg13g2_inv_4
XI1B_13 op im vdd vss sg13g2_inv_4
XI1B_14 op im vdd vss sg13g2_inv_4
XI1B_15 op im vdd vss sg13g2_inv_4
XI1B_16 op im vdd vss sg13g2_inv_4
XI1B_17 op im vdd vss sg13g2_inv_4
XI1B_18 op im vdd vss sg13g2_inv_4
XI1B_19 op im vdd vss sg13g2_inv_4
XI1B_20 op im vdd vss sg13g2_inv_4
XI1B_21 op im vdd vss sg13g2_inv_4
XI1B_22 op im vdd vss sg13g2_inv_4
XI1B_23 op im vdd vss sg13g2_inv_4
XI1B_24 op im vdd vss sg13g2_inv_4
XI1B_25 op im vdd vss sg13g2_inv_4
XI1B_26 op im vdd vss sg13g2_inv_4
XI1B_27 op im vdd vss sg13g2_inv_4
XI1B_28 op im vdd vss sg13g2_inv_4
XI1B_29 op im vdd vss sg13g2_inv_4

* CMFB inverters I6 and I6' on the outputs
XI6_00 om g6 vdd vss sg13g2_inv_4 ; alpha = 1, so the same 30 x inv_4 as I1
XI6_01 om g6 vdd vss sg13g2_inv_4
XI6_02 om g6 vdd vss sg13g2_inv_4
XI6_03 om g6 vdd vss sg13g2_inv_4
XI6_04 om g6 vdd vss sg13g2_inv_4
XI6_05 om g6 vdd vss sg13g2_inv_4
XI6_06 om g6 vdd vss sg13g2_inv_4
XI6_07 om g6 vdd vss sg13g2_inv_4
XI6_08 om g6 vdd vss sg13g2_inv_4
XI6_09 om g6 vdd vss sg13g2_inv_4
XI6_10 om g6 vdd vss sg13g2_inv_4
XI6_11 om g6 vdd vss sg13g2_inv_4
XI6_12 om g6 vdd vss sg13g2_inv_4
XI6_13 om g6 vdd vss sg13g2_inv_4
XI6_14 om g6 vdd vss sg13g2_inv_4
XI6_15 om g6 vdd vss sg13g2_inv_4
XI6_16 om g6 vdd vss sg13g2_inv_4
XI6_17 om g6 vdd vss sg13g2_inv_4
XI6_18 om g6 vdd vss sg13g2_inv_4
XI6_19 om g6 vdd vss sg13g2_inv_4
XI6_20 om g6 vdd vss sg13g2_inv_4
XI6_21 om g6 vdd vss sg13g2_inv_4
XI6_22 om g6 vdd vss sg13g2_inv_4
XI6_23 om g6 vdd vss sg13g2_inv_4
XI6_24 om g6 vdd vss sg13g2_inv_4
XI6_25 om g6 vdd vss sg13g2_inv_4
XI6_26 om g6 vdd vss sg13g2_inv_4
XI6_27 om g6 vdd vss sg13g2_inv_4
XI6_28 om g6 vdd vss sg13g2_inv_4
XI6_29 om g6 vdd vss sg13g2_inv_4
XI6B_00 op g6 vdd vss sg13g2_inv_4 ; matches I6
XI6B_01 op g6 vdd vss sg13g2_inv_4
XI6B_02 op g6 vdd vss sg13g2_inv_4
XI6B_03 op g6 vdd vss sg13g2_inv_4
XI6B_04 op g6 vdd vss sg13g2_inv_4
XI6B_05 op g6 vdd vss sg13g2_inv_4
XI6B_06 op g6 vdd vss sg13g2_inv_4
XI6B_07 op g6 vdd vss sg13g2_inv_4
XI6B_08 op g6 vdd vss sg13g2_inv_4
XI6B_09 op g6 vdd vss sg13g2_inv_4
XI6B_10 op g6 vdd vss sg13g2_inv_4
XI6B_11 op g6 vdd vss sg13g2_inv_4
XI6B_12 op g6 vdd vss sg13g2_inv_4
XI6B_13 op g6 vdd vss sg13g2_inv_4
XI6B_14 op g6 vdd vss sg13g2_inv_4
XI6B_15 op g6 vdd vss sg13g2_inv_4
XI6B_16 op g6 vdd vss sg13g2_inv_4
XI6B_17 op g6 vdd vss sg13g2_inv_4
XI6B_18 op g6 vdd vss sg13g2_inv_4
XI6B_19 op g6 vdd vss sg13g2_inv_4
XI6B_20 op g6 vdd vss sg13g2_inv_4
XI6B_21 op g6 vdd vss sg13g2_inv_4
XI6B_22 op g6 vdd vss sg13g2_inv_4
XI6B_23 op g6 vdd vss sg13g2_inv_4
XI6B_24 op g6 vdd vss sg13g2_inv_4
XI6B_25 op g6 vdd vss sg13g2_inv_4
XI6B_26 op g6 vdd vss sg13g2_inv_4
XI6B_27 op g6 vdd vss sg13g2_inv_4
XI6B_28 op g6 vdd vss sg13g2_inv_4
XI6B_29 op g6 vdd vss sg13g2_inv_4

* CM estimator I2, I2' and I3
XI2_00 cm op vdd vss sg13g2_inv_1 ; 5 units, lambda = 1.67 with I3: the highest-ranked ratio that keeps 55 degrees and the outer CM loop at this stage-1 size
XI2_01 cm op vdd vss sg13g2_inv_1
XI2_02 cm op vdd vss sg13g2_inv_1
XI2_03 cm op vdd vss sg13g2_inv_1
XI2_04 cm op vdd vss sg13g2_inv_1
XI2B_00 cm om vdd vss sg13g2_inv_1 ; matches I2
XI2B_01 cm om vdd vss sg13g2_inv_1
XI2B_02 cm om vdd vss sg13g2_inv_1
XI2B_03 cm om vdd vss sg13g2_inv_1
XI2B_04 cm om vdd vss sg13g2_inv_1
XI3_0 cm cm vdd vss sg13g2_inv_1 ; 3 units
XI3_1 cm cm vdd vss sg13g2_inv_1
XI3_2 cm cm vdd vss sg13g2_inv_1

* CMFB amplifier I4, I5 and reference inverter I7
XI4_0 feed cm vdd vss sg13g2_inv_1 ; 2 units, rho = 2
XI4_1 feed cm vdd vss sg13g2_inv_1
XI5_0 feed feed vdd vss sg13g2_inv_1 ; 1 unit, which carries the common mode alone
XI7_0 feed vref vdd vss sg13g2_inv_1 ; 7 units, beta = 3.5: holds the stage's own CM nearest vref at every corner
XI7_1 feed vref vdd vss sg13g2_inv_1
XI7_2 feed vref vdd vss sg13g2_inv_1
XI7_3 feed vref vdd vss sg13g2_inv_1
XI7_4 feed vref vdd vss sg13g2_inv_1
XI7_5 feed vref vdd vss sg13g2_inv_1
XI7_6 feed vref vdd vss sg13g2_inv_1

* dummies at the ends of the I1 and I6 rows
XDUM_00 vss vdd vdd vss sg13g2_inv_4 ; one at each end of every matched row, off with Y on vss
XDUM_01 vss vdd vdd vss sg13g2_inv_4
XDUM_02 vss vdd vdd vss sg13g2_inv_4
XDUM_03 vss vdd vdd vss sg13g2_inv_4
XDUM_04 vss vdd vdd vss sg13g2_inv_4
XDUM_05 vss vdd vdd vss sg13g2_inv_4
XDUM_06 vss vdd vdd vss sg13g2_inv_4
XDUM_07 vss vdd vdd vss sg13g2_inv_4
XDUM_08 vss vdd vdd vss sg13g2_inv_4
XDUM_09 vss vdd vdd vss sg13g2_inv_4
XDUM_10 vss vdd vdd vss sg13g2_inv_4
XDUM_11 vss vdd vdd vss sg13g2_inv_4
XDUM_12 vss vdd vdd vss sg13g2_inv_4
XDUM_13 vss vdd vdd vss sg13g2_inv_4
XDUM_14 vss vdd vdd vss sg13g2_inv_4
XDUM_15 vss vdd vdd vss sg13g2_inv_4
.ends bb_stage1
