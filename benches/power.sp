* power: supply power of the channel
.include benches/bb_channel_wires.spice

* supply and channel
Vdd vdd 0 {vdd}
Xdut inp inm outp outm t0 t1 atest vdd 0 bb_channel

* 1 kOhm differential source at vdd/2, no signal
Vcm src_cm 0 {vdd/2}
Rsp src_cm inp 500
Rsm src_cm inm 500

* loads
Clp outp 0 1p
Clm outm 0 1p
Vt0 t0_drv 0 0
Vt1 t1_drv 0 0
Rt0 t0_drv t0 1k
Rt1 t1_drv t1 1k
Rat atest 0 100meg
Cat atest 0 10p

.control
set num_threads=1
save vdd i(vdd)
tran 10n 20u

* average over the last 10 us of a settled run
let supply_power = -v(vdd) * i(vdd)
let p_avg = -1e9
meas tran p_avg avg supply_power from=10u to=20u
if p_avg < -1e8
  echo "ERROR: power measure failed"
  quit 1
end
let p_uw = p_avg * 1e6
echo "p_uw = $&p_uw"
.endc
.end
