Stage CM loops in the closed channel
====================================

Each stage's CM loop is measured at its CMFB strap in the channel as it is
used: every other loop closed, the outer CM loop included, in every test code,
and with 10 pF and with 1 pF on atest in the codes that select cm1 and cm2.
Measured that way, the channel without input capacitors missed the 45-degree
margin. The stab testbench had held the OTA input CM with an AC-only clamp
while it measured the local loops, and that clamp opened exactly the path
that cost the margin, so it had given 64.0 degrees for stage 1 at tt.

The table gives the worst case at each corner. The first column comes from
``signoff sim signoff/baseband.toml stab --corner tt,slow,fast`` on commit
07ca69f, which has the present testbench and the cells without the input
capacitors. The second comes from the whole ``signoff run
signoff/baseband.toml`` that ``.ci/run`` made on a clean clone of commit
7ee3d94. Both have every block extracted.

======  ======================  ====================================  ===================================
Corner  Loop                    Without input capacitors              With them
======  ======================  ====================================  ===================================
tt      stage-1 CM (degrees)    34.1 (code 10, 1 pF)                  56.3 (code 10, 1 pF)
tt      stage-2 CM (degrees)    36.0 (code 10, 1 pF), none in 10      62.0 (code 10)
slow    stage-1 CM (degrees)    49.2 (code 00)                        59.0 (code 00)
slow    stage-2 CM (degrees)    54.4 (code 10, 1 pF)                  58.9 (code 10, 1 pF)
fast    stage-1 CM (degrees)    none in any case                      50.7 (code 10, 1 pF)
fast    stage-2 CM (degrees)    none in any case                      73.0 (code 11, 1 pF)
tt      outer CM loop (dB)      -5.5 (code 10, 1 pF)                  -14.4 (code 10, 1 pF)
fast    outer CM loop (dB)      -5.3 (code 10, 1 pF)                  -13.9 (code 10, 1 pF)
======  ======================  ====================================  ===================================

"None" means that opening the strap left the rest of the channel with a pair
of right-half-plane poles. The phase then climbs through +180 degrees while
the loop gain is above unity, the margin reads 391 to 411 degrees, and the
measurement refuses it, because the return ratio alone cannot tell whether
the channel is stable then.

Cause
-----

Both stages invert the CM, so the output CM that Rf and Cf return to the
stage-1 inputs closes an outer loop with positive feedback. Above a few MHz
Cf returns most of it, and near the local loops' crossovers (50 to 65 MHz at
tt, 300 to 400 MHz at fast) the outer path took 20 to 25 degrees from each.
In code 10 the selected gate loads cm1, and a lighter pin costs more. With
the stage-1 strap open, the outer path has more than unity gain at DC at tt
and slow, so the stage-1 return ratio is negative at DC (about -470 at tt).
The measurement reads such a loop from -180 degrees, as the one
right-half-plane pole of the opened circuit requires.

Fix
---

``bb_network`` has a 45 um cap_cmim (3.04 pF at tt) from each OTA input to
vss. Against Cf's 1.59 pF it shunts most of what Cf returns near the
crossovers, so the outer CM loop peaks about 9 dB lower and each stage keeps
at least 50 degrees in every case. The differential margin rises at tt and
fast (76.7 and 81.1 degrees from 67.5 and 71.3). The network grows from 16991
to 21182 um2 and the top from 35659 to 42815 um2 (page "Channel layout").

At slow the differential loop crosses over near 1 MHz, where the capacitor
puts a pole into the feedback factor and takes the lead that Rf and Cf gave
it. The differential margin there falls from 85.8 to 72.0 degrees, the
bandwidth rises from 0.70 to 0.81 MHz, and the loop corrects less of stage
2's third harmonic. The model's HD3 at slow moves from -40.43 to -39.62 dBc,
0.38 dB over the -40 dBc stretch row, which gates nothing. On transistors the
func testbench of the same CI run gives -40.87 dBc at slow at its own level of
369 mVppd, against -41.72 dBc at 367 mVppd without the capacitors. Power,
noise and the DC figures do not change.

Crossings
---------

``make crossings`` on commit 7ee3d94 met every row but one at the twelve
crossing corners. At fs, 0.72 V and 0 C the stage-1 CM loop keeps 43.3
degrees in code 10 with 1 pF on atest, against 74.3 degrees with 10 pF, and
the stage-2 CM loop 45.4 degrees in code 11 with 1 pF (page "Crossing
corners"). The gap between 1 pF and 10 pF points at the pin's load on cm1
through the selected gate and the 10 kOhm resistor. This case is listed in
``signoff/pending`` and is not mended, so keep at least 10 pF on atest at
that corner while cm1 is selected.
