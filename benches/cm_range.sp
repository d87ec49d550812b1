* cm_range: output CM error and passband gain against the source common mode
.include benches/bb_channel_wires.spice

* supply and channel
Vdd vdd 0 {vdd}
Xdut inp inm outp outm t0 t1 atest vdd 0 bb_channel

* 1 kOhm differential source, CM stepped around vdd/2
Vcm src_cm 0 {vdd/2}
Vsp src_p src_cm dc 0 ac 0.5
Vsm src_cm src_m dc 0 ac 0.5
Rsp src_p inp 500
Rsm src_m inm 500

* loads as in the ac testbench
Clp outp 0 1p
Clm outm 0 1p
Rt0 t0 0 1k
Rt1 t1 0 1k
Rat atest 0 100meg
Cat atest 0 10p

.control
set num_threads=1
let supply = @vdd[dc]
let steps = 13
let shift = vector(steps) * 0.025 - 0.15
let cm_error = vector(steps)
let gain = vector(steps)

* step the source CM from 150 mV under half supply to 150 mV over it
let index = 0
repeat 13
  let source = supply / 2 + shift[index]
  alter vcm dc = source
  op
  let reference = v(xdut.vref)
  let cm_error[index] = 100 * ((v(outp) + v(outm)) / 2 - reference) / reference
  ac lin 1 10e3 10e3
  let gain[index] = db(v(outp) - v(outm))
  destroy all
  let index = index + 1
end

let shift_mv = shift * 1000
setplot const
setscale shift_mv
wrdata cm_range.txt cm_error gain
let worst_cm = vecmax(abs(cm_error))
let lowest_gain = vecmin(gain)
echo "worst_cm_err_pct = $&worst_cm"
echo "lowest_gain_db = $&lowest_gain"
.endc
.end
