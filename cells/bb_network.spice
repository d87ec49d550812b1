* bb_network channel passives
.subckt bb_network inp inm ip im outp outm t0 t1 vss

* input resistors
XRin_p inp ip vss rppd w=0.5e-6 l=98.2e-6 ; 50 kOhm unit, 98.2 um measured against the kit model with its contacts
XRin_m inm im vss rppd w=0.5e-6 l=98.2e-6 ; matches XRin_p

* feedback, Rf as two Rin units in series
XRf_p1 outm rf_p vss rppd w=0.5e-6 l=98.2e-6 ; Rin unit
XRf_p2 rf_p ip vss rppd w=0.5e-6 l=98.2e-6 ; Rin unit
XRf_m1 outp rf_m vss rppd w=0.5e-6 l=98.2e-6 ; Rin unit
XRf_m2 rf_m im vss rppd w=0.5e-6 l=98.2e-6 ; Rin unit
XCf_p ip outm cap_cmim w=32.5e-6 l=32.5e-6 ; 1.590 pF, with 100 kOhm a 1.00 MHz pole; bottom plate on the output side
XCf_m im outp cap_cmim w=32.5e-6 l=32.5e-6 ; matches XCf_p

* input capacitors
XCin_p ip vss cap_cmim w=45e-6 l=45e-6 ; 3.04 pF: shunts the output CM that Cf returns to the stage-1 inputs, so each stage's CM loop keeps 50 degrees in every test code; bottom plate on vss
XCin_m im vss cap_cmim w=45e-6 l=45e-6 ; matches XCin_p

* array end dummies, shorted to vss so that LVS drops them
XRdum_left vss vss vss rppd w=0.5e-6 l=98.2e-6 ; gives XRf_p1 the same neighbour as the inner units
XRdum_right vss vss vss rppd w=0.5e-6 l=98.2e-6 ; gives XRf_m1 the same neighbour as the inner units

* output loads
XCload_p outp vss cap_cmim w=66e-6 l=66e-6 ; 6.5 pF, the smallest that keeps 55 degrees of differential margin
XCload_m outm vss cap_cmim w=66e-6 l=66e-6 ; matches XCload_p

* test pin pull-downs, so that open pins read mission mode
XRpd_t0 t0 vss vss rhigh w=0.5e-6 l=42e-6 b=7 ; 1.0 MOhm
XRpd_t1 t1 vss vss rhigh w=0.5e-6 l=42e-6 b=7 ; 1.0 MOhm
.ends bb_network
