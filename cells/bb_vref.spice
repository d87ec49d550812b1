* bb_vref half-supply reference
.subckt bb_vref vref vdd vss

* Each 80 kOhm unit is two series segments, drawn D T B B T D in one row.
* A segment's heads add their contact resistance, so l was set to 78.51 um
* against the kit model, which keeps each pair within 3 Ohm of the 157.3 um unit at tt.
XRtop_a vdd top_mid vss rppd w=0.5e-6 l=78.51e-6 ; upper unit, 80 kOhm with XRtop_b: Thevenin 40 kOhm typical, 44 kOhm at wcs, under the 50 kOhm budget
XRtop_b top_mid vref vss rppd w=0.5e-6 l=78.51e-6 ; upper unit, second segment
XRbot_a vref bot_mid vss rppd w=0.5e-6 l=78.51e-6 ; lower unit, matches the upper one in size and orientation
XRbot_b bot_mid vss vss rppd w=0.5e-6 l=78.51e-6 ; lower unit, second segment

* row end dummies, shorted to vss
XRdum_l vss vss vss rppd w=0.5e-6 l=78.51e-6 ; keeps the outer segments' neighbours alike
XRdum_r vss vss vss rppd w=0.5e-6 l=78.51e-6 ; keeps the outer segments' neighbours alike
.ends bb_vref
