* ac: closed-loop gain and bandwidth of the channel
.include benches/bb_channel_wires.spice

* supply and channel
Vdd vdd 0 {vdd}
Xdut inp inm outp outm t0 t1 atest vdd 0 bb_channel

* 1 kOhm differential source, CM at vdd/2
Vcm src_cm 0 {vdd/2}
Vsp src_p src_cm dc 0 ac 0.5
Vsm src_cm src_m dc 0 ac 0.5
Rsp src_p inp 500
Rsm src_m inm 500

* loads: 1 pF per output, test pins low through 1 kOhm, atest into 100 MOhm and 10 pF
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
ac dec 40 1e3 100e6
let vout_db = db(v(outp) - v(outm))

* measure passband gain at 10 kHz
let gain_at_10k = -1000
meas ac gain_at_10k find vout_db at=10e3
if gain_at_10k < -999
  echo "ERROR: gain measure failed"
  quit 1
end

* measure the -3 dB frequency below the passband
let gain_db = gain_at_10k
let corner_db = gain_db - 3
let bw_found = -1
meas ac bw_found when vout_db=corner_db fall=1
if bw_found < 0
  echo "ERROR: bandwidth measure failed"
  quit 1
end
let bw_mhz = bw_found / 1e6
echo "gain_db = $&gain_db"
echo "bw_mhz = $&bw_mhz"
.endc
.end
