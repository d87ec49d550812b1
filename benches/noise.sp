* noise: input-referred noise density of the channel
.include benches/bb_channel_wires.spice

* supply and channel
Vdd vdd 0 {vdd}
Xdut inp inm outp outm t0 t1 atest vdd 0 bb_channel

* 1 kOhm differential source, CM at vdd/2; the noise input is the p-side EMF
Vcm src_cm 0 {vdd/2}
Vsp src_p src_cm dc 0 ac 1
Rsp src_p inp 500
Rsm src_cm inm 500

* loads
Clp outp 0 1p
Clm outm 0 1p
Rt0 t0 0 1k
Rt1 t1 0 1k
Rat atest 0 100meg
Cat atest 0 10p

* lone Rin unit, to show that rppd makes its thermal noise
Vlone lone_in 0 dc 0 ac 1
XRlone lone_in lone_out 0 rppd w=0.5e-6 l=98.2e-6
Clone lone_out 0 1f
Videal ideal_in 0 dc 0 ac 1
Rideal ideal_in ideal_out 50k
Cideal ideal_out 0 1f
Vlone_dc lone_dc 0 dc 0.1
XRlone_dc lone_dc 0 0 rppd w=0.5e-6 l=98.2e-6

.control
set num_threads=1

* measure the channel at 10 kHz, 100 kHz and 1 MHz
noise v(outp,outm) vsp dec 1 10e3 1e6
setplot noise1
let density = inoise_spectrum
if length(density) < 3
  echo "ERROR: noise analysis gave no spectrum"
  quit 1
end
let vn_nv = density[1] * 1e9
let vn_10k_nv = density[0] * 1e9
let vn_1m_nv = density[2] * 1e9
echo "vn_nv = $&vn_nv"
echo "vn_10k_nv = $&vn_10k_nv"
echo "vn_1m_nv = $&vn_1m_nv"

* compare the lone resistor with an ideal resistor of its value, 4kTR at the same temperature
op
let r_lone = 0.1 / abs(i(vlone_dc))
alter rideal = $&r_lone
noise v(lone_out) vlone dec 1 100e3 100e3
let lone_density = inoise_spectrum
set lone_density = "$&lone_density"
noise v(ideal_out) videal dec 1 100e3 100e3
let rppd_noise_ratio = $lone_density / inoise_spectrum
echo "rppd_noise_ratio = $&rppd_noise_ratio"
.endc
.end
