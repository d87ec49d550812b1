* bb_vref half-supply reference
.subckt bb_vref vref vdd vss
XRtop vdd vref vss rppd w=0.5e-6 l=157.3e-6 ; 80 kOhm: Thevenin 40 kOhm typical, 44 kOhm at wcs, under the 50 kOhm budget
XRbot vref vss vss rppd w=0.5e-6 l=157.3e-6 ; matches XRtop, same orientation
.ends bb_vref
