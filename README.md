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

`outp - outm = +2 (inp - inm)` in the passband.

The datasheet, with the pins, the operating conditions, the characteristics
at each corner and the curves, is [doc/datasheet.md](doc/datasheet.md).

## Results

The figures come from the whole `signoff run signoff/baseband.toml` that
`.ci/run` made on a clean clone of commit 90fe93b, with an empty HOME,
in 16 minutes on 8 cores. Both configurations ended in SIGNOFF PASS. In every testbench the
amplifier core bb_ota is its extracted layout (Magic, capacitance only), and
bb_vref, bb_testbus and bb_testdec are their schematics, as the View column
says. signoff words each verdict "on the schematic" because those three
blocks have no layout. The offset row is 50 fixed-seed mismatch samples on
the extracted core. The model rows compare the Verilog-A model with the
extracted transistors at the same corner. Rows that miss stand in
`signoff/pending` with their reason.

<!-- results table: written by doc/results_table.py -->
| Row | Limit | Unit | tt | slow | fast | View | Status |
|---|---|---|---|---|---|---|---|
| gain | 4 min, 6.5 max | dB | 5.576 | 4.565 | 5.452 | extracted core | met on the schematic |
| bandwidth | 0.6 min, 1.6 max | MHz | 1.007 | 0.7039 | 1.244 | extracted core | met on the schematic |
| noise | 100 max | nV/rtHz | 59.55 | 76.95 | 63.45 | extracted core | met on the schematic |
| cm_error | 4 max | % | 0.1026 | 0.03942 | 0.1965 | extracted core | met on the schematic |
| offset | 8 max | mV | 1.726 |  |  | extracted core | met on the schematic |
| test_bus | 5 max | mV | 0.097 to 0.233 | 1.309 to 1.749 | 0.0801 to 0.193 | extracted core | met on the schematic |
| power | 300 max | uW | 293 |  |  | extracted core | met on the schematic |
| noise_stretch (stretch) | 60 max | nV/rtHz | 59.55 |  |  | extracted core | met on the schematic (stretch) |
| hd3 (stretch) | -40 max | dBc | -91.02 | -40.43 | -78.35 | model | met on the schematic (stretch) |
| model_gain | 0.3 max | dB | 0.0001 | 0.00056 | 0.00022 | model and extracted core | met on the schematic |
| function_tt | 4 min, 6.5 max | dB | 5.533 |  |  | extracted core | met on the schematic |
| function | 4 min, 6.5 max | dB | 5.533 | 4.741 | 5.421 | extracted core | met on the schematic |
| pm_differential | 45 min | deg | 67.42 | 85.7 to 85.78 | 71.22 | extracted core | met on the schematic |
| pm_cm_stage1 | 45 min | deg | 64.36 to 70.4 | 67.12 to 83.95 | 62.18 to 67.23 | extracted core | met on the schematic |
| pm_cm_stage2 | 45 min | deg | 65.33 to 73.57 | 75.52 to 91.32 | 75.43 to 88.54 | extracted core | met on the schematic |
| startup | 50 max | us | 0 | 0.09391 | 0 | extracted core | met on the schematic |
| logic_bench | 0 max |  | 0 |  |  | RTL in Icarus | met |
| logic_reset | 0 max |  | 0 |  |  | RTL in Icarus | met |
| flow_routing | 0 max |  | 0 |  |  | routed decoder | met |
| flow_setup | 0 min | ns | 11.39 to 11.75 |  |  | routed decoder | met |
| flow_hold | 0 min | ns | 8.167 to 8.407 |  |  | routed decoder | met |
<!-- end of results table -->

The project adds rows of its own: the outer CM loop's peak, the output CM
ripple of a settled transient, the rppd noise check, and the agreement of
the sizing model with the netlist (simulated minus predicted).

<!-- own rows table: written by doc/results_table.py -->
| Row | Limit | Unit | tt | slow | fast | View | Status |
|---|---|---|---|---|---|---|---|
| cm_outer_loop | -3 max | dB | -7.954 to -5.968 | -13.04 to -11.26 | -7.011 to -5.643 | extracted core | met on the schematic |
| cm_ripple | 1 max | mV | 0.0001 | 0 | 0 | extracted core | met on the schematic |
| rppd_noise | 0.95 min, 1.05 max |  | 1 | 1 | 1 | extracted core | met on the schematic |
| sizing_choice | 0 max |  | 0 | 0 | 0 | extracted core | met on the schematic |
| sizing_outer_loop | -1 min, 1 max | dB | -0.09965 | -0.03873 | -0.06768 | extracted core | met on the schematic |
| sizing_gain | -0.3 min, 0.3 max | dB | 6.493e-06 | -0.0008946 | -6.747e-05 | extracted core | met on the schematic |
| sizing_open_loop | -0.5 min, 0.5 max | dB | 0.0004195 | -0.00442 | -0.0006351 | extracted core | met on the schematic |
| sizing_stage1_gain | -0.5 min, 0.5 max | dB | 0.00103 | 0.002264 | -0.001403 | extracted core | met on the schematic |
| sizing_stage2_gain | -0.5 min, 0.5 max | dB | -0.0006105 | -0.006684 | 0.0007681 | extracted core | met on the schematic |
| sizing_cm_error | -0.1 min, 0.1 max | % | 0.02457 | 0.03401 | 0.01729 | extracted core | met on the schematic |
| sizing_cm1_margin | -3 min, 3 max | deg | -0.1157 | -0.119 | -0.2303 | extracted core | met on the schematic |
| sizing_cm2_margin | -3 min, 3 max | deg | -0.1198 | 0.04147 | -0.9297 | extracted core | met on the schematic |
| sizing_dm_margin | -3 min, 3 max | deg | 0.06652 | -0.07086 | 0.01805 | extracted core | met on the schematic |
| sizing_noise | -5 min, 5 max | % | 0.9223 | 1.36 | 0.3943 | extracted core | met on the schematic |
| sizing_power | -5 min, 5 max | % | 2.534 | 1.83 | 1.114 | extracted core | met on the schematic |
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

Four planted faults, each a patch in `tests/faults/` that signoff applies to
a copy of the project, must be caught: the stage-1 CMFB strap tied to the
wrong node (the `cm_error` row), one Rf unit left out on one side of the
channel (the `gain` row), a via left out on one stage-1 finger in the layout
script (LVS of `signoff/core.toml`), and the decoder's codes 10 and 11
swapped (the `logic_bench` row).

## Getting started

On a machine with ngspice, OpenVAF, Yosys, Icarus Verilog, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout, the IHP SG13G2 kit under
`$PDK_ROOT` and `signoff`, these commands do all the work:

| Command | What it does |
|---|---|
| `make func` | builds the decoder netlist, the Python environment and the core layout, then runs the main job: the whole channel amplifying a 100 kHz tone to 400 mVppd at tt, with its figures printed |
| `make layout` | draws the amplifier core from kit cells into `build/gds/bb_ota.gds` |
| `make picture` | paints `doc/bb_ota_layout.png` from that GDS |
| `make logic` | runs the decoder's self-checking testbench and reset test in Icarus |
| `make flow` | takes the decoder through the stock OpenROAD flow into `build/flow` and times it at the slow and fast corners |
| `make check` | the test command: pytest, then `signoff run` on `signoff/baseband.toml` and `signoff/core.toml` |

`.ci/run` checks the tools, installs what the run needs and calls `make
check`. The Python packages are listed in `requirements.txt` and go into
`.venv`.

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
| `make breaks` | the stab testbench on the schematic at tt, slow and fast with each CM loop broken at the channel-level strap and, in a patched copy, inside the stage as before the core was drawn; the table goes to `build/breaks/table.rst` |
| `make attempt` | applies a design patch (`ATTEMPT=`, one of `sweeps/attempts/*.patch`) to a copy in `build/attempt`, draws its core, and writes its counts and the figures of the sizing trade table to `summary.txt`: power, noise, gain, bandwidth, the model's and the transistors' HD3 at 400 mVppd, the thinnest phase margin at tt, slow and fast, and the CM error over 300 mismatch samples. `ATTEMPT=adopted`, the default, runs the same benches on a copy of the project as it stands |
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
| `benches/` | ngspice testbenches, one for each figure of the specification |
| `measure/` | the testbenches' post scripts (loop gain, settling, tone fit) |
| `sizing/` | the sizing script and its sign-off bench |
| `layout/` | the core's layout script, the script that paints its picture and the one that sums its extracted wiring per net |
| `signoff/` | the sign-off configurations (the channel and the drawn core), the locked limits and the pending list |
| `sweeps/` | the crossing-corner and curve configurations and the scripts that run the long records and write their pages |
| `tests/` | pytest cases, the planted faults and their self-made inputs |
| `doc/` | the datasheet, the production test, the design review, the core layout notes, the model, the sizing trade at the power row, the notes on design failures and the pages of the long records |
