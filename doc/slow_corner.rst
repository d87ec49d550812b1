Slow corner: the channel loses its gain
=======================================

At the slow corner (ss, 0.72 V, 0 C, wcs passives) the channel gives 0.81 dB
of closed-loop gain against the 4.0 dB floor, and 114.6 nV/rtHz of input
noise against the 100 nV row. The stage-2 CM loop has no gain left there (its
loop gain stays under 0 dB), so the stab testbench stops at that corner. The
figures come from ``signoff sim signoff/baseband.toml ac --corner slow`` and
the same command for ``noise`` and ``stab``, on the schematic.

Cause
-----

The inverters are biased at their trip point, which is near threshold. One
sg13g2_inv_1 draws 0.50 uA at tt and 8.5 nA at slow, so its transconductance
falls from 23.4 uS to 0.54 uS. The feedback network does not scale. The
output of stage 2 sees Rf in series with Rin, about 6.6 uS, while the eight
units of each stage-2 gain inverter give only 4.3 uS at slow. Stage 2 then
has a gain below one, and the OTA's open-loop gain falls from 34.5 dB at tt
to about 11 dB.

A larger stage 2 does not help. The gain row needs about 24 units per stage-2
gain inverter at slow. At tt the same stage 2 is 43 times stronger. The loop
then crosses 0 dB above the stage-1 pole, and the outer CM loop (stage 1, stage
2 and the network, positive feedback at DC) reaches unity gain. The table
gives the three sizes tried. Each was simulated on a prototype netlist of
this topology with the first-cut CM estimators and without the test bus,
outside signoff, with the same testbench conditions and the double-injection
loop measurement of the stab testbench.

==========  ================  ==========  ==============  ==================
Stage-2     Gain at slow      DM margin   Outer CM loop   Result
units       (dB)              at tt       peak at tt
==========  ================  ==========  ==============  ==================
8           0.80              62.5 deg    -6.9 dB         tt met, slow fails
16          3.19              45.3 deg    -0.6 dB         both fail
24          4.01              35.9 deg    +2.4 dB         tt unstable
==========  ================  ==========  ==============  ==================

The limit is in the kit cell itself. At slow the output conductance of a unit
over its own output capacitance puts every inverter-driven node's pole at
2.5 MHz or lower, whatever the count, while a 0.6 MHz closed-loop bandwidth
needs a loop crossover near 4 MHz. Without a capacitor of its own, neither
stage can be the dominant pole that sets that crossover.

Fix
---

A ``cap_cmim`` from each output to vss makes the output the dominant pole,
so stage 2 can take the units that slow needs without losing the margin at
tt. The sizing procedure chooses both: 32 units per stage-2 gain and CMFB
position, the fewest that give 4.45 dB at slow in its model, and a load of
61 x 61 um (5.6 pF at tt), the smallest that keeps 55 degrees of
differential margin and lets both CM estimators keep their rules. The
channel then gives 4.42 dB and 93.3 nV/rtHz at slow, a bandwidth of
0.68 MHz, and a differential margin of 88.1 degrees there, with every
stability row met at tt, slow and fast in every test code. These figures
come from the ac, noise and stab testbenches at each corner, on the
schematic.
