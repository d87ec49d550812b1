* bb_ota two-stage amplifier core
.subckt bb_ota ip im op om cm1 cm2 feed1 g6_1 feed2 g6_2 vref vdd vss
Xstage1 ip im o1p o1m cm1 feed1 g6_1 vref vdd vss bb_stage1
Xstage2 o1p o1m op om cm2 feed2 g6_2 vref vdd vss bb_stage2
.ends bb_ota
