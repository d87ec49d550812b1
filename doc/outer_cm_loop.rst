Outer CM loop reaching unity gain
=================================

The channel has a third CM loop besides the two local ones. The output CM of
stage 2 returns to the input of stage 1 through Rf and Cf, and stage 1 and
stage 2 each invert the CM, so this loop is positive feedback at DC. Each
local CMFB holds its stage's CM gain low at DC, but above the local loop's
crossover the stage's CM gain rises toward its differential gain, and Cf
returns most of the output CM to the input.

With 16 units per stage-2 gain inverter the outer loop peaked at -0.6 dB at
tt, and with 24 units at +2.4 dB, with a negative margin, which is an
oscillation. These two figures come from prototype runs outside the repository,
which the note "Slow corner: a wrong conclusion about the gain" describes,
and cannot be reproduced from it. A local CM loop broken at its I6 gates with this outer loop
still closed leaves a circuit that can itself be unstable, and its margin can
then read 360 degrees too high. Before the input capacitors described below,
that was the case at fast for both stages, and the loop measurement refuses
such a reading (page "Stage CM loops in the closed channel").

Fix
---

The output load goes from each output to vss, so it slows the common mode
as much as the differential mode. A capacitor between the two outputs
would slow only the differential loop and leave the stage gains fast above
the local loops' crossovers. The sizing procedure models the outer loop as
a CM half circuit of the whole channel, with the selected test-bus gate,
its series resistor and the pin load in each test code, and keeps its peak
at -4 dB or lower in every code at tt, slow and fast.

A 3.04 pF cap_cmim from each OTA input to vss shunts most of what Cf returns
above the local loops' crossovers. The stab testbench measures the outer
loop with both local loops closed, in mission mode and in each test code,
with 10 pF and with 1 pF on atest in codes 10 and 11, and the project's
``cm_outer_loop`` row holds its peak at -3 dB or lower. The worst case is
code 10 with 1 pF, where the selected gate loads cm1: -14.4 dB at tt, -15.2
dB at slow and -13.9 dB at fast. The same testbench measures each local loop
at its strap in the closed channel, with this outer loop closed as the
channel is used: the stage-1 CM loop keeps 56.3 degrees at tt, 59.0 at slow
and 50.7 at fast in its worst case, and the stage-2 CM loop 62.0, 58.9 and
73.0. These figures come from the whole ``signoff run
signoff/baseband.toml`` that ``.ci/run`` made on a clean clone of commit
7ee3d94, with every block extracted.
