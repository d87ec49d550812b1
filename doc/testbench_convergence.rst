Testbench convergence failures
==============================

Two testbenches failed for numerical reasons while the circuit was sound.
Both are mended in the testbench, without a change to any cell or limit.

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

False operating point of the stab testbench
-------------------------------------------

On the schematic at fast, the stage-2 CM loop of code 00 read -11.9 dB at
1 kHz, against about 25 dB in the other codes, so signoff took no figure from
the run. The testbench clamps the OTA input CM for the local-loop sweeps with
a 1 F capacitor held at the input CM through 1 GOhm. With the clamp enabled,
the operating point settled with the OTA inputs at 11 mV, and the 11 uV across
the 1 GOhm resistor carried a current under the solver's tolerance.

The hold node is now tied to the input CM by a 1e9 H inductor. It is a short
at DC, so the hold node sits exactly on the input CM, and with the 1 F
capacitor it is still open above a few microhertz, so the loop measurement is
unchanged. ``signoff sim signoff/baseband.toml stab --corner fast
--schematic`` on the same copy then gave figures in all four codes: stage-2
CM margin 67.5 degrees in the worst code and 80.6 degrees in code 00.
