Design review
=============

The plan was reviewed before design by readers who had only the
specification and the plan, and a second reading of the plan followed. Each
finding below gives the failing case, its severity, what the design does
about it and the test or run that covers it. The figures are from the
schematic at tt unless a corner is named, from the runs that the README's
results table names.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 34 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR-1
     - CM loop ratios at the largest kit ratio give a stage-1 CM loop gain of
       50 to 80 through three inverter-only nodes, which oscillates.
     - serious
     - The ratios stay small (stage 1: lambda 1.25, rho 1, beta 2; stage 2:
       lambda 1, rho 1, beta 1.5). The 128 I6 gates on the stage-1 feed node
       against two-unit I4 and I5 make feed the dominant CM pole, so no extra
       capacitance is needed. The sizing script models the three nodes, the
       test bus's off capacitance on cm and the outer CM loop, and picks the
       largest ratios that keep 55 degrees and the outer loop 5 dB under
       unity at tt, slow and fast; the cells follow its choice. Stage-1 CM
       margin 63.0 degrees and stage-2 86.2 degrees at tt.
     - ``pm_cm_stage1`` and ``pm_cm_stage2`` rows (stab testbench) at every
       corner; the sizing bench's predicted and simulated margins; the loop
       model's known-answer test in ``tests/test_sizing_*``; the func and
       startup transients.
   * - DR-2
     - Hand estimates of 2 to 3 uA and 80 to 170 nV/rtHz per inverter unit
       made the noise size cost several times the power row.
     - serious
     - The unit figures are measured at every corner by the sizing bench
       before the budget: 0.50 uA and 111 nV/rtHz at tt. Stage 1 uses 64
       units per gain and CMFB inverter for noise, and the channel draws
       133 uW at tt. Power is counted by position, once.
     - ``noise`` and ``power`` rows; the sizing bench's unit figures.
   * - DR-3
     - One large kit cell per position draws one length and width mismatch
       that does not shrink with area, 9.2 mV of offset sigma against 8 mV.
     - serious
     - I1, I1', I6 and I6' of stage 1 are each 16 separate sg13g2_inv_4
       instances. 3.03 mV input-referred sigma over 50 samples at tt.
     - ``offset`` row (50 fixed-seed samples); the sizing bench's offset
       prediction with its per-instance term.
   * - DR-4
     - The gain formula used 1.5/A0 for the loop error.
     - minor
     - The sizing script uses G0/(1 + (1 + Rf/Rin')/A0) with
       Rin' = 50.5 kOhm.
     - ``gain`` row; the formula's known-answer test; the sizing bench's
       predicted against simulated gain.
   * - DR-5
     - The power table counted the CMFB inverters twice.
     - minor
     - The sizing script lists power by position, each position once.
     - ``power`` row; the power count's known-answer test.
   * - DR-6
     - The test-bus error is V (Rth + Ron)/100 MOhm, and a gate wider than
       needed hangs its off capacitance on cm1 or cm2 inside a CM loop.
     - minor
     - bb_vref has a 40 kOhm Thevenin resistance (44 kOhm at wcs). The
       gates are sized for Ron under 400 kOhm at slow and no wider, which
       leaves about 19 fF of off capacitance on cm1 and cm2, which the
       sizing model carries; stage 1's I3 has four units for it. The pin load made the stage-1
       CM loop oscillate in code 10 at fast, so a 10 kOhm series resistor
       isolates the pin. The error is 2.3 mV at slow.
     - ``test_bus`` row; the stab testbench, which measures every loop in
       every test code.
   * - DR-7
     - The decoder has no clock, so OpenROAD would report zero slack with
       nothing timed.
     - minor
     - Not built yet: the decoder's flow comes with its logic bench.
     - ``flow_setup`` and ``flow_hold`` rows, listed in ``signoff/pending``.
   * - DR-8
     - Undriven test pins let the decoder inputs float.
     - minor
     - bb_channel has 1.0 MOhm rhigh pull-downs on t0 and t1. The tbus
       testbench also runs with the pins released. The Icarus reset test is
       not built yet.
     - ``test_bus`` testbench (released pins); ``logic_reset`` row, listed
       in ``signoff/pending``.
   * - DR-9
     - An oscillating stage still gives an operating point, a wrapped phase
       reads -180.2 degrees as +179.8, and a first entry into a band passes
       before an oscillation grows.
     - serious
     - The stab post script unwraps the phase, requires exactly one 0 dB
       crossing and a positive gain margin. The startup post script takes
       the last exit from the bands and fails when a signal is outside at
       the end. Every figure made by a ``meas`` stops its run when the
       measure fails. The cm testbench prints the output CM ripple of a
       settled transient.
     - ``tests/test_measure_*`` (an unstable three-pole case, the wrapped
       phase, two crossings and none, settling waveforms); ``pm_*`` and
       ``startup`` rows.
   * - DR-10
     - The 60 nV stretch row needs four to sixteen times the stage-1 units,
       over the power row.
     - minor
     - Printed only, never traded against power. 67.6 nV/rtHz at tt.
     - ``noise_stretch`` row (stretch).
   * - R2-1
     - A local CM loop broken at its I6 gates leaves the outer CM loop
       (stage 1, stage 2, Rf and Cf, positive at DC) closed, and the circuit
       after the break can be unstable, so the margin can read 360 degrees
       high.
     - serious
     - The stab testbench opens the outer loop for the local loops with an
       AC-only clamp of the OTA input CM, which keeps the network's
       loading, and measures the outer loop with both local loops closed,
       in every test code. Its peak is -4.9 dB at tt in code 10, the worst
       code (stab testbench, schematic). The sizing procedure models the
       selected gate and holds the peak at -4 dB in every test code. A
       stage 2 of 24 units without the output load took it to +2.4 dB in a
       prototype run outside signoff.
     - the project's ``cm_outer_loop`` row (stab testbench) and
       ``sizing_outer_loop`` row;
       the outer-loop tests in ``tests/test_measure_*``.
   * - R2-2
     - A start-up figure that records when a signal leaves its band passes a
       CM that returns only at 150 us, and a differential output that never
       settles.
     - serious
     - The startup post script reports the last instant at which either CM
       or the differential output is outside its band, from 90% supply, and
       fails if any of the three is outside at the end.
     - ``startup`` row; the settling tests in ``tests/test_measure_*``.
