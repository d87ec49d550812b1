* offset: input-referred offset of one mismatch sample
.include benches/bb_channel_wires.spice

* supply and channel
Vdd vdd 0 {vdd}
Xdut inp inm outp outm t0 t1 atest vdd 0 bb_channel

* 1 kOhm differential source at vdd/2, EMF zero for the offset
Vcm src_cm 0 {vdd/2}
Vsp src_p src_cm dc 0 ac 0.5
Vsm src_cm src_m dc 0 ac 0.5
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

* output offset from a settled transient, because a failed operating point would pass silently
save outp outm
tran 10n 10u
let vout = v(outp) - v(outm)
let out_offset = -1e9
meas tran out_offset avg vout from=8u to=10u
if out_offset < -1e8
  echo "ERROR: offset measure failed"
  quit 1
end

* this sample's own gain at 10 kHz
ac lin 1 10e3 10e3
let gain_lin = abs(v(outp) - v(outm))
if gain_lin < 0.5
  echo "ERROR: gain of this sample too low to refer the offset"
  quit 1
end
let vos_mv = 1e3 * tran1.out_offset / gain_lin
let out_offset_mv = 1e3 * tran1.out_offset
echo "vos_mv = $&vos_mv"
echo "out_offset_mv = $&out_offset_mv"
.endc
.end
