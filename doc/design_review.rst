Design review
=============

The plan was reviewed before design by readers who had only the
specification and the plan, and a second reading of the plan followed. Each
finding below gives the failing case, its severity, what the design does
about it and the test or run that covers it. The figures are from the
whole ``signoff run signoff/baseband.toml`` that ``.ci/run`` made on a clean
clone of commit 7ee3d94, with every block extracted, at tt unless a corner
is named. Figures from other runs name them.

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
     - The CMFB gain stays small (stage 1: lambda 1.67, rho 2, beta 3.5;
       stage 2: lambda 2.5, rho 1, beta 5.5). The 240 I6 gates on the
       stage-1 feed node against a two-unit I4 and one-unit I5 make feed the dominant
       CM pole, so no extra capacitance is needed. The sizing script models the three nodes, the
       test bus's off capacitance on cm and the outer CM loop, and picks the
       ratios that keep 55 degrees with the outer loop opened and the outer
       loop 4 dB under unity in every test code at tt, slow and fast; the
       cells follow its choice. In the closed channel, with the outer loop
       closed and 10 pF or 1 pF on atest, the stage-1 CM margin is 56.3
       degrees and the stage-2 margin 62.0 degrees at tt in the worst case,
       and 50.7 degrees at fast for stage 1 (RV-10).
     - ``pm_cm_stage1`` and ``pm_cm_stage2`` rows (stab testbench) at every
       corner; the sizing bench's predicted and simulated margins; the loop
       model's known-answer test in ``tests/test_sizing_*``; the func and
       startup transients.
   * - DR-2
     - Hand estimates of 2 to 3 uA and 80 to 170 nV/rtHz per inverter unit
       made the noise size cost several times the power row.
     - serious
     - The unit figures are measured at every corner by the sizing bench
       before the budget: 0.50 uA and 111 nV/rtHz at tt. Stage 1 uses 120
       units per gain and CMFB inverter, 64 for the noise row and the rest
       for the stretch row, and the channel draws 293 uW at tt. Power is
       counted by position, once.
     - ``noise`` and ``power`` rows; the sizing bench's unit figures.
   * - DR-3
     - One large kit cell per position draws one length and width mismatch
       that does not shrink with area, 9.2 mV of offset sigma against 8 mV.
     - serious
     - I1, I1', I6 and I6' of stage 1 are each 30 separate sg13g2_inv_4
       instances. 1.73 mV input-referred sigma over 50 samples at tt on the
       extracted blocks; 2.03 mV over 300 samples on the schematic
       (``make mismatch`` on commit 91ec730).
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
       isolates the pin. The error is 1.75 mV at slow.
     - ``test_bus`` row; the stab testbench, which measures every loop in
       every test code.
   * - DR-7
     - The decoder has no clock, so OpenROAD would report zero slack with
       nothing timed.
     - minor
     - The SDC sets a virtual clock with input and output delays on every
       port, and the timing script stops when an endpoint is unconstrained
       or no output is timed. Worst setup slack 11.4 ns and hold slack
       8.2 ns over the slow and fast corners (the decoder is unchanged).
     - ``flow_setup``, ``flow_hold`` and ``flow_routing`` rows (flow bench);
       the report readers' tests in ``tests/test_logic.py``.
   * - DR-8
     - Undriven test pins let the decoder inputs float.
     - minor
     - bb_channel has 1.0 MOhm rhigh pull-downs on t0 and t1. The tbus
       testbench also runs with the pins released. The Icarus reset test
       powers up with t0 and t1 released to 0 and counts unknown outputs:
       none.
     - ``test_bus`` testbench (released pins); ``logic_reset`` row.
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
     - The 60 nV stretch row was said to need four to sixteen times the
       stage-1 units, over the power row. That arithmetic was wrong (TR-4).
     - minor
     - Stage 1 takes the rest of the power row after the binding rows'
       margins (RV-5): 120 units a gain position instead of 64, for
       59.6 nV/rtHz at tt on the extracted blocks at 293 uW.
     - ``noise_stretch`` row (stretch); the page "Sizing trade at the power
       row".
   * - R2-1
     - A local CM loop broken at its I6 gates leaves the outer CM loop
       (stage 1, stage 2, Rf and Cf, positive at DC) closed, and the circuit
       after the break can be unstable, so the margin can read 360 degrees
       high.
     - serious
     - The loop measurement reads a loop that is negative at DC from -180
       degrees and refuses a margin beyond 180 degrees, which is how the case
       shows (391 to 411 degrees at fast before the input capacitors of
       RV-10). The stab testbench measures the local loops in the closed
       channel and the outer loop with both local loops closed, in every
       test code. Its peak is -14.4 dB at tt and -13.9 dB at fast in code 10
       with 1 pF on atest, the worst case. The sizing procedure models the
       selected gate and holds the peak at -4 dB in every test code. A
       stage 2 of 24 units without the output load took it to +2.4 dB in a
       prototype run outside the repository, which is not kept.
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
   * - TR-1
     - At slow one inverter unit draws 8.5 nA, so eight units per stage-2
       gain inverter gave a stage-2 gain under one into Rf + Rin: 0.81 dB of
       closed-loop gain and 114.6 nV/rtHz. A larger stage 2 alone pushed the
       differential crossover over the stage-1 pole at tt.
     - serious
     - A cap_cmim from each output to vss makes the output the dominant
       pole. The sizing procedure chooses the stage-2 count (36 units, the
       fewest whole inv_4 for 4.4 dB at slow and 4.2 dB at every crossing)
       and then the load (66 x 66 um; with the input capacitors 19 um is the
       smallest side for 55 degrees of differential margin, 40 um the
       smallest at which this design keeps every rule, and 75 um the largest
       MIM that keeps the bandwidth). Slow gain 4.57 dB, bandwidth
       0.812 MHz, noise 77.2 nV/rtHz, DM margin 71.9 degrees. The note "Slow corner: a wrong conclusion about the
       gain" gives the history.
     - ``gain``, ``bandwidth``, ``noise``, ``function`` and ``pm_*`` rows at
       slow; the sizing bench's ``sizing_choice``, ``sizing_gain`` and
       ``sizing_dm_margin`` rows at slow.
   * - TR-2
     - A capacitor between outp and outm slows only the differential loop,
       and the outer CM loop peaked at +5.0 dB at 89 MHz at tt in a trial
       run.
     - serious
     - The load capacitors go from each output to vss, so they slow the
       common mode as much. Outer CM loop -14.4 dB at tt, -15.2 dB at slow
       and -13.9 dB at fast, worst case, with the input capacitors of RV-10.
     - the project's ``cm_outer_loop`` row in every test code at every
       corner; ``sizing_outer_loop``.
   * - TR-3
     - The inverters' trip point moves from the divider's half supply at the
       skewed corners: with the trial 32-unit stage 2, the output CM error at
       sf and 0.72 V was 5.8% at 85 C and 4.9% at 0 C against 4%.
     - serious
     - The sizing procedure holds each stage's own CM and the output CM at
       the eight sf and fs crossings as well as at tt, slow and fast, and
       chooses I7 for it (beta 3.5 in stage 1 and 5.5 in stage 2). The output
       CM error is at most 0.34% at every crossing (``make crossings`` on
       commit 7ee3d94).
     - the crossing record (page "Crossing corners"), which runs the cm,
       tbus and startup testbenches at every sf and fs crossing.
   * - RV-1
     - A model built from the OTA's open-loop gain with Rf + Rin in series
       as its load reads the slow gain about 0.45 dB high, because Rf's
       forward current counts against a stage-2 output conductance far
       under 1/Rf there.
     - serious
     - The model carries stage 2 as a transconductance with its own output
       conductance, both from block runs of bb_ota, and applies Rin, Rf,
       Cf, the output capacitance and the load once, on each side. Its gain
       at 10 kHz is within 0.0007 dB of the extracted transistors at slow
       and within 0.0005 dB at tt and fast.
     - ``model_gain`` row at every corner; the known-answer test of a stage
       with an output conductance much smaller than 1/Rf in
       ``tests/test_model_fit.py``.
   * - RV-2
     - With the core drawn, the sizing bench read kit-cell instances and the
       stab testbench broke each CM loop across a wire resistor inside the
       stage, which a capacitance-only extraction removes.
     - serious
     - The feed and I6-gate nets of each stage are core ports, joined by a
       strap in ``cells/bb_channel.spice``, where the stab testbench breaks
       the loop; benches of bb_ota alone add the straps. The sizing bench
       reads the counts from the cell files and the wires from the
       extracted netlist, and its twelve rows run on the extracted core.
       The break at the strap gives the same margins as the old break inside
       the stage, to the last digit, in every code at tt, slow and fast on
       the schematic (``make breaks``, recorded in the core layout notes).
     - the ``sizing_*`` rows on the extracted core; ``make breaks`` and the
       section "Break points of the CM loops" of the core layout notes.
   * - RV-3
     - Once the core is drawn, a patch to a drawn cell's schematic leaves
       the extracted simulation unchanged, so a circuit fault planted there
       is not simulated.
     - serious
     - The CMFB-polarity fault patches the channel-level strap Rstrap_1 in
       ``cells/bb_channel.spice``, which stays schematic. The layout fault
       ``tests/faults/layout_missing_via.patch`` changes the layout script
       and rebuilds the GDS with ``make layout``.
     - signoff's faults check in ``signoff/baseband.toml`` (caught by
       ``cm_error``) and ``signoff/core.toml`` (caught by LVS).
   * - RV-4
     - A selected test-bus gate adds about 2.3 dB to the outer CM loop in
       code 10, while the procedure held only mission mode at -5 dB.
     - serious
     - The sizing model carries the selected gate, its 10 kOhm series
       resistor and the pin load in each test code, and the procedure holds
       the outer loop at -4 dB in every code at tt, slow and fast. The
       isolation resistor stays at 10 kOhm. Worst case is code 10 with 1 pF
       on atest: -14.4 dB at tt, -13.9 dB at fast.
     - ``cm_outer_loop`` row in all four codes at every corner;
       ``sizing_outer_loop``.
   * - TR-4
     - DR-10's arithmetic was wrong: the OTA's share of the noise falls with
       the square root of the stage-1 units over a resistor floor of about
       50 nV/rtHz at 27 C, so the 60 nV row needs about 120 units a
       position, not four to sixteen times 64.
     - serious
     - The sizing procedure grows stage 1 for the stretch row with the power
       that the binding rows leave. At 120 units the noise is 59.6 nV/rtHz at
       tt and 77.2 at slow, against 66.4 and 93.3 before.
     - ``noise`` and ``noise_stretch`` rows; ``sizing_noise``; the page
       "Sizing trade at the power row".
   * - RV-5
     - The margin aims do not all fit under the power row unless the order
       in which they are bought is fixed.
     - serious
     - The procedure spends up to 295 uW at tt in a stated order (crossing
       gain, output CM under mismatch, stretch noise, HD3) and prints the
       power after each step (``choice_step_*_uw``). The design reaches
       every aim: 190.4 uW after the crossing gain, 201.6 after the mismatch
       lever, 294.3 after stage 1 (model, count times 1.03), 293.0 uW
       simulated.
     - ``power`` row; ``sizing_power``; the page "Sizing trade at the power
       row".
   * - RV-6
     - A larger I6 with the stage-1 estimator unchanged slows stage 1's local
       CMFB, and the outer CM loop rises toward the -3 dB row, most at fast
       in code 10.
     - serious
     - The outer loop at -4 dB in every code at every corner and crossing is
       a hard rule of the procedure, and the 120-unit stage 1 has its own
       estimator (I2 5, I3 3, I4 2, I5 1, I7 7) rather than the 64-unit one
       scaled. The model reads -14.3 dB at tt and -14.2 dB at fast in code
       10, -13.7 dB at the worst crossing; each candidate of the trade page
       records its peak.
     - ``cm_outer_loop`` row in every code at every corner;
       ``sizing_outer_loop``; the crossing record.
   * - RV-7
     - The cm testbench printed the magnitude of the CM error, so a sigma
       taken from it (0.78%) is not the sigma of the error (1.27%), and a
       rule calibrated on it would pass a design that fails.
     - serious
     - The cm testbench prints the signed error as well, the mismatch record
       gives its mean and sigma, and the procedure's mismatch rule, scaled to
       the signed sigma of a 300-sample run, holds the mean plus 4 sigma
       under 4%. Stage 2's estimator and reference are doubled for it.
       Over 300 samples at tt with every block extracted no sample passes
       4%, the worst is 2.79%, and the signed error has a sigma of 0.91%,
       so 4% lies 4.3 sigma from its mean (``make mismatch`` on commit
       91ec730).
     - ``make mismatch`` (page "Offset and common-mode error over 300
       mismatch samples"); the mismatch tests in
       ``tests/test_sizing_mismatch.py``.
   * - TR-5
     - HD3 at slow was -39.5 dBc from the model, over the -40 dBc stretch
       row, because each stage-2 gain inverter has little bias there for
       its peak output current.
     - minor
     - Stage 2 at 36 units, which the crossing gain needs, gave -40.4 dBc
       from the model and -41.2 dBc on transistors at 400 mVppd. The input
       capacitors of RV-10 take some loop gain at slow, and the model now
       gives -39.6 dBc, over the row, and the func testbench -40.9 dBc at
       369 mVppd. A stage 2 of 48 units with an 8.2 pF load gave -43.3 and
       -44.5 dBc at the same power by taking three cells from stage 1, which
       then misses the 60 nV row (the candidate "distortion first" of the
       trade page, before the input capacitors).
     - ``hd3`` row (stretch, model); ``make attempt`` with
       ``sweeps/attempts/distortion_first.patch``.

   * - RV-8
     - The top could not pass LVS while ``bb_channel`` held ideal wire
       resistors and capacitors; removing them would merge the nets where
       the stab testbench breaks its loops; and a top configuration with one
       tt row would leave the drawn wires unchecked at slow and fast.
     - serious
     - ``cells/bb_channel.spice`` is the top's netlist with no ideal
       element. The wires move to ``benches/bb_channel_wires.spice``, which
       the testbenches of ``signoff/baseband.toml`` include, with values
       from the drawn top (straps 64.9 and 37.7 Ohm, outputs 67.1 Ohm each,
       3.1 to 7.6 fF). ``signoff/channel.toml`` lists bb_channel alone and
       judges gain, bandwidth, noise, CM error and function at tt, slow and
       fast on the whole extracted channel; stability stays on the leaves
       with the wrapper's break points.
     - DRC, LVS, lef and the five rows of ``signoff/channel.toml``; the
       wrapper-against-top test in ``tests/test_channel_top.py``.
   * - RV-9
     - The decoder's routed flow GDS is 120 by 120 um, larger than the rest
       of the channel together, and its synthesis is not the netlist that
       the testbenches simulate, so it could not be the layout.
     - serious
     - ``layout/bb_testdec.py`` places and wires the six kit cells of
       ``build/cells/bb_testdec.spice`` in one row, 16.32 by 5.39 um, and LVS
       compares them with that netlist. The flow keeps its routing and
       slack rows.
     - DRC, LVS and the decode row of ``signoff/testdec.toml``; its planted
       Via2 fault, caught by LVS.
   * - RV-10
     - With the outer CM loop closed, the stage-1 CM loop kept 34.1 degrees
       at tt (code 10, 1 pF pin).
     - serious
     - A 3.04 pF cap_cmim from each OTA input to vss: 56.3 degrees.
     - ``pm_cm_stage1`` and ``pm_cm_stage2`` rows.
   * - LY-1
     - The gain ratio Rf/Rin and the two sides must match by construction,
       not by luck of placement.
     - layout
     - The six rppd units stand side by side with one orientation in the
       order dummy, Rf_p1, Rf_m2, Rin_p, Rin_m, Rf_p2, Rf_m1, dummy: each
       side's Rin lies midway between its two Rf units, so a linear gradient
       leaves Rf/Rin unchanged, and the two sides' centroids lie one 2 um
       pitch apart. The end dummies are in the schematic, shorted to vss.
     - ``network_ratio`` row (1.99 to 2.01) of ``signoff/network.toml``; the
       planted contact fault, caught by LVS.
   * - LY-2
     - The MIM plates set the pole and the output load, and a plate
       drawn differently on one side would unbalance the two outputs.
     - layout
     - The six cap_cmim stand as three mirrored pairs either side of the
       resistor row (Cload_m under Cf_p, which share outm, with Cin_p beside
       Cf_p, and likewise Cload_p, Cf_m and Cin_m on the right), and the
       script draws the right half as the mirror image of the left. The top keeps its own wires off the plates: they run in the
       channel above the network and over the core, and reach the network
       only at its pins between the plates.
     - ``network_pole`` row; the gain and bandwidth rows of
       ``signoff/channel.toml`` at tt, slow and fast.
   * - LY-3
     - Wires that cross the amplifier's inputs couple onto the summing
       nodes, where any charge is amplified.
     - layout
     - The inputs ip and im run from the core's input spines to the
       network's pins, 2 um apart in the middle of the resistor row, on
       tracks of their own in the channel between the network and the core.
       They cross each other once there, Metal4 over Metal5, and no other
       net crosses them. The top adds 4.2 and 3.1 fF to them.
     - The noise and gain rows on the extracted top; the top's own spacing
       check, which stops the script where two nets come within 0.4 um.

   * - AT-1
     - Spending the stage-2 mismatch lever's 11 uW on stage 1 instead (124
       stage-1 units, stage 2's CMFB at the ratios' fewest units) gains only
       0.3 nV/rtHz at tt.
     - minor
     - Not adopted. Its outer CM loop reaches -4.37 dB at fast, 1.4 dB from
       the -3 dB row, its stage-2 CMFB is the one whose spread passed 4% in
       1 of 300 samples, and its cm testbench did not finish at fast within
       30 minutes. The procedure buys the mismatch lever before stage 1.
     - ``make attempt`` with ``sweeps/attempts/noise_first.patch``; the page
       "Sizing trade at the power row".
