Output CM error under mismatch
==============================

The output CM error row holds at every corner without mismatch, 0.2% at the
worst of tt, slow and fast. Over 300 fixed-seed mismatch samples at tt on
the extracted core it now holds in every sample too: no sample passes 4%,
the worst is 2.78%, and the signed error has a sigma of 0.91%. Two designs
before this one missed the tail, and this note gives their cause and the
rule that sizes the present one.

Cause
-----

Each stage's CMFB compares its CM estimator node with the reference inverter
I7 through the amplifier I4 and its load I5. A trip-point mismatch between
these inverters is an offset at the input of the CM loop itself, so the
loop's gain does not reduce it. A shift of I7 acts as vref moved on its
gates and reaches the output at the reference gain, near 1, and a shift of
I2, I4 or I5 reaches it through the estimator's gain. The kit's inverter
unit has 7.1 mV of trip-point sigma from its area term, which falls with
the square root of the units in a position, so a CMFB of few units has a
large output CM spread. In the landed design, stage 2's I4 and I5 had two
units each and I7 eleven.

The cm testbench printed only the magnitude of the error, and the sigma of
the magnitude, 0.78% in the landed design, read as if 4% were 5 sigma away.
The signed error, which the testbench now prints as ``err_signed_pct``, has
a sigma of 1.27% there, so 4% was about 3.2 sigma, and one sample in 300
passed it.

Fix
---

The sizing procedure predicts the output CM sigma from the unit's
trip-point spread: each position's spread, from the area term and the
per-instance term of the mismatch table, drives its G times the shift into
the node that it drives, and the DC half circuit of both stages and the
network carries it to the output. The prediction reads the signed sigma of
the landed design 4% low (1.22% against 1.27%), so the procedure scales it
by 1.04. The rule holds the mean of the signed error plus 4 sigma under the
4% row, and the procedure takes the fewest whole multiples of stage 2's
estimator and reference that keep it. Doubling all six positions keeps
lambda, rho and beta, so the operating point stays, and halves the variance
of the stage's own shares. Twice the landed counts (I2 10, I3 4, I4 4, I5 4,
I7 22) give 3.9% at 4 sigma by the model, and the 300-sample run gives a
signed sigma of 0.91% and 3.70% at 4 sigma. The page "Sizing of the inverter
OTA" (``sizing/README.md``) gives the rule and its calibration.

Designs
-------

.. list-table::
   :header-rows: 1

   * - Design
     - View
     - Samples beyond 4%
     - Worst
     - Signed sigma
     - Run
   * - CMFB counts before the procedure held the CM at the skewed corners
     - schematic
     - 9 of 300
     - 5.20% (seed 91)
     - not printed
     - ``make mismatch`` on commit 24474d0
   * - The landed design, 64 stage-1 units, stage 2's CMFB at the ratios'
       fewest units
     - extracted
     - 1 of 300
     - 4.81% (seed 71)
     - 1.27%
     - ``signoff sim signoff/baseband.toml cm --samples 300`` on commit
       70e5468 with the cells of cc6ca79, which
       ``make attempt ATTEMPT=sweeps/attempts/landed.patch`` repeats
   * - The landed design with every stage-2 CM position doubled
     - extracted
     - 0 of 300
     - 2.75% (seed 256)
     - not printed
     - ``make attempt`` with ``sweeps/attempts/stage2_cm_doubled.patch`` on
       commit 37f11bb
   * - This revision, the procedure's choice: 120 stage-1 units, stage 2's
       CMFB doubled
     - extracted
     - 0 of 300
     - 2.78% (seed 235)
     - 0.91%
     - ``make mismatch`` on commit 401f1d0 (page "Offset and common-mode
       error over 300 mismatch samples")

The third design was the first to meet the tail. It was not adopted then,
because the sizing procedure that the cells follow had no rule on the CM
loops' mismatch. The fourth is that design's CMFB with the procedure's rule,
in the channel whose stage 1 grew for the stretch noise. Stage 2's I7 still
gives the largest share of the spread (0.58% of the 0.94% that the model
predicts), then stage 1's I7 (0.33%) and stage 2's I2 and I2' (0.29% each),
which the sizing bench prints as ``choice_cm_sigma_*_pct`` (this bench at tt
on the extracted core of commit 70e5468).
