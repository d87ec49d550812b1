Production test
===============

The analog test pin ``atest`` lets a tester read the three DC levels that
set the channel's operating point: the half-supply reference ``vref`` and
the CM estimator node of each stage, ``cm1`` and ``cm2``. Each is put on the
pin by one transmission gate, selected by the static pins ``t1`` and ``t0``.
Both pins have 1 MOhm pull-downs, so an open pin reads 0 and the channel
stays in mission mode with the gates off.

The estimator nodes are not the stage outputs. Each is the output of the
stage's estimator inverters I2, I2' and I3, which sits where the stage's CMFB
balances it against the reference inverter I7. It lies
where the estimator inverters trip, from 0.38 to 0.73 of the supply over
the corners, and the two stages' nodes stay within 37 mV of each other
(within 17 mV at tt, slow and fast). A stage whose CMFB works
holds its node near the level in the table, and a stage whose outputs have
latched to a rail drives its node far from it.

Procedure
---------

1. Supply the channel at the test supply and keep the inputs at half supply
   through the source, with no signal.
2. Load ``atest`` with the tester's input (at least 100 MOhm, at most
   10 pF).
3. Set the code, wait, and read the pin. Take the codes in the order 01,
   10, 11 and end with 00.
4. Divide each reading by the supply and compare it with its window.

===========  ==========  ===============================================
t1 t0        Pin         Reading
===========  ==========  ===============================================
0 1          vref        half supply from the rppd divider
1 0          cm1         stage-1 CM estimator node
1 1          cm2         stage-2 CM estimator node
0 0          off         floating, held only by leakage and the tester
===========  ==========  ===============================================

Readings
--------

The pin reads the node within 5 mV into 100 MOhm and 10 pF after settling,
in every code and at every corner, which the ``test_bus`` row holds. The
readings and waiting times below are from the tbus testbench in the whole
``signoff run signoff/baseband.toml`` of commit 46170a9 that the README's
results name, with every block extracted. The testbench holds each code for 60 us and reads the pin at its
end. The settling time is from the start of the code change, whose edge
takes 1 us, until the pin stays within 5 mV of that final reading.

==================  ========  ========  ========
Figure              tt        slow      fast
==================  ========  ========  ========
supply (V)          0.80      0.72      0.88
vref node (mV)      399.8     359.8     439.8
cm1 node (mV)       433.6     385.2     487.9
cm2 node (mV)       444.7     392.5     504.3
pin error, vref     0.23      1.34      0.19
pin error, cm1      0.10      1.31      0.08
pin error, cm2      0.11      1.75      0.09
settling 00 to 01   2.81 us   8.29 us   2.37 us
settling 01 to 10   0.91 us   5.09 us   0.74 us
settling 10 to 11   0.67 us   2.34 us   0.64 us
pin in code 00      45.3 mV   1.8 mV    156.3 mV
==================  ========  ========  ========

The pin errors are in mV. In mission mode every gate is off and the pin is
held only by the 100 MOhm load against the gates' leakage, so its level in
code 00 means nothing. The largest step in the testbench is from that level
to vref, which takes 8.3 us at slow. Wait at least 20 us after every code
change, which leaves more than twice that.

Windows
-------

Judge each reading as a fraction of the supply, so that one window serves
every test supply.

The windows hold every reading of the tbus testbench at tt, slow and fast
(the whole sign-off run named above) and at the twelve crossing corners
(``make crossings`` on commit 01b45b7, which has the core cells of the
sign-off run with the other blocks then simulated as schematics, page
"Crossing corners"), widened by the 5 mV that the pin may differ
from its node, at 0.72 V, and by 10 mV for the difference of two readings.

=================  =====================  ===========================
Reading            Window                 Spread of the nodes
=================  =====================  ===========================
vref / vdd         0.493 to 0.507         0.4998 at every corner
cm1 / vdd          0.388 to 0.698         0.395 (fs) to 0.691 (sf)
cm2 / vdd          0.368 to 0.737         0.376 (fs) to 0.730 (sf)
cm1 - cm2          -47 to +36 mV          -36.4 (sf) to +25.2 mV (fs)
=================  =====================  ===========================

The estimator nodes sit at the trip point of their inverters, which moves
far with the skew between NMOS and PMOS, so their own windows are wide,
about 0.3 of the supply. The two stages skew together, and the difference
between cm1 and cm2 stays within 37 mV at every corner, under a tenth of the
nodes' own spread, so, without mismatch, it is the sharper test of the two
CMFB loops. It is widest at sf and fs; the two estimators have different
ratios (lambda 1.67 in stage 1, 2.5 in stage 2), and their trip points part
most with the skew between NMOS and PMOS.

What a reading outside its window means
---------------------------------------

- vref outside its window, with the supply correct: the divider is open or
  shorted, or its node is loaded. Both stages then bias at a wrong level, so
  the other readings are not judged.
- vref in its window and cm1 outside: the first stage's CMFB does not hold
  its CM. Its outputs may be latched to a rail, or a CMFB inverter or strap is
  broken. The channel's gain and CM error are then not met.
- cm2 outside with cm1 in its window: the same for the second stage, whose
  CM is the channel's output CM.
- cm1 and cm2 each in their windows but their difference outside: one of
  the two CM loops is damaged, although the process spread still places both
  nodes in the wide windows. Mismatch alone also moves the difference
  outside this window in some healthy parts, so do not fail a part on the
  difference alone until the window has been set from mismatch runs or
  production data.
- The same reading in every code, or a reading near 0 V in code 01: the
  decoder or a transmission gate is broken, and the other codes cannot be
  trusted.
- A reading that keeps drifting after the wait: a CM loop oscillates or the
  pin is loaded beyond 10 pF.

The mismatch of the estimator nodes was not simulated, so the windows hold
the process, supply and temperature spread only. Widen them with the spread
of the first production lots.
