* func: the whole channel amplifying a 100 kHz tone to 400 mVppd
.include benches/bb_channel_wires.spice
.param tone = 100e3
.param vin_peak = 0.1064

* supply and channel
Vdd vdd 0 {vdd}
Xdut inp inm outp outm t0 t1 atest vdd 0 bb_channel

* 1 kOhm differential source at vdd/2; 0.1064 V differential peak gives about 400 mVppd out
Vcm src_cm 0 {vdd/2}
Vsp src_p src_cm sin(0 {vin_peak/2} {tone})
Vsm src_cm src_m sin(0 {vin_peak/2} {tone})
Rsp src_p inp 500
Rsm src_m inm 500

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
set wr_singlescale
set wr_vecnames
save src_p src_m outp outm
tran 20n 60u
let vin = v(src_p) - v(src_m)
let vout = v(outp) - v(outm)
wrdata func.txt vin vout
.endc
.end
