# litecell-baseband

litecell-baseband is one channel of a fully differential baseband low-pass
amplifier for the I/Q receive chain of a low-power transceiver on IHP SG13G2.
It is the first active-RC stage after the mixer, with a closed-loop gain of 2
(6 dB) and a 1 MHz pole, and its main figure is 100 nV/rtHz of input noise.
The amplifier core contains only sg13g2_stdcell inverters, so it places like
logic. Each of its two pseudo-differential stages has a local common-mode
feedback loop with an explicit reference inverter, after section 2 of "A
Standard-Cell-Based CMFB for Fully Synthesizable OTAs" (Centurelli, Della
Sala, Scotti, J. Low Power Electron. Appl. 12, 2022).

The supply is 0.72 to 0.88 V (0.8 V nominal) and the temperature 0 to 85 C.

## Block diagram

```
          Rin 50k            Rf 100k || Cf 1.59p (to outm)
 inp ──┬──/\/\──┬─────────────────────────────┐
      1k        │ ┌────────────── bb_ota ─────┴───────────┐
   (source)     └─┤ip   bb_stage1 ── bb_stage2        op ├──┬── outp (1 pF)
                ┌─┤im   (cm1)        (cm2)            om ├──┼── outm (1 pF)
 inm ─────/\/\──┘ └──┬──────────────┬───────┬────────────┘  │
          Rin 50k    │ vref         │ cm1   │ cm2    Rf || Cf (to outp)
 bb_vref ────────────┤              │       │
                     └──────────► bb_testbus ◄── selects from bb_testdec ◄── t0 t1 (1 MOhm pull-downs)
                                    │
                                  atest
```

`outp - outm = +2 (inp - inm)` in the passband.

## Results

The figures come from `signoff run signoff/baseband.toml` (the run that `make
check` makes), on the schematic with estimated wire loads: the core is not
drawn yet, so no row is met on an extracted layout. The status column is
signoff's own verdict for the row. Rows that miss stand in `signoff/pending`
with their reason.

<!-- results table: written by doc/results_table.py -->
| Row | Limit | Unit | tt | slow | fast | Status |
|---|---|---|---|---|---|---|
| gain | 4 min, 6.5 max | dB | 5.461 | 0.8045 | 5.432 | missed on the schematic |
| bandwidth | 0.6 min, 1.6 max | MHz | 1.014 | 0.9973 | 1.254 | met on the schematic |
| noise | 100 max | nV/rtHz | 67.57 | 114.6 | 73.01 | missed on the schematic |
| cm_error | 4 max | % | 0.6115 | 0.2651 | 0.8387 | met on the schematic |
| offset | 8 max | mV | 3.037 |  |  | met on the schematic |
| test_bus | 5 max | mV | -0.0365 to -0.032 | -1.142 to -0.9266 | -0.0039 to -0.0034 | met on the schematic |
| power | 300 max | uW | 136 |  |  | met on the schematic |
| noise_stretch (stretch) | 60 max | nV/rtHz | 67.57 |  |  | missed on the schematic (stretch) |
| hd3 (stretch) | -40 max | dBc | not measured | not measured | not measured | not measured (stretch) |
| model_gain | 0.3 max | dB | not measured | not measured | not measured | not measured |
| function_tt | 4 min, 6.5 max | dB | 5.419 |  |  | met on the schematic |
| function | 4 min, 6.5 max | dB | 5.419 | 3.33 | 5.402 | missed on the schematic |
| pm_differential | 45 min | deg | 61.7 (a) | 108.8 (a) | 66 (a) | not measured |
| pm_cm_stage1 | 45 min | deg | 59.81 (a) | 56.76 (a) | 63.92 (a) | not measured |
| pm_cm_stage2 | 45 min | deg | 83.69 (a) | not measured | 83.79 (a) | not measured |
| startup | 50 max | us | 0 | 0 | 0 | met on the schematic |
| logic_bench | 0 max |  | not measured |  |  | not measured |
| logic_reset | 0 max |  | not measured |  |  | not measured |
| flow_routing | 0 max |  | not measured |  |  | not measured |
| flow_setup | 0 min | ns | not measured |  |  | not measured |
| flow_hold | 0 min | ns | not measured |  |  | not measured |

(a) printed by the testbench but not judged by signoff, because a run of the row gave no value; signoff/pending says why.
<!-- end of results table -->

The project adds rows of its own: the outer CM loop's peak, the output CM
ripple of a settled transient, the rppd noise check, and the agreement of
the sizing model with the netlist (simulated minus predicted).

<!-- own rows table: written by doc/results_table.py -->
<!-- end of own rows table -->

### Kit inverter unit

The sizing bench measures one sg13g2_inv_1 at its trip point at every
corner before any size is chosen. These two figures, the current and the
noise per unit, decide the budget: the noise sets 64 units per stage-1 gain
inverter, and the power follows.

<!-- unit table: written by doc/results_table.py -->
<!-- end of unit table -->

## Sign-off

The project needs `signoff`, the sign-off command of this design
environment, which judges every row of the specification from the
testbenches, the sizing bench and the planted faults. Only a run whose last
line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failure is listed in `signoff/pending`, which CI prints; the design is not
signed off while that list has rows.

## Getting started

On a machine with ngspice, Yosys, the IHP SG13G2 kit under `$PDK_ROOT` and
`signoff`, two commands do all the set-up:

| Command | What it does |
|---|---|
| `make func` | builds the decoder netlist and the Python environment, then runs the main job: the whole channel amplifying a 100 kHz tone to 400 mVppd at tt, with its figures printed |
| `make check` | the test command: pytest, then `signoff run` on each configuration in `signoff/` |

`.ci/run` installs what the run needs and calls `make check`. The Python
packages are listed in `requirements.txt` and go into `.venv`.

While working, run one testbench at one corner with
`PATH=$PWD/.venv/bin:$PATH signoff sim signoff/baseband.toml BENCH --corner tt`.

## Ports

| Port | Direction | Description |
|---|---|---|
| inp, inm | input | differential input, through the on-chip 50 kOhm Rin |
| outp, outm | output | differential output, CM at vref |
| t0, t1 | input | static test-code pins, pulled down on chip |
| atest | output | analog test pin |
| vdd, vss | supply | 0.72 to 0.88 V |

## Test codes

| t1 t0 | atest |
|---|---|
| 0 0 | off (mission mode, also with both pins open) |
| 0 1 | vref |
| 1 0 | cm1, the CM estimator node of bb_stage1 |
| 1 1 | cm2, the CM estimator node of bb_stage2 |

## Contents

| Path | Contents |
|---|---|
| `cells/` | hand-written SPICE subcircuits, one block a file |
| `rtl/` | the test-code decoder in SystemVerilog, its Yosys script and the converter that writes its SPICE netlist to `build/cells/` |
| `benches/` | ngspice testbenches, one for each figure of the specification |
| `measure/` | the testbenches' post scripts (loop gain, settling, tone fit) |
| `sizing/` | the sizing script and its sign-off bench |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest cases, the planted faults and their self-made inputs |
| `doc/` | the design review and the notes on design failures |
