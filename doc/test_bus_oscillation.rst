Stage-1 CM loop oscillating in test code 10
===========================================

At the fast corner in test code 10 the stage-1 CM loop oscillated, with cm1
swinging from 0.25 to 0.68 V at a period of about 19 ns, and cm2 followed.
This was seen in scratch transients of the tbus testbench at fast, run
outside signoff before the resistor was added, with the atest pin kicked by a
current pulse. They are not kept in the repository.

Cause
-----

The cm1 gate is sized for 400 kOhm at the slow corner, so at fast its
on-resistance is about 0.6 kOhm. The 10 pF on the pin then sits almost
directly on the cm node, which is one of the three nodes of the stage-1 CM
loop, and adds a pole near the loop's crossover. With no pin load, or in
codes 01 and 11, the loop was stable.

Fix
---

bb_testbus has a 10 kOhm rppd resistor between the gates' common node and
atest. At the loop's crossover the cm node then sees the resistor rather than
the pin capacitance, and the ringing dies within about 1 us. The resistor adds
about 0.04 mV to the test-bus error, by V R / 100 MOhm. The stab testbench now measures every
loop in every test code, and the test-bus error at slow is 1.75 mV against
the 5 mV row, with every block extracted, in the whole ``signoff run`` that
``.ci/run`` made on a clean clone of commit 46170a9.
