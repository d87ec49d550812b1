Behavioural model
=================

``model/bb_channel.va`` is a Verilog-A model of one channel with the ports
``inp inm outp outm vdd vss``. It contains the active-RC network and an OTA
macromodel, and OpenVAF compiles it. The model uses only continuous-time
constructs (``ddt``, ``white_noise``, ``flicker_noise``), so it is safe in
ngspice's OSDI interface. Its parameters come from block runs of bb_ota and of
the channel's kit passives at the corner that is being judged. The closed
channel is never used for a fit, so the model's closed-loop gain is a
prediction that can be held against the transistors.

Equations
---------

Each side has its own network, named after the channel's instances. For the
ip side:

.. math::

   I_{inp \to ip} = \frac{V_{inp} - V_{ip}}{R_{in,p}}, \qquad
   I_{outm \to ip} = \frac{V_{outm} - V_{ip}}{R_{f,p}}
      + C_{f,p} \frac{d}{dt}(V_{outm} - V_{ip})

The im side is the same with ``outp``. Each OTA input has its input capacitor
(``cin_p`` on ip, ``cin_m`` on im) and the OTA's own ``cin_ota`` to vss, and
each output has ``cload + co2``.

Stage 1 is a differential gain with one pole, driven by the input plus the
offset and the input noise:

.. math::

   v_{id} = V_{ip} - V_{im} - v_{os} + e_n, \qquad
   v_1 = \frac{a_1}{1 + s / (2 \pi p_1)} \, v_{id}

The noise density is :math:`e_n^2 (1 + f_c / f)`, as a ``white_noise`` and a
``flicker_noise`` source. Stage 2 is a transconductance into each output with
the output's own conductance, and a CM conductance that pulls the output CM to
:math:`(1 + \epsilon_{cm}) V_{dd} / 2`:

.. math::

   I_{outp} = \frac{g_{o2}}{2} (v_{od} + k_{3,out} v_{od}^3)
            - \frac{g_{m2}}{2} (v_1 + k_{3,gm} v_1^3)
            + g_{cm} (v_{oc} - (1 + \epsilon_{cm}) V_{dd} / 2)

and :math:`I_{outm}` with the first two terms negated. The network loads the
outputs once, through Rf, Cf and the load capacitors. Because stage 2 is a
transconductance with its own conductance, Rf's forward current reduces the
loaded gain to :math:`(a_1 g_{m2} - 1/R_f) / (g_{o2} + 1/R_f)` per side, as
it does on transistors. An open-loop gain measured with Rf + Rin in series as
the load would read about 0.45 dB high at slow, where :math:`g_{o2}` is a sixth
of :math:`1/R_f`.

Parameters
----------

The ``model`` command bench (``python3 -m model.bench``) builds every deck
from ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, so the core is the
extracted bb_ota once its layout key is set. bb_ota is driven from ideal
sources at vdd/2, with bb_vref and the channel's CMFB straps around it.

====================================  ==================================================================
Parameter                             Block run
====================================  ==================================================================
rin, rf, cf, cload, cin (each side)   Each group of kit passives alone, at 1 kHz (R) and 1 MHz (C); wire capacitors of bb_channel added
a1                                    Stage-1 differential gain at 1 kHz, outputs open
p1                                    One-pole fit of stage 1 down to half its gain, outputs held at AC ground by 1 F
gm2, go2, co2                         go2 and co2 from a differential current into the outputs (inputs held), gm2 = a2 go2 with a2 the stage-2 gain at 1 kHz
gcm                                   CM current into the outputs at 1 kHz
cin_ota                               Input admittance of bb_ota from 100 kHz to 1 MHz
vos, cm_err                           DC sweep of the input, outputs open: zero crossing and output CM over vref there
k3_gm                                 DC sweep with both outputs held at vref: cubic fit of the output current against v1 over 1.5 times the current of the 400 mVppd tone, or the open sweep's range of v1 if wider
k3_out                                Cubic of the open-output sweep over +-0.25 V, with the part of k3_gm that it contains added back
en, fc                                ``.noise`` of bb_ota from 100 Hz to 1 MHz, input-referred, fitted to white plus 1/f
====================================  ==================================================================

The network's parameters are named after the channel's instances, so
``cin_p`` and ``cin_m`` are the input capacitors ``XCin_p`` and ``XCin_m`` of
bb_network, with the wire capacitors on ip and im. ``cin_ota`` is the
capacitance that bb_ota itself puts on each input. The bench stops if the
network has no input capacitor on either side.

Stage 1 is fitted with the outputs held because the closed loop's load holds
them near AC ground at the frequencies where p1 matters. With the outputs
open, the stage-2 Miller capacitance puts a pole 1.7 to 1.9 times lower on
stage 1 and the model's bandwidth at slow reads 24% high.

Every table is read with a check on its vectors, and a missing, garbled or
short table stops the bench with an error. The bench prints the parameters
(``param_*``) and its consistency checks (``check_*``), then runs the
transistor channel and the model in the conditions of the ac testbench (1 kOhm
differential source, 1 pF per output, gain at 10 kHz) and prints
``gain_err_db``, the magnitude of the model's gain minus the transistors'.
``hd3_dbc`` comes from a transient of the model at 100 kHz, with the source
rescaled until the output is within 0.5% of 400 mVppd.

Results
-------

Each row comes from the model testbench, and the transistor HD3 column from
the func testbench's transient of the whole channel at its own level, in the
whole ``signoff run signoff/baseband.toml`` that ``.ci/run`` made on a clean
clone of commit 7ee3d94 (the README's results), with every block extracted
by Magic (capacitance only) and joined by the top's wires as lumped
elements.

======  ===========  ==========  ===========  ==========  =========  ===========  ===========================
Corner  Transistors  Model gain  gain_err_db  Transistor  Model      Model HD3    Transistor HD3 (func)
        gain (dB)    (dB)                     BW (MHz)    BW (MHz)   (dBc)
======  ===========  ==========  ===========  ==========  =========  ===========  ===========================
tt      5.5755       5.5758      0.00027      0.9928      0.9942     -90.52       -87.58 at 402 mVppd
slow    4.5653       4.5660      0.00066      0.8123      0.8552     -39.62       -40.87 at 369 mVppd
fast    5.4517       5.4521      0.00046      1.2025      1.2043     -78.07       -77.94 at 397 mVppd
======  ===========  ==========  ===========  ==========  =========  ===========  ===========================

The model_gain row (at most 0.3 dB) is met at every corner with a wide margin.
The gain at 10 kHz depends on the DC parameters only, and the block runs give
these within 0.2% (``check_a0``, the model's open-loop gain, against
``check_a0_dc`` from the DC sweep).

The hd3 stretch row (at most -40 dBc) is missed at slow by 0.38 dB on the
model, and the func testbench's transistors give -40.87 dBc at their own
level of 369 mVppd. The input capacitors on the OTA inputs moved the model's
figure from -40.43 dBc, because at slow they take some of the loop gain at
the third harmonic (page "Stage CM loops in the closed channel"). Before
them, with the func testbench's level set again for 400 mVppd, the
transistors gave -41.2 dBc at slow (``make attempt`` on the cells of that
time, page "Sizing trade at the power row"), about 0.8 dB better than the
model. At slow one inverter unit draws 8.5 nA, so
each 36-unit stage-2 gain inverter has about 0.31 uA of bias and must deliver
about 1.4 uA peak into Rf, Cf and the load at 400 mVppd. Its transconductance then
rises with the swing as in weak inversion (``k3_gm`` of 48 /V2 at slow against
12 at tt and 1.3 at fast), and the loop gain at 100 kHz corrects it only in
part. Before the power row was spent, with 32 units and the 64-unit stage 1,
the model gave -39.5 dBc and the transistors -40.8 dBc at 364 mVppd (the
sign-off run of commit 6cf4ec3). A model that carried the cubic on the output
conductance alone gave -90.6 dBc at slow, 50 dB better than the transistors,
which is why the transconductance cubic is carried separately.

At tt the model's HD3 is about 3 dB better than the transistors'. The model
splits the nonlinearity of stage 2 into a function of v1 and a function of the
output voltage, while the inverters also have cross terms between the two.
This matters only far under the row.

Planted fault
-------------

``tests/faults/channel_rf_unit_missing.patch`` leaves one of the two Rin units
of Rf out on the ip side of bb_channel. The ac testbench then gives 2.48 dB at
tt and 1.22 dB at slow, so the gain row fails at every corner, which is the
row that the fault entry names. The model reads the patched network from its
passive runs (``param_rf_p_kohm`` of 50.0), and its gain falls with the
transistors' to 2.54 dB at tt, so model_gain stays met (0.056 dB). The model
follows the circuit rather than a stored figure. These figures come from
``signoff run signoff/baseband.toml --only faults`` (gain row) and from
``signoff sim signoff/baseband.toml ac model --corner tt`` on a copy of commit
6939db0 with the patch applied. That commit had the earlier CMFB counts of the
stages, whose fault-free gain was within 0.01 dB of this revision's at tt and
slow. On this revision the fault is run by the faults check of every
``signoff run signoff/baseband.toml``, which the README's results name.

Tests
-----

``tests/test_model_fit.py`` checks each fit on responses with known answers:
one and two real poles, a conductance with a capacitance, a white level with a
flicker corner, a cubic with a known coefficient, the offset crossing, and the
nodal closed-loop gain for an ideal OTA, for the slow-corner case with
:math:`g_{o2}` at a sixth of :math:`1/R_f`, and for a missing Rf unit.
``tests/test_model_bench.py`` recovers every OTA parameter from synthetic
block tables and requires a clear error for each missing or garbled table
(``tests/cases/model_garbled_*.txt``). ``tests/test_model_va.py`` compiles the
model and checks its gain, offset, output CM, cubic, noise density and the
load of the input capacitors on each input in ngspice against hand results.
