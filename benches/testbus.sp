* testbus: on-resistance of the vref path of bb_testbus alone

* supply and bus, vref code selected
Vdd vdd 0 {vdd}
Vsel_vref sel_vref 0 {vdd}
Vsel_vref_n sel_vref_n 0 0
Vsel_cm1 sel_cm1 0 0
Vsel_cm1_n sel_cm1_n 0 {vdd}
Vsel_cm2 sel_cm2 0 0
Vsel_cm2_n sel_cm2_n 0 {vdd}
Xdut sel_vref sel_vref_n sel_cm1 sel_cm1_n sel_cm2 sel_cm2_n vref cm1 cm2 atest vdd 0 bb_testbus

* inputs at half supply
Vvref vref 0 {vdd/2}
Vcm1 cm1 0 {vdd/2}
Vcm2 cm2 0 {vdd/2}

* atest held at half supply, stepped 10 mV across it
Vat atest_hold 0 {vdd/2}
Vstep atest atest_hold 0

.control
set num_threads=1
dc Vstep -5m 5m 10m

* read the path resistance from vref to atest, Riso included
let path_current = vvref#branch
if length(path_current) < 2
  echo "ERROR: the dc sweep of atest gave no two points"
  quit 1
end
let step_current = abs(path_current[1] - path_current[0])
if step_current < 1e-12
  echo "ERROR: no current flows from vref to atest, so the vref gate is open"
  quit 1
end
let ron_kohm = 0.01 / step_current / 1000
echo "ron_kohm = $&ron_kohm"
.endc
.end
