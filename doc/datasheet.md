# litecell-baseband datasheet

litecell-baseband is one channel of a fully differential baseband low-pass
amplifier for the I/Q receive chain of a low-power radio on IHP SG13G2. It
takes the mixer's output through on-chip 50 kOhm input resistors and gives a
closed-loop gain of 2 (6 dB) with a 1 MHz pole set by 100 kOhm and 1.59 pF in
the feedback. The amplifier core contains only sg13g2_stdcell inverters in
two pseudo-differential stages, each with its own common-mode feedback and a
reference inverter driven by a half-supply divider. An analog test pin puts
the reference or either stage's common-mode node out, selected by two static
test pins.

## Pins

| Pin | Direction | Description |
|---|---|---|
| inp, inm | input | differential input, through the on-chip 50 kOhm resistors |
| outp, outm | output | differential output, CM at vref, 6.5 pF on chip to vss on each side |
| t0, t1 | input | static test code, 1 MOhm pull-down on chip |
| atest | output | analog test pin, off in mission mode |
| vdd, vss | supply | 0.72 to 0.88 V |

| t1 t0 | atest |
|---|---|
| 0 0 | off (mission mode, also with both pins open) |
| 0 1 | vref, the half-supply reference |
| 1 0 | cm1, the CM estimator node of the first stage |
| 1 1 | cm2, the CM estimator node of the second stage |

## Operating conditions

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| supply vdd | 0.72 | 0.8 | 0.88 | V |
| temperature | 0 | 27 | 85 | C |
| source resistance, differential | | 1 | | kOhm |
| external load on each output | | 1 | | pF |
| source CM minus vdd/2 (output CM within 4% for the nominal part; power only near half supply) | -80 | 0 | +80 | mV |
| load on atest | 100 | | | MOhm |
| capacitance on atest | | | 10 | pF |

The characteristics hold with the source CM at half supply, as the
testbenches drive it. A mixer's output CM is rarely exactly there, and the
input resistors carry the difference into the first stage's CMFB. The plot
gives the output CM error against the source CM at the three corners. The 4%
limit holds for a source CM from -149 to +150 mV around half supply at tt,
-80 to +83 mV at slow and over the whole +-150 mV swept at fast, so the
range in the table is the slow one. That range is for the nominal part, and
at slow it leaves no margin: with mismatch, a part can exceed 4% near the
ends of the range there. The power row holds only near half supply (section
"Supply power"). These figures and the plot are from the cm_range testbench
of `make curves` on commit 1b484d6, with every block extracted. The gain
moves by less than 0.08 dB at tt and at fast over that range, and stays
between 4.52 and 4.75 dB at slow.

![Output CM error against the source CM](cm_range.png)

## Characteristics

The typical column is the tt corner (0.8 V, 27 C). Min and max are over the
tt, slow (ss, 0.72 V, 0 C, wcs passives) and fast (ff, 0.88 V, 85 C, bcs
passives) corners and, where a figure is given for each test code, over the
four codes. Every figure comes from the whole `signoff run
signoff/baseband.toml` that `.ci/run` made on a clean clone of commit
7ee3d94, which the README's results table names. Every block is its extracted
layout in every testbench, joined by the top's wires as lumped elements
(page "Channel layout"). The whole extracted top meets the gain, bandwidth,
noise, CM error and function rows at the three corners in the same CI run
(`signoff/channel.toml`). The generated table below is written by
`doc/results_table.py` from that run.

<!-- characteristics table: written by doc/results_table.py -->
| Parameter | Min | Typ | Max | Unit | Limit | Source |
|---|---|---|---|---|---|---|
| closed-loop gain at 10 kHz | 4.565 | 5.576 | 5.576 | dB | 4 min, 6.5 max | extracted blocks |
| -3 dB bandwidth | 0.8123 | 0.9928 | 1.202 | MHz | 0.6 min, 1.6 max | extracted blocks |
| input noise density at 100 kHz | 59.63 | 59.63 | 77.22 | nV/rtHz | 100 max | extracted blocks |
| output CM error from Vref | 0.03942 | 0.1026 | 0.1964 | % | 4 max | extracted blocks |
| input offset sigma, 50 samples at tt |  | 1.727 |  | mV | 8 max | extracted blocks |
| test pin error, each code | 0.0801 | 0.233 | 1.749 | mV | 5 max | extracted blocks |
| supply power at 0.8 V, 27 C |  | 293 |  | uW | 300 max | extracted blocks |
| gain of a 100 kHz tone at 400 mVppd | 4.776 | 5.532 | 5.532 | dB | 4 min, 6.5 max | extracted blocks |
| differential phase margin, each code | 71.92 | 76.66 | 81.14 | deg | 45 min | extracted blocks |
| stage-1 CM phase margin, each code | 50.72 | 56.26 | 73.3 | deg | 45 min | extracted blocks |
| stage-2 CM phase margin, each code | 58.92 | 61.99 | 79.55 | deg | 45 min | extracted blocks |
| outer CM loop peak, each code | -18.98 | -14.4 | -13.95 | dB | -3 max | extracted blocks |
| settling after the supply ramp | 0 | 0 | 0.2414 | us | 50 max | extracted blocks |
| model gain minus transistor gain | 0.00027 | 0.00027 | 0.00066 | dB | 0.3 max | model and extracted blocks |
| HD3 at 400 mVppd and 100 kHz | -90.52 | -90.52 | -39.62 | dBc | -40 max | model |
<!-- end of characteristics table -->

![Gain and phase at the three corners](gain_phase.png)

![Input-referred noise density at the three corners](noise_density.png)

The curves are from `make curves` on commit 1b484d6 (the `curves` and
`cm_range` testbenches of `sweeps/curves.toml` at tt, slow and fast, on the
extracted blocks), plotted by `sweeps/curves.py`. The density falls under
100 nV/rtHz from 13 kHz at tt, 18 kHz at fast and 21 kHz at slow, and its
floor is 53, 55 and 74 nV/rtHz there. Flicker noise of the gain inverters
sets the density below about 100 kHz.

## Supply power

Every inverter of the core is biased at its own trip point, near threshold,
so the supply current follows the process, the supply and the temperature
much more than in a biased analog amplifier. One sg13g2_inv_1 at its trip
point draws 0.50 uA at tt, 8.5 nA at slow and 6.5 uA at fast (the unit table
of the README), and the core holds 701 such units, so the channel's power
spans almost three decades over the corners. The table below is written by
`make curves` from the power testbench, at the three corners and at tt with
the supply at either end of its range.

<!-- power table: written by sweeps/curves.py -->
| Condition | Process | Supply (V) | Temperature (C) | Passives | Power (uW) |
|---|---|---|---|---|---|
| tt | tt | 0.80 | 27 | typical | 293 |
| slow | ss | 0.72 | 0 | wcs | 7.401 |
| fast | ff | 0.88 | 85 | bcs | 4066 |
| tt at 0.72 V | tt | 0.72 | 27 | typical | 97.27 |
| tt at 0.88 V | tt | 0.88 | 27 | typical | 790.2 |

Simulated on the extracted blocks by `signoff sim signoff/baseband.toml power --corner tt,slow,fast -j 4 --out build/curves/power/corners` and `signoff sim signoff/baseband.toml power --corner tt --at vdd=0.72,0.88 -j 4 --out build/curves/power/supplies` at commit 1b484d6.
<!-- end of power table -->

The power holds with the source CM at half supply. A source CM away from it
raises the first stage's current, because Rin and Rf carry the offset into
its inputs and its CMFB restores the output CM but not the current. At tt the
power then exceeds the 300 uW row at both ends of the +-80 mV range of the
operating conditions.

The power row allows 300 uW at tt, and the channel draws 293 uW there. The
specification's power budget of about 150 uW at typical cannot hold
together with the 60 nV/rtHz stretch row: at 0.50 uA a unit, the binding
rows alone take about 184 uW (stage 1 at the 64 units a gain position that
the 100 nV/rtHz row needs, 106 uW; stage 2 at the 32 units that the slow
gain needs, 53 uW; the estimators and references 21 uW; the divider 4 uW),
and the 120 units a position that the stretch noise needs cost about 93 uW
more. These are the sizing procedure's counts times 1.03 at tt (model);
the page "Sizing trade at the power row" gives what each step bought and
the candidates that spent the same power otherwise.

## Mismatch and crossing corners

Over 300 fixed-seed mismatch samples at tt (`make mismatch` on commit
91ec730, page "Offset and common-mode error over 300 mismatch samples"), the
input-referred offset has a sigma of 2.03 mV on the schematic, where the
specification judges it, and a worst sample of 5.9 mV. The output CM error
with every block extracted stays under the 4% limit in every sample, with a
worst sample of 2.79%. Its signed value has a mean of -0.08% and a sigma of
0.91%, so the limit lies 4.3 sigma from the mean. The page "Output CM error
under mismatch" gives the cause of the tail that earlier designs showed and
the sizing rule that holds it.

The crossing record (`make crossings` on commit 7ee3d94, page "Crossing
corners", every block extracted) runs the ac, cm, stab, startup and tbus
testbenches at twelve more combinations of process, supply, temperature and
passives: ss cold at 0.88 V, ff hot at 0.72 V, sf and fs at both supplies and
both temperature ends, ss with bcs passives and ff with wcs passives. 119 of
the 120 row results are met. The miss is the stage-1 CM margin of fs cold at
0.72 V, 43.3 degrees in code 10 with 1 pF on atest (74.3 degrees with
10 pF), so at that corner keep at least 10 pF on atest while cm1 is
selected. The thinnest of the others are the gain of ss with bcs passives,
4.31 dB against the 4.0 dB floor, where the lower Rin and Rf leave stage 2
less gain into the network, and the stage-2 CM margin of fs cold at 0.72 V,
45.4 degrees in code 11 with 1 pF. The output CM error stays under 0.35% at
every crossing.

## Behavioural model

`model/bb_channel.va` is a Verilog-A model of the channel for system
simulation, compiled by OpenVAF and run in ngspice through OSDI. It carries
the input and feedback networks of each side, a one-pole first stage, a
second stage as a transconductance with its own output conductance, the
output CM error, the offset, white and flicker input noise, and cubic terms
for distortion. Its parameters are fitted from block runs of the extracted
bb_ota and of the kit passives at the corner that is simulated, never from
the closed channel, so its gain is a prediction. The page "Behavioural
model" gives its equations and fits.

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| model gain minus transistor gain at 10 kHz (dB) | 0.0003 | 0.0007 | 0.0005 | 0.3 max |
| model bandwidth (MHz) | 0.994 | 0.855 | 1.204 | |
| transistor bandwidth (MHz) | 0.993 | 0.812 | 1.202 | |
| model HD3 at 400 mVppd, 100 kHz (dBc) | -90.5 | -39.6 | -78.1 | -40 max (stretch) |
| transistor HD3 at the func level (dBc) | -87.6 at 402 mVppd | -40.9 at 369 mVppd | -77.9 at 397 mVppd | |

The model figures and the transistor HD3 are from the model and func
testbenches of the same CI run (commit 7ee3d94, every block extracted). The
func testbench sets the tone for 400 mVppd with the model's gain, so at slow
the transistors give 369 mVppd. The HD3 stretch row is missed at slow by
0.38 dB on the model, while the transistors stay 0.9 dB under it at their
own level. Its cause at slow is the stage-2 bias: each gain inverter unit
draws about 8.5 nA there (about 0.31 uA for a 36-unit gain position) for
about 1.4 uA of peak output current at 400 mVppd, so its transconductance
rises with the swing, and the loop gain at 300 kHz corrects it only in
part. The input capacitors that keep the CM loops' margin take some of that
loop gain at slow and moved the model's figure from -40.4 to -39.6 dBc (page
"Stage CM loops in the closed channel").

## Test mode

The production test procedure, with the pin readings at each corner, the
windows and the waiting times, is in the page "Production test" of this
folder.

The test-code decoder is synthesised from `rtl/bb_testdec.sv` onto
sg13g2_stdcell gates. The kit's Liberty is characterised at 1.08 V and above,
so its timing does not cover the IP's 0.72 to 0.88 V. The decoder's function
at those supplies is shown by the transistor-level tbus testbench, which
checks every select and its complement in each code at tt, slow and fast. The
decoder is static, and its timing only matters as the settling time that the
production test waits.

## Layout

![bb_channel layout](bb_channel_layout.png)

The channel is one hard block, bb_channel, 196.40 um wide and 218.00 um
high (42,815 um2). Every block is drawn, and the whole channel passes DRC
and LVS and is signed off extracted at tt, slow and fast. The areas are
those that the LVS of each configuration reports in the CI run of commit
7ee3d94.

| Block | Contents | Size (um) | Area (um2) |
|---|---|---|---|
| bb_ota | the amplifier core, 257 kit cells in sixteen rows | 64.33 by 60.92 | 3,919 |
| bb_network | Rin, Rf, Cf, the input capacitors, the output loads and the test-pin pull-downs | 186.30 by 113.70 | 21,182 |
| bb_vref | the half-supply divider | 7.98 by 81.65 | 652 |
| bb_testbus | the three transmission gates and the pin resistor | 10.54 by 27.20 | 287 |
| bb_testdec | the test-code decoder, six kit cells | 16.32 by 5.39 | 88 |
| bb_channel | the top, with the wires between the blocks | 196.40 by 218.00 | 42,815 |

The pins lie on the cell's edges, each labelled on its metal, with the
origin at the lower left corner. `build/lef/bb_channel.lef`, written by
`make layout`, is the abstract for placement: the size, each pin on its
metal, and an obstruction over the cell on Metal1 to TopMetal1 outside the
pins.

| Pin | Layer | Centre x, y (um) | Edge |
|---|---|---|---|
| inp | Metal4 | 92.15, 1.00 | bottom |
| inm | Metal4 | 94.15, 1.00 | bottom |
| t0 | Metal4 | 74.15, 1.00 | bottom |
| t1 | Metal4 | 112.15, 1.00 | bottom |
| vss | Metal5, 2 um wide | 191.80, 1.00 | bottom |
| vdd | Metal5, 2 um wide | 194.40, 1.00 | bottom |
| atest | Metal4 | 195.40, 154.70 | right |
| outm | Metal5 | 63.53, 217.00 | top |
| outp | Metal5 | 123.73, 217.00 | top |

The network's six resistor units stand in a common-centroid row with a
dummy at each end, and its six MIM capacitors as three mirrored pairs. The
core is mirrored over the network so that both outputs run down to it on
paths of equal length, and the inputs cross once between the network's
input pins. The pages "Channel layout" and "Core layout" describe the
floorplans, routing and sign-off.
