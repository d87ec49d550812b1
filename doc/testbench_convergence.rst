Testbench convergence failures
==============================

Four testbench failures had numerical causes while the circuit was sound.
Each is mended in the testbench, without a change to any cell or limit.

Test-bus transient at sf, 0.88 V, 0 C
-------------------------------------

In the crossing runs of commit fba7ecd, the tbus testbench stopped at
sf_high_cold (sf, 0.88 V, 0 C) and at fast_wcs_passives (ff, 0.88 V, 85 C,
wcs passives) with "Timestep too small" on the output node of bb_ota, 0.36
to 0.46 us after t0 rose to select code 01. The stab testbench met every margin
at the same crossing, so no loop was near oscillation. The test pins were
driven with 10 ns edges through 1 kOhm, and the decoder and the gates of the
test bus switched within one step of the solver while Gear integration held
its 1e-4 relative tolerance.

The test pins are static, so the testbench now drives them with 100 ns edges,
which a tester's static pins do not beat. With them, ``signoff sim
sweeps/crossings.toml tbus --corner sf_high_cold`` on a copy of commit 185a6ec
with the edges changed met the test_bus row with 0.26 mV of error, and the
same at fast_wcs_passives with 0.24 mV.

Test-bus transient at fs, 0.88 V, 85 C
--------------------------------------

In the crossing runs of commit d3cda0a, with the 120-unit stage 1, the tbus
testbench stopped at fs_high_hot (fs, 0.88 V, 85 C) with "Timestep too small"
on the stage-1 output o1m, 0.04 us after t0 began to rise for code 01. The
stab testbench met every margin there (differential 69.7, stage-1 CM 63.1,
stage-2 CM 72.4 degrees, outer CM loop -5.5 dB), and the other eleven
crossings gave the row. The 100 ns edges switched the decoder and the
vref gate, with the 10 pF pin behind it, faster than the solver followed on
the larger core.

The test pins now rise and fall in 1 us, still far faster than a tester
changes a static pin, and the settling figures count from the start of the
edge. With them, ``signoff sim sweeps/crossings.toml tbus --corner
fs_high_hot,sf_high_cold,fast_wcs_passives`` met the test_bus row with at
most 0.26 mV of error, and ``signoff sim signoff/baseband.toml tbus
--corner tt,slow,fast`` with at most 1.75 mV, on commit d3cda0a with the
edges changed. The crossing record was then made again with the new edges.

Whether the stop came from the solver or from the circuit was checked
afterwards on copies of commit d781d7c with the 100 ns edges put back.
``signoff sim sweeps/crossings.toml tbus --corner fs_high_hot`` stopped again
with "Timestep too small" on o1m, 0.04 us into the edge. The same run with
``.option method=trap`` added to the testbench met the test_bus row with
0.22 mV of error, and its cm1 and cm2 levels (362.54 and 337.30 mV) agree
with the crossing record's to 0.01 mV. The transient is therefore sound with
the faster edges, and the stop lies in the Gear integration's step control.
The testbench keeps its 1 us edges, which the crossing record and the
settling figures of the page "Production test" were made with. The
configuration's spice options (``method=gear reltol=1e-4`` in
``signoff/baseband.toml``) serve every testbench, and trapezoidal
integration was not tried on the others.

Test-bus transient at slow with every block extracted
-----------------------------------------------------

Once every leaf was drawn, ``signoff run -j 6 signoff/baseband.toml`` on the
working tree of commit f2f3394 stopped the tbus testbench at slow with
"Timestep too small" on the stage-1 output o1m at 130.40 us, 0.4 us into
the rise of t0 that selects code 11, and ``signoff sim
signoff/baseband.toml tbus --corner slow`` stopped at the same instant. The
stab testbench of the same run met every margin at slow in code 11
(differential 85.8, stage-1 CM 66.8, stage-2 CM 91.3 degrees, outer CM loop
-13.0 dB), so no loop was near oscillation.

The testbench now holds the transient's step under 50 ns (``tran 0.2u 190u
0 0.05u``), so Gear integration no longer steps across the start of an
edge. With it, the same ``signoff sim`` at slow met the test_bus row with
1.749 mV of error, the figure of the run before the blocks were drawn, and
at most 0.233 mV at tt and 0.193 mV at fast, as before. The bound costs the
testbench about two minutes at slow.

False operating point of the stab testbench
-------------------------------------------

On the schematic at fast, the stage-2 CM loop of code 00 read -11.9 dB at
1 kHz, against about 25 dB in the other codes, so signoff took no figure from
the run. The testbench then clamped the OTA input CM for the local-loop
sweeps with a 1 F capacitor held at the input CM through 1 GOhm. With the
clamp enabled, the operating point settled with the OTA inputs at 11 mV, and
the 11 uV across the 1 GOhm resistor carried a current under the solver's
tolerance.

The hold node was then tied to the input CM by a 1e9 H inductor. It is a
short at DC, so the hold node sat exactly on the input CM, and with the 1 F
capacitor it was still open above a few microhertz, so the loop measurement
was unchanged. ``signoff sim signoff/baseband.toml stab --corner fast
--schematic`` on the same copy then gave figures in all four codes: stage-2
CM margin 67.5 degrees in the worst code and 80.6 degrees in code 00. The
clamp has since been removed, because it opened the outer CM loop that the
local loops see in use (page "Stage CM loops in the closed channel").
