* curves: gain, phase and input noise density of the channel against frequency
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

* loads as in the ac testbench
Clp outp 0 1p
Clm outm 0 1p
Rt0 t0 0 1k
Rt1 t1 0 1k
Rat atest 0 100meg
Cat atest 0 10p

.control
set num_threads=1

* write the differential response
ac dec 20 1e3 100e6
let response = v(outp) - v(outm)
let gain_db = db(response)
let phase_deg = 180 / pi * cph(response)
wrdata response.txt gain_db phase_deg
meas ac gain_10k_db find gain_db at=10e3
if length(gain_db) < 100
  echo "ERROR: ac analysis gave no response"
  quit 1
end
echo "gain_10k_db = $&gain_10k_db"

* write the input-referred noise density, with the whole source on the p side
alter vsm ac = 0
alter vsp ac = 1
noise v(outp,outm) vsp dec 10 1e3 10e6
setplot noise1
let density_nv = inoise_spectrum * 1e9
if length(density_nv) < 40
  echo "ERROR: noise analysis gave no spectrum"
  quit 1
end
wrdata density.txt density_nv
let points = length(density_nv)
echo "curve_points = $&points"
.endc
.end
