* open_loop: DC gain of bb_ota alone into the channel's network

* supply and core, with the CMFB straps that the channel adds
Vdd vdd 0 {vdd}
Vref vref 0 {vdd/2}
Xdut ota_ip ota_im op om cm1 cm2 feed1 g6_1 feed2 g6_2 vref vdd 0 bb_ota
Rstrap_1 feed1 g6_1 50
Rstrap_2 feed2 g6_2 20

* 1 kOhm differential source at vdd/2, no signal
Vcm src_cm 0 {vdd/2}
Rsp src_cm inp 500
Rsm src_cm inm 500

* network and loads as in bb_channel
XRin_p inp ip 0 rppd w=0.5e-6 l=98.2e-6
XRin_m inm im 0 rppd w=0.5e-6 l=98.2e-6
XRf_p1 om rf_p 0 rppd w=0.5e-6 l=98.2e-6
XRf_p2 rf_p ip 0 rppd w=0.5e-6 l=98.2e-6
XRf_m1 op rf_m 0 rppd w=0.5e-6 l=98.2e-6
XRf_m2 rf_m im 0 rppd w=0.5e-6 l=98.2e-6
XCf_p ip om cap_cmim w=32.5e-6 l=32.5e-6
XCf_m im op cap_cmim w=32.5e-6 l=32.5e-6
XCload_p op 0 cap_cmim w=62e-6 l=62e-6
XCload_m om 0 cap_cmim w=62e-6 l=62e-6
Clp op 0 1p
Clm om 0 1p

* Open the loop for AC only: the inductors keep the DC feedback that biases the
* core, and the capacitors drive its inputs at 1 kHz.
Lbreak_p ip ota_ip 1e9
Lbreak_m im ota_im 1e9
Cdrive_p drive_p ota_ip 1
Cdrive_m drive_m ota_im 1
Vdrive_p drive_p 0 dc 0 ac 0.5
Vdrive_m drive_m 0 dc 0 ac -0.5

.control
set num_threads=1
ac lin 3 900 1100
let a0 = db((v(op) - v(om)) / (v(ota_ip) - v(ota_im)))

* read the open-loop gain at 1 kHz
let a0_db = -1000
meas ac a0_db find a0 at=1e3
if a0_db < -999
  echo "ERROR: open-loop gain measure failed"
  quit 1
end
echo "a0_db = $&a0_db"
.endc
.end
