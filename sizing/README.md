# Sizing of the inverter OTA

The `sizing` package characterises the kit inverter at each corner. It then chooses the stage-2 size, the output load and the CM estimators of `bb_stage1` and `bb_stage2` by the alpha, lambda, rho and beta procedure of the standard-cell CMFB ("A Standard-Cell-Based CMFB for Fully Synthesizable OTAs", section 2), and compares its predictions with ngspice runs of the netlist. It runs as the command bench `sizing` of the sign-off configuration:

```toml
[[bench]]
name = "sizing"
command = "python3 -m sizing.bench"
cell = ["bb_ota", "bb_testbus"]
```

The bench needs `bb_testbus` in its netlist, because the bus's gates load the cm node of each stage. While you work, you can run it at one corner with `signoff sim signoff/baseband.toml sizing --corner tt`. One run takes 78 to 83 s of CPU at tt, slow and fast, with at most two single-threaded ngspice processes at a time (this bench on the extracted core of commit 70e5468).

## What a run does

The instance counts come from the cell files `cells/bb_stage1.spice`, `cells/bb_stage2.spice` and `cells/bb_ota.spice`, and the output load, the input capacitors and the channel's wires from `benches/bb_channel_wires.spice` and `cells/bb_network.spice`. The netlist in `$SIGNOFF_NETLIST` is simulated as it is given, the schematic or the flat extracted core, and the model takes its wire capacitance from that netlist (see below). Every run simulates the kit inverters `sg13g2_inv_1` to `_16` at the running corner from `$SIGNOFF_HEADER`, together with a seeded mismatch run of 200 `inv_1` and 200 `inv_4` instances. It also simulates the inverters at the other corners of `signoff/baseband.limits.toml` and at the twelve crossing corners below, because the procedure must hold its rules at every one of them, and the mismatch run again at tt where the running corner is another, because the mismatch rule is judged at tt. Those headers are the corner header with the process, passive corners, temperature and supply rewritten.

| Crossing corner | MOS | Supply | Temperature | Passives, diodes |
|---|---|---|---|---|
| `sf_072v_0c` to `sf_088v_85c` | sf | 0.72 V and 0.88 V | 0 C and 85 C | typical |
| `fs_072v_0c` to `fs_088v_85c` | fs | 0.72 V and 0.88 V | 0 C and 85 C | typical |
| `ss_088v_0c_wcs`, `ff_072v_85c_bcs` | ss, ff | the other end of the supply | 0 C, 85 C | the corner's own |
| `ss_072v_0c_bcs`, `ff_088v_85c_wcs` | ss, ff | the corner's own | 0 C, 85 C | the other corner's |

In the code and the printed figures these twelve are the skewed corners. They are the crossings of `sweeps/crossings.toml`.

The kit has no skewed diode corner, so the diodes stay typical there, as in signoff's own header.

The same run simulates `bb_ota` in the channel's network. The test decoder is left out of that testbench, and `bb_testbus` stays in with every gate held off (each NMOS gate at 0 V and each PMOS gate at vdd) and the pin loaded with 100 MOhm and 10 pF. The outer CM loop is measured again in each test code, with that code's gate turned on.

The tables are written under `$SIGNOFF_DIR/tables/CORNER/` and read back through the same checks that reject a hand-edited or damaged file.

| Table | Contents |
|---|---|
| `inverter_unit.txt` | per kit strength at its trip point: trip voltage, supply current, G, Go, A, input, output and Miller capacitance, input-referred noise at 1 kHz, 100 kHz and 1 MHz |
| `gmid_nmos.txt`, `gmid_pmos.txt` | the `inv_1` devices (0.74 um and 1.12 um, L 0.13 um, kit junction areas) swept at Vds = vdd/2: ID, gm, gds, gm/ID, ID/W |
| `passives.txt` | Rin, Rf and Cf of the channel's network, the supply current of `bb_vref`, the source resistance and capacitance of `bb_vref`, the off capacitance of the test bus on `vref`, `cm1` and `cm2`, the area and edge terms of `cap_cmim`, and for each selected gate its resistance to the pin and its capacitance on the node |
| `mismatch.txt` | trip-point sigma of `inv_1` and `inv_4`, with every draw and with the per-instance dl and dw draws alone |

The `cap_cmim` terms come from two squares of 20 and 60 um. A selected gate is measured with its node at its own level (the `inv_1` trip point for `cm1` and `cm2`, the divider's level for `vref`) and the pin held at the same level: the path's conductance at 1 Hz gives the on-resistance and the series resistor together, and the node's susceptance at 1 MHz gives the gate's capacitance there.

## Model

Each position is the sum of its instances, taken from the row of each instance's strength. Every CM loop comes from one CM half circuit of the whole channel, with both sides of each stage merged. Each stage has three nodes (stage output, `cm` and `feed`) and the I6 gates past its feed strap. The network adds the OTA input with Rin, half the source and the input capacitors, Rf and Cf from the output wire back to the input, the loads on each output, the test bus on `cm1` and `cm2`, `vref` and the analog test pin. Miller capacitances stay branches between their nodes, so the Miller effect follows from the node equations rather than from a fixed factor.

Each output carries the testbench's 1 pF, the channel's wire and the `cap_cmim` load of `bb_channel`, whose capacitance at a corner is the area term times its area plus the edge term times its perimeter. The load sits in the differential half circuit once and in the CM half circuit on both merged sides. With the chosen 66 um load it is 6.54 pF at tt, 7.20 pF at slow and 5.89 pF at fast (this bench at each corner in the CI run of commit 7ee3d94).

Each OTA input carries the channel's wire and the input capacitor of `bb_network`, a `cap_cmim` from `ip` (`XCin_p`) or `im` (`XCin_m`) to vss, whose capacitance comes from the same two terms. The run stops unless there is exactly one on each input, both with the same width and length. The capacitor sits on the input node of the differential half circuit once and on the merged input of the CM half circuit twice. There it shunts the output CM that Cf returns to the stage-1 inputs, so the outer CM loop peaks lower. The 45 um pair is 3.04 pF at tt, 3.35 pF at slow and 2.74 pF at fast (`pred_input_pf`, this bench at each corner with every block extracted, in the CI run of commit 7ee3d94).

The half circuit is broken at the testbench's break points. The model reads each stage's CM loop with the outer CM loop opened by an AC clamp of the OTA input CM, as the bench's own deck measures it, while the stab testbench measures the same loops with the outer loop closed, as the channel is used:

| Loop | Break | Rest of the channel |
|---|---|---|
| `cm1`, `cm2` | that stage's feed strap | the other stage's loop closed, the output wire shorted, the OTA input CM clamped by 2 S as the bench's own AC clamp does |
| outer | the output wire, core side to network side | both stage loops closed, the input free |

The outer loop runs through both stages, each of which inverts the CM, so it is positive feedback at DC. Above a stage loop's crossover the stage's CM gain rises toward its differential gain, and Cf returns most of the output CM, so the loop peaks between about 3 MHz (slow) and 400 MHz (fast). The bench gives its peak in dB, found on the grid and then refined between the neighbours of every local maximum within 3 dB of the highest, because a lightly damped loop can peak between grid points and a loop with two lobes can sample its lower lobe highest.

In a test code other than 00 the selected gate joins its node (`vref`, `cm1` or `cm2`) to the pin through its measured resistance, and its on capacitance replaces the off capacitance on the node. The pin carries 100 MOhm and 10 pF. Code 10 raises the outer loop most, because the pin shunts `cm1` above about 1 MHz at tt (16 kOhm into 10 pF) and so slows stage 1's loop.

`bb_vref` feeds the I7 gates of both stages through its source resistance (40 kOhm at tt), measured with its capacitance at every corner. The I7 Miller capacitance moves `vref` with each feed node, and I7 turns that back into feed current.

The differential loop is a half circuit of the input, the stage-1 output and both sides of the output wire. Loop gains come from voltage and current injection, the same way as in the simulation.

The DC common mode is solved for both stages in the network, with every inverter linearised about its trip point. For stage 1 alone this equals equations 4 and 17. Note that the estimator term of equation 17 carries eps4 as well as eps2, which the nodal solution shows. The closed-loop gain is G0/(1 + (1 + Rf/Rin')/A0). Here A0 must include the current that the source drives forward through Rin and Rf into the OTA output. At the slow corner this current takes about 2 dB off the gain that the loaded A0 alone would give (this bench at slow), so the bench prints both `pred_a0_db` and `pred_a0_eff_db`. The bandwidth is where the closed half circuit's gain falls 3 dB under its value at 10 kHz, as in the ac testbench.

The offset of a position of n instances of N units in total is a/N + b/n in variance. Here a is the area term of one unit and b the term that the kit draws once per instance. Both come from the mismatch table.

### Wire capacitance

The model takes the wire capacitance from the capacitors of the netlist that the bench simulates. A hierarchical netlist is flattened first, with inner nets named as an extraction names them (`x1/n` becomes `x1_n`), and a netlist that signoff includes by file is read through its `.include`. The first definition of a subcircuit counts, as in ngspice.

| `bb_ota` net | Model node |
|---|---|
| `o1p`, `o1m` (stage 1's outputs, stage 2's inputs) | stage-1 output |
| `op`, `om` | stage-2 output |
| `cm1`, `feed1`, `g6_1` and `cm2`, `feed2`, `g6_2` | each stage's estimator, feed and I6 gates |
| `ip`, `im` | OTA input |
| `vref` | `vref` |

A capacitor from a model net to a supply, the substrate or a net that the model does not carry loads that model net. One between the two outputs of a stage, or between `ip` and `im`, counts twice in the differential half circuit and not at all in common mode. One between two other model nets loads both. The bench prints what it took as `wire_*_ff`, and a note counts any resistors inside `bb_ota`, whose pieces of net the model does not see. A flat netlist of `bb_ota` in which a model net is missing stops the run.

## Procedure

Every rule holds at every corner of the specification (tt, slow and fast), and the output CM and the loops at the twelve crossings too. The procedure starts from the sizes that the binding rows need and then spends the power row in a fixed order.

1. Stage 1's gain positions (I1, I1', and I6, I6' with alpha = 1) take at least the smallest kit strength whose 16 instances give 2 v_unit/sqrt(N1) of at most 50 nV/rtHz at every corner.
2. Stage 2 takes the fewest whole cells of its own strength (`inv_4`) per gain and CMFB position that give 4.4 dB of closed-loop gain and at most 95 nV/rtHz at tt, slow and fast, and 4.2 dB at every crossing. The crossing ss with bcs passives sets the count, because its lower Rin and Rf load stage 2 most.
3. The load is a square `cap_cmim` in whole micrometres, at most 75 um (the kit's largest MIM device, MIM.g, 5625 um2). Its floor is the smallest side that keeps 55 degrees of differential margin at every corner, and its ceiling the largest that keeps 0.63 MHz of bandwidth.
4. For each stage, I3 and I5 take 1 to 4 units. Rho rises from 1, and at each rho lambda rises until three steps in a row break the stage's own 55-degree margin, beside the other stage's smallest estimator and at the largest load. I7 follows equation 10 (beta = 2 lambda eps2) at tt, rounded to whole units. Lambda and beta rho stay at or below 16, and a stage's estimator and reference (I2, I2', I3, I4, I5 and I7) take at most half as many units as its gain and CMFB inverters. The candidates are ranked by the larger lambda, then rho, then beta, and among equal ratios the fewer units. Stage 1 keeps its priority, and the load is the smallest at which a pair keeps every rule (the sides are halved, on the ground that a larger load never loses a pair).
5. The output CM under mismatch takes the fewest whole multiples of stage 2's estimator and reference (all six positions, so lambda, rho and beta stay) for which the mean of the signed error plus 4 sigma stays under the 4% row.
6. Stage 1 takes the rest of the power ceiling, 295 uW at tt as the channel draws it, for the 60 nV/rtHz stretch row at tt: the largest size whose design fits under the ceiling, or the smallest that the model reads at 59 nV/rtHz, whichever is smaller.
7. Whatever the ceiling still leaves goes to stage 2, cell by cell, for HD3 at slow, while every rule holds.

Where the netlist's own design has the sizes of steps 2 and 6 and keeps every rule, the mismatch aim and the ceiling at its own load, which lies between the floor and the ceiling of step 3, it is kept, and steps 3 to 6 are not searched again. Otherwise the load and both estimators are searched at each stage-1 size in turn, from that of step 6 downward, until a design keeps every rule and the mismatch aim under the ceiling. The kept design draws the core that the wires were extracted from, so it is judged without the guards below.

A design must keep these rules:

| Rule | Bound | Where |
|---|---|---|
| output CM error | 2% of vref | tt, slow, fast |
| output CM error | 3% of vref | the twelve crossings |
| stage 1's CM error and each stage's own CM error | 2% of vref, 3% at the crossings | every corner |
| each stage's CM-loop margin, beside the other stage | 55 degrees, 50 at the crossings | every corner, every test code |
| differential margin | 55 degrees, 50 at the crossings | every corner |
| peak of the outer CM loop | -4 dB | every corner, every test code |
| closed-loop gain | 4.4 dB, 4.2 dB at the crossings | every corner |
| noise at 100 kHz | 95 nV/rtHz | tt, slow, fast |
| output CM error under mismatch, mean and 4 sigma of the signed error | 4% | tt |
| supply power, the count by position times 1.03 | 295 uW | tt |

The CM bounds without mismatch take half of the 4% row. Stage 1's CM is held too, because the startup testbench holds both stages' CM within 4% of vref. The outer loop keeps 1 dB under the stab testbench's -3 dB row for extraction and mismatch, and the model reads it 0.2 to 0.5 dB higher than the simulation as well. A design other than the netlist's must keep the outer loop and the CM margins with 1 dB and 2 degrees to spare, because its wires are shared out from another layout.

### Output CM under mismatch

A trip-point shift of a position drives its G times the shift into the node that it drives (the stage output, cm or feed), and the output CM follows through the DC half circuit of both stages and the network. Each position's shift has the sigma of its instances from the unit's area term and the per-instance term of the mismatch table, each side of a pair draws its own, and the positions add in power (`predict.cm_sigma`). The model reads the spread of the signed error 4% under the simulation, so the procedure scales it by 1.04: the cm testbench over 300 samples at tt on the extracted core of the 64-unit stage 1 gave a sigma of 1.27% against 1.22% predicted (the calibration run of `signoff sim signoff/baseband.toml cm --samples 300` on commit 70e5468 with the cells of cc6ca79). Note that the cm testbench prints the magnitude of the error as `err_pct`, which the row judges, and the signed error as `err_signed_pct`. The sigma of the magnitude, 0.78% there, is not the sigma of the error.

In the present design, stage 2's I7 and stage 1's I7 give most of the spread, because a shift of I7 acts as vref moved on its gates and reaches the output at the reference gain, near 1. I4 and I5 of stage 2 follow. Doubling a stage's estimator and reference divides that stage's shares by the root of two, and stage 2's doubled estimator takes the 4-sigma figure from 5.1% to 3.9%.

### Power

The power is counted by position from the unit current at its trip point, each position once, with bb_vref. The cells draw 2.5 to 3% more than that count, because the I6 gates and the estimator nodes sit off the trip point, so the ceiling is held on the count times 1.03. The procedure prints the channel power after each step as `choice_step_*_uw`:

| Step | Power at tt (uW, count times 1.03) | What it took |
|---|---|---|
| gain floor | 183.8 | stage 1 at 64 units a gain position, stage 2 at 32 units |
| crossing gain | 190.4 | stage 2 at 36 units for 4.2 dB at the crossings |
| CM under mismatch | 201.6 | stage 2's estimator and reference twice the ratios' fewest units |
| stretch noise | 294.3 | stage 1 at 120 units a gain position with its own estimator and reference of 23 units (9.5 uW) |
| distortion | 294.3 | nothing, 0.7 uW is left, less than one stage-2 cell |

These figures come from this bench at tt on the extracted core of commit 70e5468. The simulated power of that run is 293.0 uW.

## The present choice

The cells follow the choice (`choice_differs = 0` at tt, slow and fast, this bench on every block extracted in the CI run of commit 7ee3d94).

| Figure | Choice |
|---|---|
| stage 1 | 30 x `inv_4` per gain and CMFB position; I2 5, I3 3, I4 2, I5 1, I7 7 units (lambda 1.67, rho 2, beta 3.5) |
| stage 2 | 9 x `inv_4` per gain and CMFB position; I2 10, I3 4, I4 4, I5 4, I7 22 units (lambda 2.5, rho 1, beta 5.5), twice the ratios' fewest units |
| load | 66 x 66 um on each output; floor 19 um, ceiling 75 um; the smallest side at which this design keeps every rule is 40 um |
| output CM under mismatch | sigma 0.94%, mean and 4 sigma 3.91% (model, scaled) |

| Figure | Unit | tt | slow | fast |
|---|---|---|---|---|
| closed-loop gain, predicted and simulated | dB | 5.58, 5.58 | 4.57, 4.57 | 5.45, 5.45 |
| noise, predicted and simulated | nV/rtHz | 59.1, 59.6 | 76.2, 77.2 | 63.3, 63.5 |
| bandwidth, predicted | MHz | 0.99 | 0.81 | 1.20 |
| differential margin, predicted and simulated | deg | 76.5, 76.6 | 72.0, 71.9 | 81.0, 81.0 |
| stage-1 CM margin with the outer loop opened, predicted and simulated | deg | 64.0, 63.9 | 66.8, 66.7 | 65.5, 65.4 |
| stage-2 CM margin with the outer loop opened, predicted and simulated | deg | 70.4, 70.4 | 75.3, 75.4 | 87.9, 86.8 |
| outer CM loop in code 10 (the worst), predicted and simulated | dB | -14.31, -14.65 | -15.33, -15.98 | -14.15, -13.92 |
| output CM error, simulated | % | -0.10 | -0.04 | -0.20 |
| power, predicted and simulated | uW | 285.7, 293.0 | 7.27, 7.40 | 4021, 4066 |

These figures come from this bench at each corner with every block extracted, in the CI run of commit 7ee3d94. The highest outer CM loop that the model reads over the crossings is -13.7 dB (ss at 0.88 V and 0 C with wcs passives, code 10), and the largest output CM error at a crossing is 0.79% (sf at 0.72 V and 85 C).

A fresh search at 120 units, with the same tables and wires, gives a 58 um load with a stage-2 estimator of lambda 0.25 (I2 1, I3 4, I4 7, I5 4, I7 9) whose output CM reaches 14.8% at 4 sigma, and no multiple under the ceiling keeps the mismatch aim (model, `smallest_load_pair` called on the tables of a tt run of this bench by a script outside the repository, so not a record). The pair ranking knows nothing of mismatch, which is why the kept design is not what a fresh search gives, and why the search comes second.

## Printed figures

| Group | Figures |
|---|---|
| unit | `unit_current_ua`, `unit_noise_nv`, `unit_gain`, `unit_trip_v` and the rest of the `inv_1` row, `unit_sigma_area_mv`, `unit_sigma_instance_mv`, the gm/ID cross-check `gmid_g_us`, and the bus's off capacitance `bus_cm1_ff` and `bus_cm2_ff` |
| wires | `wire_s1_op_ff` to `wire_s2_g6_ff`, `wire_s1_cross_ff`, `wire_s2_cross_ff`, `wire_ip_ff`, `wire_im_ff`, `wire_input_cross_ff`, `wire_vref_ff`, taken from the simulated netlist |
| netlist | `count_s1_i1` to `count_s2_i7` in units, `net_s1_lambda`, `net_s1_rho`, `net_s1_beta`, `net_s1_estimator_units`, `net_s1_estimator_power_uw` and the same for stage 2, `net_load_w_um`, `net_load_l_um`, `net_input_w_um`, `net_input_l_um` |
| choice | `choice_*` of every position and ratio, `choice_load_um` with `choice_load_floor_um`, `choice_load_ceiling_um`, `choice_load_least_um` and `choice_load_pf` at this corner, `choice_cm_sigma_pct` and `choice_cm_mismatch_pct` with the four largest shares `choice_cm_sigma_POSITION_pct`, `choice_noise_tt_nv`, the power after each step `choice_step_*_uw`, `choice_power_uw`, each stage's estimator units against its limit, the chosen `choice_gain_db`, `choice_noise_nv`, `choice_bw_mhz`, `choice_cm_err_pct`, `choice_cm1_err_pct` and the three margins at this corner, `choice_cm_outer_peak_CORNER_db` with the worst code `choice_cm_outer_code_CORNER` (as a binary number: 2 is code 10) at each margin corner, `choice_cm_err_SKEWED_pct` and `choice_cm1_err_SKEWED_pct` at each skewed corner, `choice_differs` |
| prediction | `pred_ad1`, `pred_ad2`, `pred_a0_db`, `pred_gain_db`, `pred_cm_err_pct`, `pred_pm_cm1_deg`, `pred_pm_cm2_deg`, `pred_pm_dm_deg`, `pred_cm_outer_dc_db`, `pred_cm_outer_peak_db` and `pred_cm_outer_peak_mhz` in code 00, `pred_cm_outer_peak_01_db`, `_10_db` and `_11_db`, `pred_load_pf`, `pred_input_pf`, `pred_bw_mhz`, `pred_offset_mv`, `pred_noise_nv`, `pred_power_uw` and the power of each position, the section-2 figures `eq_*` of each stage |
| simulation | `sim_*` for the same figures except the offset, the load and the bandwidth |
| difference | `diff_*`, simulation minus prediction, in dB, degrees, percentage points, nV/rtHz or uW, and `diff_noise_pct`, `diff_power_pct` |

The simulated outer loop comes from the same double injection across the output wires as in the stab testbench, with both stage loops closed, once in code 00 and once with each gate turned on. It reads the peak at the testbench's 20 points a decade. A loop whose gain stays below 0 dB has no phase margin, and the bench then prints its DC gain only and says so in a `note:` line. The offset prediction has no simulated partner here, because the mismatch runs belong to the offset testbench.

## Limits of the model

- The model reads the outer loop's peak in code 10, the worst, 0.3 dB higher than the simulation at tt and 0.7 dB higher at slow, but 0.2 dB lower at fast (this bench at each corner in the CI run of commit 7ee3d94). The 1 dB that the procedure keeps under the stab testbench's row covers that.
- The model reads the output CM error at the sf and fs crossings 0.05 to 0.7 points further from vref than the cm testbench, most at sf, 0.72 V and 85 C (this bench at tt on the extracted core of commit 70e5468 against the crossing record of commit 01b45b7). The bound is conservative there.
- The pair search is not exhaustive. A stage's candidates keep their own margin beside the other stage's smallest estimator, the outer-loop estimate passes over pairs more than 1 dB over the bound, and the search stops after 400 checked pairs at a load, so a smaller load or a higher-ranked pair can be given up although it would keep every rule.
- The pair search ranks pairs by their ratios and knows nothing of mismatch or power, so a fresh search can return a pair that the mismatch aim then rejects (section "The present choice"). The search path is therefore second to the netlist's own design, and it is slow: several minutes a stage-1 size where few pairs keep every rule.
- A capacitor between two model nets other than a stage's two outputs loads both nets to ground, which leaves out its Miller effect.
- The injection sources short the feed straps and the output wires, which moves poles of a few GHz only.
- The mismatch run uses the corner's own `_mismatch` section of the kit (`mos_tt_mismatch` at tt).

## Tests

`tests/test_sizing_*.py` holds known-answer tests with inputs in `tests/cases/sizing_*`. They need no simulator. Run them with `.venv/bin/python -m pytest tests/ -q`. Among them, `tests/cases/sizing_ota_flat.spice` is a small flat `bb_ota`, written as a capacitance-only extraction writes one, on which the wire reader is tested.
