Sizing trade at the power row
=============================

The power row allows 300 uW at 0.8 V, 27 C and typical process. The
binding rows need only part of it: stage 1 at the noise budget (64 units a
gain position), stage 2 at the fewest units for 4.4 dB of gain at slow, the
estimators and the divider drew 188 uW. The rest buys margin and the two
stretch rows, and the sizing procedure spends it in a fixed order, up to
295 uW at tt as the channel draws it, so that 5 uW stay under the row for
mismatch and extraction. The page "Sizing of the inverter OTA" (section
"Procedure" of ``sizing/README.md``) gives the rules. This page gives what
each step took and the candidates that spent the same power differently.

What each step took
-------------------

The procedure prints the channel power at tt after each step, as the count
by position times 1.03. The figures come from the sizing bench at tt on the
extracted core of commit 70e5468 (``signoff sim signoff/baseband.toml
sizing --corner tt``).

=====================  ==========  =================================================================
Step                   Power (uW)  What it bought
=====================  ==========  =================================================================
gain floor             183.8       stage 1 at 64 units, stage 2 at 32 units, 4.4 dB at tt, slow, fast
crossing gain          190.4       stage 2 at 36 units, 4.2 dB at every crossing (4.14 dB before)
CM under mismatch      201.6       stage 2's estimator and reference doubled, 3.9% at 4 sigma
outer CM loop          (in the     the 120-unit stage 1 with an estimator of its own, 23 units,
                       next step)  9.5 uW, which keeps the outer loop at -5.5 dB (model, tt)
stretch noise          294.3       stage 1 at 120 units a gain position, 59.0 nV/rtHz (model)
HD3                    294.3       no stage-2 cell fits in the 0.7 uW that is left
=====================  ==========  =================================================================

No aim gave way. Stage 2 at 36 units, bought for the crossing gain, also
brought HD3 at slow under the stretch row, so the last step needed no power
of its own. The input capacitors added later for the CM loops' margin take
that back (page "Stage CM loops in the closed channel"). The outer CM loop needed no scaled estimator: the procedure's
estimator at 120 units (lambda 1.67, rho 2) has fewer units than the
64-unit one (lambda 2.75, rho 1) and keeps the loop further from its bound.

The specification's budget of about 150 uW
------------------------------------------

The specification gives a power budget of about 150 uW at typical beside
the 300 uW row. That budget cannot hold together with the 60 nV/rtHz
stretch row. At the measured 0.50 uA per inverter unit, stage 1's four
gain and CMFB positions at the 120 units that the stretch row needs draw
199 uW by themselves. Even the binding rows alone take 184 uW: stage 1 at
the noise budget draws 106 uW, stage 2 at the 32 units that the slow gain
needs 53 uW, the estimators and references 21 uW and the divider 4 uW
(count times 1.03, model at tt). The stretch noise costs about 93 uW more.

Candidates
----------

Each candidate other than the adopted design is a patch in
``sweeps/attempts/`` that ``make attempt ATTEMPT=PATCH`` applies to a copy
of the project, draws and simulates; ``make attempt ATTEMPT=adopted`` runs
the same benches on the project itself. Every figure is from the extracted
core, except the model's HD3. The transistor HD3 is the func testbench at
slow with its level set for 400 mVppd, and the margin and the outer CM loop
are the worst of tt, slow and fast in every test code.

.. list-table::
   :header-rows: 1

   * - Figure
     - Landed
     - Adopted
     - Noise first
     - Distortion first
   * - stage-1 units a gain position
     - 64
     - 120
     - 124
     - 108
   * - stage-1 I2, I3, I4, I5, I7 (units)
     - 11, 4, 1, 1, 6
     - 5, 3, 2, 1, 7
     - 5, 3, 2, 1, 7
     - 5, 3, 2, 1, 7
   * - stage-2 units a gain position
     - 32
     - 36
     - 36
     - 48
   * - stage-2 I2, I3, I4, I5, I7 (units)
     - 5, 2, 2, 2, 11
     - 10, 4, 4, 4, 22
     - 5, 2, 2, 2, 11
     - 10, 4, 4, 4, 22
   * - load side (um)
     - 60
     - 66
     - 66
     - 74
   * - power at tt (uW)
     - 188.0
     - 293.0
     - 288.0
     - 293.0
   * - noise at tt, slow (nV/rtHz)
     - 66.4, 93.3
     - 59.5, 77.0
     - 59.3, 76.3
     - 60.3, 78.0
   * - gain at slow (dB)
     - 4.43
     - 4.56
     - 4.57
     - 4.84
   * - HD3 at slow, model (dBc)
     - -39.5
     - -40.4
     - -40.4
     - -43.3
   * - HD3 at slow, transistors at 400 mVppd (dBc)
     - -40.3
     - -41.2
     - -41.2
     - -44.5
   * - thinnest phase margin (deg)
     - 55.3, DM at tt
     - 62.2, stage-1 CM at fast
     - 58.0, stage-2 CM at tt
     - 58.5, stage-1 CM at fast
   * - outer CM loop peak (dB)
     - -5.39 at fast
     - -5.64 at fast
     - -4.37 at fast
     - -5.01 at fast
   * - output CM error beyond 4% in 300 samples
     - 1 (worst 4.81%, signed sigma 1.27%)
     - 0 (worst 2.78%, signed sigma 0.91%)
     - not run (a)
     - not run (b)

(a) The cm testbench at fast did not finish within signoff's 30 minutes for
this candidate, so its run stopped before the mismatch samples. Its stage-2
CMFB is the landed design's, whose 300 samples passed 4% once.

(b) Only the two samples that show the testbench works were run. Its CMFB is
the adopted design's.

The outer CM loop peaks in code 10 in every candidate. Every candidate meets
every binding row at tt, slow and fast in these runs, and the margins and
the outer CM loop hold their rows with room.

The figures of the landed and adopted designs and of the two other
candidates come from ``python -m sweeps.attempt PATCH --samples 2 --cores 2``
(``--adopted`` for the adopted design), which ``make attempt ATTEMPT=PATCH``
runs with 300 samples, on commit 7c278a5 (no change to the cells or the
benches beside it), with the patches of ``sweeps/attempts/``: ``landed``,
``noise_first`` and ``distortion_first``. The output CM counts come from
``make mismatch`` on commit 401f1d0 for the adopted design, and from the
cm testbench over 300 samples on commit 70e5468 with the cells of cc6ca79
for the landed one, which ``make attempt ATTEMPT=sweeps/attempts/landed.patch``
repeats. The 300-sample runs were not made for the other two candidates,
because each takes about 6 core-hours on the 120-unit extracted core, and
the cm testbench of the noise-first candidate stalled at fast as note (a)
says.

Reading the table
-----------------

The adopted design is the only candidate that keeps every aim of the
procedure. The noise-first candidate spends the 11 uW of the stage-2
mismatch lever on four more stage-1 units and gains 0.3 nV/rtHz at tt, but
it keeps the landed stage-2 CMFB, whose spread passed 4% once in 300
samples, its outer CM loop comes within 1.4 dB of the -3 dB row at fast, and
its cm testbench stalls at fast. The distortion-first candidate moves 12 units a gain position from
stage 1 to stage 2 at the same power: HD3 at slow falls by 3 dB and the slow gain rises
by 0.3 dB, but the noise misses the 60 nV/rtHz row at tt. The stretch rows
are both met by the adopted design, by 0.5 nV/rtHz and 0.4 dB (model), so
either more HD3 margin or more noise margin costs the other.

These candidates were simulated before the input capacitors, with each
stage's CM loop measured with the outer CM loop opened. With the input
capacitors, the adopted design keeps the noise stretch row by 0.4 nV/rtHz
and misses the HD3 stretch row at slow by 0.38 dB on the model, and its
thinnest margin is 50.7 degrees, the stage-1 CM loop at fast in code 10
with 1 pF on atest (the CI run of commit 7ee3d94). The candidates were not
simulated again.
