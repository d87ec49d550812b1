* startup: the channel from a supply ramp at 0 V
.include benches/bb_channel_wires.spice
.param ramp = 10u

* supply ramp and channel
Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Xdut inp inm outp outm t0 t1 atest vdd 0 bb_channel

* 1 kOhm differential source, its CM following vdd/2
Ecm src_cm 0 vdd 0 0.5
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
set wr_singlescale
set wr_vecnames
save vdd outp outm xdut.vref xdut.xcore.o1p xdut.xcore.o1m
tran 20n 250u uic
let vref = v(xdut.vref)
let cm1 = (v(xdut.xcore.o1p) + v(xdut.xcore.o1m)) / 2
let cm2 = (v(outp) + v(outm)) / 2
let vdiff = v(outp) - v(outm)
wrdata startup.txt vdd vref cm1 cm2 vdiff
.endc
.end
