Output CM error under mismatch
==============================

The output CM error row holds at every corner, 0.05% at the worst of tt,
slow and fast. Over 300 fixed-seed mismatch samples at tt it does not hold in
every sample, so the record of ``make mismatch`` stays open in
``signoff/pending``.

Cause
-----

Each stage's CMFB compares its CM estimator node with the reference inverter
I7 through the amplifier I4 and its load I5. A trip-point mismatch between
these inverters is an offset at the input of the CM loop itself, so the
loop's gain does not reduce it. The kit's inverter unit has 7.1 mV of
trip-point sigma from its area term, which falls with the square root of the
units in a position. In stage 2, whose CM is the channel's output CM, I4 and
I5 have two units each and I7 eleven, and I7 acts through beta = 5.5, so the
estimator node moves by several millivolts per sigma. Divided by the
estimator's lambda of 2.5, that leaves an output CM sigma near 1.2% of vref,
against a 4% limit, about 3.2 sigma.

Attempts
--------

.. list-table::
   :header-rows: 1

   * - Design
     - View
     - Samples beyond 4%
     - Worst
     - Run
   * - CMFB counts before the procedure held the CM at the skewed corners
     - schematic
     - 9 of 300
     - 5.20% (seed 91)
     - ``make mismatch`` on commit 24474d0
   * - This revision, the procedure's choice
     - extracted
     - 1 of 300
     - 4.81% (seed 71)
     - ``make mismatch`` on commit fba7ecd
   * - Every stage-2 CM position doubled (I2, I2', I3, I4, I5, I7)
     - extracted
     - 0 of 300
     - 2.75% (seed 256)
     - ``make attempt`` on commit 37f11bb

The third design is ``sweeps/attempts/stage2_cm_doubled.patch``, which
``make attempt`` applies to a copy of the project in ``build/attempt``. It
keeps lambda, rho and beta, so the nominal operating point is unchanged, and
halves the variance of the CM loop's offset. Its output CM error over the 300
samples has a mean magnitude of 0.79% and a sigma of 0.59%, against 1.00%
and 0.78% for this revision, close to the factor of the square root of two
that the analysis gives. Its stab run at tt met every margin (DM 55.4,
stage-1 CM 56.7, stage-2 CM 65.5 degrees, outer CM loop -7.3 dB in the worst
code), and its cm runs at tt, slow and fast without mismatch kept the output
CM error under 0.053%. The 27 added inverter units draw about 11 uW more at
tt by the unit current, which was not simulated. The summary of the run is
``build/attempt/stage2_cm_doubled/summary.txt``. The script and the patch
are those of commit 37f11bb, and the cells they patched are those of commit
5a1b487, which 37f11bb keeps.

Status
------

The third design meets the tail, so the row is not out of reach. It is not
adopted in this revision, because the cells follow the sizing procedure,
whose ``sizing_choice`` row fails on a netlist that differs from its choice,
and the procedure has no rule on the CM loops' mismatch yet. Adopting it
needs that rule (for example a bound on the predicted output CM sigma from
the unit's area term and each position's units), a new choice, the core
drawn again, and the CI run, the crossings and this record repeated on the
new cells. Until then the row stays in ``signoff/pending`` with the figure of
this revision.
