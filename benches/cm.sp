* cm: output common-mode error from vref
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
save outp outm xdut.vref xdut.xcore.o1p xdut.xcore.o1m
tran 10n 20u

* settle check over the last 5 us: an oscillating stage shows here
let out_cm = (v(outp) + v(outm)) / 2
let stage1_cm = (v(xdut.xcore.o1p) + v(xdut.xcore.o1m)) / 2
let ripple_hi = -1e9
let ripple_lo = -1e9
meas tran ripple_hi max out_cm from=15u to=20u
meas tran ripple_lo min out_cm from=15u to=20u
if ripple_lo < -1e8
  echo "ERROR: ripple measure failed"
  quit 1
end
let ripple_mv = (ripple_hi - ripple_lo) * 1e3

* average the last 2 us
let cm_avg = -1e9
let ref_avg = -1e9
let cm1_avg = -1e9
meas tran cm_avg avg out_cm from=18u to=20u
meas tran ref_avg avg v(xdut.vref) from=18u to=20u
meas tran cm1_avg avg stage1_cm from=18u to=20u
if cm_avg < -1e8 or ref_avg < -1e8 or cm1_avg < -1e8
  echo "ERROR: CM measure failed"
  quit 1
end
let err_signed_pct = 100 * (cm_avg - ref_avg) / ref_avg
let err_pct = abs(err_signed_pct)
let stage1_err_pct = 100 * abs(cm1_avg - ref_avg) / ref_avg
let vref_v = ref_avg
echo "err_pct = $&err_pct"
echo "err_signed_pct = $&err_signed_pct"
echo "stage1_err_pct = $&stage1_err_pct"
echo "ripple_mv = $&ripple_mv"
echo "vref_v = $&vref_v"
.endc
.end
