* network: gain ratio and pole that bb_network sets around an ideal amplifier

* network, test pins left open
Xdut inp inm ip im outp outm t0 t1 0 bb_network

* Close the loop with an ideal amplifier of 1e6, so that the figures belong to the network alone.
Vcm cm 0 {vdd/2}
Eamp_p outp cm ip im 0.5e6
Eamp_m outm cm im ip 0.5e6

* differential drive at vdd/2
Vin_p inp cm dc 0 ac 0.5
Vin_m cm inm dc 0 ac 0.5

.control
set num_threads=1
ac dec 40 100 100e6
let gain = mag(v(outp) - v(outm)) / mag(v(inp) - v(inm))

* read the ratio at 1 kHz
let ratio = -1
meas ac ratio find gain at=1e3
if ratio < 0
  echo "ERROR: gain ratio measure failed"
  quit 1
end

* read the -3 dB frequency
let corner = ratio / sqrt(2)
let pole = -1
meas ac pole when gain=corner fall=1
if pole < 0
  echo "ERROR: pole measure failed"
  quit 1
end
let pole_mhz = pole / 1e6
echo "ratio = $&ratio"
echo "pole_mhz = $&pole_mhz"
.endc
.end
