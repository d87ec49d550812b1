Slow corner: a wrong conclusion about the gain
==============================================

At the slow corner (ss, 0.72 V, 0 C, wcs passives) the first channel gave
0.81 dB of closed-loop gain against the 4.0 dB floor and 114.6 nV/rtHz of
input noise against the 100 nV row. The function testbench gave 3.33 dB,
and the stage-2 CM loop had no gain left, so the stab testbench gave no
figure there. Those figures came from ``signoff sim signoff/baseband.toml
ac --corner slow`` and the same command for ``noise``, ``func`` and
``stab``, on the schematic of the first cells (eight units per stage-2
gain inverter, no output load of its own).

What was concluded
------------------

An inverter unit is biased at its trip point, near threshold. One
sg13g2_inv_1 draws 0.50 uA at tt and 8.5 nA at slow, so its conductance G
falls from 23.4 uS to 0.54 uS, while Rf in series with Rin does not scale.
Eight units per stage-2 gain inverter gave 4.3 uS at slow against the
6.6 uS of the network, a stage-2 gain below one. More units were tried on a
prototype netlist outside the project: 16 units gave 3.19 dB at slow and
45 degrees of differential margin at tt, and 24 units gave 4.01 dB at slow
but 36 degrees at tt and an outer CM loop at +2.4 dB. The note concluded
that no node driven by kit inverters could be made dominant, so the slow
misses were a limit of the topology.

Why it was wrong
----------------

The argument counted only the inverters' own capacitance. A capacitor of
the kit changes it: with a ``cap_cmim`` from each output to vss, the output
becomes the dominant pole of both modes. The differential crossover is then
about Ad1 G2 / (2 pi C_out), which stays under the stage-1 pole at every
corner while G2 is large enough to drive Rf + Rin at slow. Trial runs on a
scratch copy, listed as TR-1 and TR-2 in the design review (second
section), showed it. Those trial runs, like the 16- and 24-unit runs above,
were made outside the repository and cannot be reproduced from it. The
figures of the fix below come from the sign-off run that it names.

=================================================  =========  =======  ==========  ===================================
Change from the first cells                        Slow gain  Slow BW  Slow noise  Stability
=================================================  =========  =======  ==========  ===================================
24 units, 2.65 pF between outp and outm            4.01 dB    0.63     not run     outer CM loop +5.0 dB at tt, fails
24 units, 4.1 pF from each output to vss           4.01 dB    0.69     95.2 nV     every row met
32 units, 5.8 pF from each output to vss           4.43 dB    0.68     93.2 nV     every row met
=================================================  =========  =======  ==========  ===================================

A capacitor between the outputs slows only the differential loop. The
stages' CM gain above the local loops' crossovers stays fast, and the outer
CM loop (stage 1, stage 2 and the network, positive at DC) rises over
unity. The load must go to ground.

Fix
---

The output load is a quantity of the sizing procedure. It takes, in this
order, the fewest stage-2 units that keep 4.4 dB of gain at slow (0.4 dB
over the floor), the smallest load that keeps 55 degrees of differential
margin at every corner, and then the CM estimators and CMFB ratios that
keep 55 degrees on both CM loops and the outer CM loop 4 dB under unity in
every test code, and hold the output CM at the skewed corners. The cells
follow its choice: 32 units per stage-2 gain and CMFB position, and a load
of 60 x 60 um (5.4 pF at tt) on each output. The sizing bench checks at
each corner that the netlist is the procedure's choice and that the
procedure's model agrees with the simulation.

Result
------

The whole ``signoff run signoff/baseband.toml`` of revision 6cf4ec3, with
the core extracted, gives at slow:

======================  ==========  ============
Figure                  Slow        Limit
======================  ==========  ============
gain                    4.43 dB     4.0 to 6.5
bandwidth               0.720 MHz   0.6 to 1.6
noise at 100 kHz        93.3 nV     100 max
function (100 kHz)      4.65 dB     4.0 to 6.5
DM margin               84.5 deg    45 min
stage-1 CM margin       59.2 deg    45 min
stage-2 CM margin       71.4 deg    45 min
outer CM loop           -11.7 dB    -3 max
======================  ==========  ============

The margins are the worst test code. The smallest margin at any corner is
55.4 degrees, on the differential loop at tt, and the channel draws 188 uW
at tt.

Later, the sizing procedure spent the rest of the power row on margin (page
"Sizing trade at the power row"). Stage 2 grew to 36 units for the crossing
ss with bcs passives, which had left 4.14 dB, and stage 1 to 120 units for
the stretch noise. The README's results give the slow figures of those
cells, 4.56 dB of gain and 77.0 nV/rtHz among them.
