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
   (source)     └─┤ip   bb_stage1 ── bb_stage2        op ├──┬── outp (6.5 pF on chip, 1 pF outside)
                ┌─┤im   (cm1)        (cm2)            om ├──┼── outm (6.5 pF on chip, 1 pF outside)
 inm ─────/\/\──┘ └──┬──────────────┬───────┬────────────┘  │
          Rin 50k    │ vref         │ cm1   │ cm2    Rf || Cf (to outp)
 bb_vref ────────────┤              │       │
                     └──────────► bb_testbus ◄── selects from bb_testdec ◄── t0 t1 (1 MOhm pull-downs)
                                    │
                                  atest
```

`outp - outm = +2 (inp - inm)` in the passband. Each OTA input, ip and im,
also carries a 3.04 pF cap_cmim (Cin) to vss, which divides the output CM that
Cf returns to the first stage, so that both stage CM loops keep their margin.

The datasheet, with the pins, the operating conditions, the characteristics
at each corner and the curves, is [doc/datasheet.md](doc/datasheet.md).

## Results

The figures come from the whole `signoff run signoff/baseband.toml` that
`.ci/run` made on a clean clone of commit 7ee3d94, with an empty HOME. All
seven configurations ended in SIGNOFF PASS, and the run took 30.5 minutes on
8 cores.

In every testbench each of the five blocks is its extracted layout (Magic,
capacitance only), and the testbenches join them through the top's wires as
lumped elements (page "Channel layout"), as the View column says. The offset
row is 50 fixed-seed mismatch samples on the extracted blocks. The model
rows compare the Verilog-A model with the extracted transistors at the same
corner. Rows that miss stand in `signoff/pending` with their reason. The hd3
stretch row, which gates nothing, misses at slow by 0.38 dB, because the
input capacitors that hold the CM loops' margins take some of the slow
corner's loop gain at the third harmonic (page "Stage CM loops in the closed
channel").

<!-- results table: written by doc/results_table.py -->
| Row | Limit | Unit | tt | slow | fast | View | Status |
|---|---|---|---|---|---|---|---|
| gain | 4 min, 6.5 max | dB | 5.576 | 4.565 | 5.452 | extracted blocks | met |
| bandwidth | 0.6 min, 1.6 max | MHz | 0.9928 | 0.8123 | 1.202 | extracted blocks | met |
| noise | 100 max | nV/rtHz | 59.63 | 77.22 | 63.51 | extracted blocks | met |
| cm_error | 4 max | % | 0.1026 | 0.03942 | 0.1964 | extracted blocks | met |
| offset | 8 max | mV | 1.727 |  |  | extracted blocks | met |
| test_bus | 5 max | mV | 0.0969 to 0.233 | 1.309 to 1.749 | 0.0801 to 0.1929 | extracted blocks | met |
| power | 300 max | uW | 293 |  |  | extracted blocks | met |
| noise_stretch (stretch) | 60 max | nV/rtHz | 59.63 |  |  | extracted blocks | met (stretch) |
| hd3 (stretch) | -40 max | dBc | -90.52 | -39.62 | -78.07 | model | missed (stretch) |
| model_gain | 0.3 max | dB | 0.00027 | 0.00066 | 0.00046 | model and extracted blocks | met |
| function_tt | 4 min, 6.5 max | dB | 5.532 |  |  | extracted blocks | met |
| function | 4 min, 6.5 max | dB | 5.532 | 4.776 | 5.419 | extracted blocks | met |
| pm_differential | 45 min | deg | 76.66 | 71.92 to 71.99 | 81.14 | extracted blocks | met |
| pm_cm_stage1 | 45 min | deg | 56.26 to 58.77 | 59.01 to 73.3 | 50.72 to 57.58 | extracted blocks | met |
| pm_cm_stage2 | 45 min | deg | 61.99 to 67.22 | 58.92 to 79.55 | 72.98 to 75.62 | extracted blocks | met |
| startup | 50 max | us | 0 | 0.2414 | 0 | extracted blocks | met |
| logic_bench | 0 max |  | 0 |  |  | RTL in Icarus | met |
| logic_reset | 0 max |  | 0 |  |  | RTL in Icarus | met |
| flow_routing | 0 max |  | 0 |  |  | routed decoder | met |
| flow_setup | 0 min | ns | 11.39 to 11.75 |  |  | routed decoder | met |
| flow_hold | 0 min | ns | 8.167 to 8.407 |  |  | routed decoder | met |
<!-- end of results table -->

The whole extracted top, wires and all, meets the specification's gain,
bandwidth, noise, CM error and function rows at tt, slow and fast in
`signoff/channel.toml` of the same CI run:

| Row | Limit | Unit | tt | slow | fast |
|---|---|---|---|---|---|
| gain | 4 min, 6.5 max | dB | 5.576 | 4.565 | 5.452 |
| bandwidth | 0.6 min, 1.6 max | MHz | 0.9936 | 0.813 | 1.203 |
| noise | 100 max | nV/rtHz | 59.63 | 77.22 | 63.51 |
| cm_error | 4 max | % | 0.1026 | 0.03944 | 0.1965 |
| function | 4 min, 6.5 max | dB | 5.532 | 4.776 | 5.419 |

The project adds rows of its own: the outer CM loop's peak, the output CM
ripple of a settled transient, the rppd noise check, and the agreement of
the sizing model with the netlist (simulated minus predicted).

<!-- own rows table: written by doc/results_table.py -->
| Row | Limit | Unit | tt | slow | fast | View | Status |
|---|---|---|---|---|---|---|---|
| cm_outer_loop | -3 max | dB | -16.99 to -14.4 | -18.98 to -15.19 | -15.68 to -13.95 | extracted blocks | met |
| cm_ripple | 1 max | mV | 0 | 0 | 0 | extracted blocks | met |
| rppd_noise | 0.95 min, 1.05 max |  | 1 | 1 | 1 | extracted blocks | met |
| sizing_choice | 0 max |  | 0 | 0 | 0 | extracted blocks | met |
| sizing_outer_loop | -1 min, 1 max | dB | -0.0403 | -0.03321 | 0.001307 | extracted blocks | met |
| sizing_gain | -0.3 min, 0.3 max | dB | 6.538e-06 | -0.000894 | -6.744e-05 | extracted blocks | met |
| sizing_open_loop | -0.5 min, 0.5 max | dB | 0.0005954 | -0.002549 | -0.0006055 | extracted blocks | met |
| sizing_stage1_gain | -0.5 min, 0.5 max | dB | 0.00103 | 0.002264 | -0.001402 | extracted blocks | met |
| sizing_stage2_gain | -0.5 min, 0.5 max | dB | -0.0004349 | -0.004813 | 0.0007969 | extracted blocks | met |
| sizing_cm_error | -0.1 min, 0.1 max | % | 0.02457 | 0.03401 | 0.01729 | extracted blocks | met |
| sizing_cm1_margin | -3 min, 3 max | deg | -0.07307 | -0.1205 | -0.1373 | extracted blocks | met |
| sizing_cm2_margin | -3 min, 3 max | deg | -0.02498 | 0.03874 | -1.115 | extracted blocks | met |
| sizing_dm_margin | -3 min, 3 max | deg | 0.04381 | -0.02557 | 0.02552 | extracted blocks | met |
| sizing_noise | -5 min, 5 max | % | 0.929 | 1.37 | 0.3964 | extracted blocks | met |
| sizing_power | -5 min, 5 max | % | 2.534 | 1.83 | 1.114 | extracted blocks | met |
<!-- end of own rows table -->

### Kit inverter unit

The sizing bench measures one sg13g2_inv_1 at its trip point at every
corner before any size is chosen. The table is from the sizing bench of the
same CI run, on kit cells with each finger split into a device of its own,
as the extraction of the core gives them. These two figures, the current and the
noise per unit, decide the budget: the 100 nV/rtHz row needs at least 64
units per stage-1 gain inverter, and the 60 nV/rtHz stretch row about 120,
which the rest of the power row pays for (page "Sizing trade at the power
row").

<!-- unit table: written by doc/results_table.py -->
| Figure | Unit | tt | slow | fast |
|---|---|---|---|---|
| supply current at the trip point (`unit_current_ua`) | uA | 0.5024 | 0.008539 | 6.509 |
| input-referred noise at 100 kHz (`unit_noise_nv`) | nV/rtHz | 111 | 188.7 | 124 |
| trip point (`unit_trip_v`) | V | 0.4095 | 0.3672 | 0.4538 |
| intrinsic gain G/Go (`unit_gain`) |  | 17.93 | 21.04 | 14.89 |
| G = gmn + gmp (`unit_g_us`) | uS | 23.39 | 0.5411 | 152.4 |
| trip-point sigma drawn once per instance (`unit_sigma_instance_mv`) | mV | 1.107 | 1.223 | 1.645 |
| trip-point sigma of the area term (`unit_sigma_area_mv`) | mV | 7.079 | 7.163 | 7.236 |
<!-- end of unit table -->

## Sign-off

The project needs `signoff`, the sign-off command of this design
environment, which judges every row of the specification from the
testbenches, the sizing bench and the planted faults. Only a run whose last
line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failure is listed in `signoff/pending`, which CI prints; the design is not
signed off while that list has rows.

Six planted faults, each a patch in `tests/faults/` that signoff applies to
a copy of the project, must be caught: the stage-1 CMFB strap tied to the
wrong node in the testbenches' wires (the `cm_error` row), one Rf unit
strapped out on one side of the network in its schematic and its layout
script (the `gain` row), a via left out on one stage-1 finger in the core's
layout script (LVS of `signoff/core.toml`), one Rf unit's contact left out
in the network's layout script (LVS of `signoff/network.toml`), a Via2 left
out on one decoder input in its layout script (LVS of
`signoff/testdec.toml`), and the decoder's codes 10 and 11 swapped (the
`logic_bench` row).

## Getting started

On a machine with ngspice, OpenVAF, Yosys, Icarus Verilog, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout, the IHP SG13G2 kit under
`$PDK_ROOT` and `signoff`, these commands do all the work:

| Command | What it does |
|---|---|
| `make func` | builds the decoder netlist, the Python environment and the layout, then runs the main job: the whole channel amplifying a 100 kHz tone to 400 mVppd at tt, with its figures printed |
| `make layout` | draws the five leaf blocks into `build/gds/` and the top `bb_channel` from them, with its LEF abstract in `build/lef/bb_channel.lef` |
| `make picture` | paints `doc/bb_ota_layout.png` and `doc/bb_channel_layout.png` from those GDS files |
| `make logic` | runs the decoder's self-checking testbench and reset test in Icarus |
| `make flow` | takes the decoder through the stock OpenROAD flow into `build/flow` and times it at the slow and fast corners |
| `make check` | the test command: pytest, then `signoff run` on every configuration in `signoff/`: the channel's rows (`baseband.toml`, with `JOBS` cores) and, beside it on two more cores, each drawn block (`core.toml`, `network.toml`, `vref.toml`, `testbus.toml`, `testdec.toml`) and the drawn top (`channel.toml`), whose verdicts are printed last |

`.ci/run` checks the tools, installs what the run needs and calls `make
check JOBS=6`. The Python packages are listed in `requirements.txt` and go
into `.venv`. The network, the divider and the test bus are drawn from the
kit's KLayout PCells, so `$PYTHON_EXE` must name a Python with the klayout
module.

While working, run one testbench at one corner with
`PATH=$PWD/.venv/bin:$PATH signoff sim signoff/baseband.toml BENCH --corner tt`.
The `model` bench compiles `model/bb_channel.va` with OpenVAF into its run
folder, fits the model's parameters from block runs of bb_ota at that
corner, and prints the model's gain error and HD3.

Five records are too long for CI. Each runs with one command and keeps its
outputs under `build/`. The mismatch, crossing and curve records rewrite
their page or plots in `doc/`, failures included. `JOBS=N` sets the cores
that a record may use.

| Command | What it does |
|---|---|
| `make mismatch` | the offset and the output CM error over 300 fixed-seed mismatch samples at tt, written to `doc/mismatch.rst` |
| `make crossings` | the cm, tbus, startup, ac and stab testbenches at each crossing corner of `sweeps/crossings.toml`, written to `doc/crossings.rst` |
| `make curves` | gain, phase, noise density and output CM against the source CM at tt, slow and fast, plotted into `doc/`, and the supply power at tt, slow, fast and at tt with 0.72 and 0.88 V, written into the datasheet |
| `make breaks` | the stab testbench on the schematic at tt, slow and fast with each CM loop broken at the strap of the testbenches' wires and, in a patched copy, inside the stage as before the core was drawn; the table goes to `build/breaks/table.rst` |
| `make attempt` | applies a design patch (`ATTEMPT=`, one of `sweeps/attempts/*.patch`) to a copy in `build/attempt`, draws its leaves, and writes its counts and the figures of the sizing trade table to `summary.txt`: power, noise, gain, bandwidth, the model's and the transistors' HD3 at 400 mVppd, the thinnest phase margin at tt, slow and fast, and the CM error over 300 mismatch samples. `ATTEMPT=adopted`, the default, runs the same benches on a copy of the project as it stands |
| `make mismatch-doc`, `make crossings-doc` | rewrite a page from the outputs already under `build/` |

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
| `rtl/` | the test-code decoder in SystemVerilog, its testbenches, its Yosys script and the converter that writes its SPICE netlist to `build/cells/` |
| `logic/`, `flow/` | the decoder's Icarus and OpenROAD command benches, the flow's configuration, SDC and timing script |
| `model/` | the Verilog-A model of the channel and its command bench |
| `benches/` | ngspice testbenches, one for each figure of the specification and one for each drawn block, and `bb_channel_wires.spice`, the channel with the top's wires that the testbenches include |
| `measure/` | the testbenches' post scripts (loop gain, settling, tone fit) |
| `sizing/` | the sizing script and its sign-off bench |
| `layout/` | one layout script for each block and one for the top, the script that paints a layout picture and the one that sums extracted wiring per net |
| `signoff/` | the sign-off configurations (the channel's rows, each drawn block and the drawn top), the locked limits and the pending list |
| `sweeps/` | the crossing-corner and curve configurations and the scripts that run the long records and write their pages |
| `tests/` | pytest cases, the planted faults and their self-made inputs |
| `doc/` | the datasheet, the production test, the design review, the core and channel layout notes, the model, the sizing trade at the power row, the notes on design failures and the pages of the long records |
