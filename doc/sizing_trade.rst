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
brings HD3 at slow under the stretch row, so the last step needs no power
of its own. The outer CM loop needed no scaled estimator: the procedure's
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

CANDIDATE_TABLE

RUN_NOTES
