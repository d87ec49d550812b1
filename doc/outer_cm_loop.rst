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
oscillation. A local CM loop measured with this outer loop closed can also
read a margin 360 degrees too high, because the circuit left after the break
is itself unstable.

Fix
---

Stage 2 keeps eight units per gain inverter, which puts the outer loop's
peak at -6.8 dB at tt. The stab testbench measures the outer loop with both
local loops closed and prints its peak, which a goal holds at -6 dB or
lower. It measures each local loop with the outer loop opened by an AC-only
clamp of the OTA input CM, which keeps the network's loading.
