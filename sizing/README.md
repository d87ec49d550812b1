# Sizing of the inverter OTA

The `sizing` package characterises the kit inverter at each corner. It then applies the alpha, lambda, rho and beta procedure of the standard-cell CMFB ("A Standard-Cell-Based CMFB for Fully Synthesizable OTAs", section 2) to `bb_stage1` and `bb_stage2`, and compares its predictions with ngspice runs of the netlist. It runs as the command bench `sizing` of the sign-off configuration:

```toml
[[bench]]
name = "sizing"
command = "python3 -m sizing.bench"
cell = ["bb_ota", "bb_testbus"]
```

The bench needs `bb_testbus` in its netlist, because the bus's gates load the cm node of each stage. While you work, you can run it at one corner with `signoff sim signoff/baseband.toml sizing --corner tt`. One run takes 23 to 28 s of CPU, with at most two single-threaded ngspice processes at a time. About 10 s of that is the procedure.

## What a run does

Every run simulates the kit inverters `sg13g2_inv_1` to `_16` at the running corner from `$SIGNOFF_HEADER`, together with a seeded mismatch run of 200 `inv_1` and 200 `inv_4` instances. It also simulates the inverters at the other corners of `signoff/baseband.limits.toml`, because the procedure must hold its rules and its noise budget at every corner. Those headers are the corner header with the process, passive corners, temperature and supply rewritten. The same run simulates `bb_ota` in the channel's network from `$SIGNOFF_NETLIST`. The test decoder is left out of that testbench, and `bb_testbus` stays in with every gate held off (each NMOS gate at 0 V and each PMOS gate at vdd) and the pin loaded with 100 MOhm and 10 pF.

The tables are written under `$SIGNOFF_DIR/tables/CORNER/` and read back through the same checks that reject a hand-edited or damaged file.

| Table | Contents |
|---|---|
| `inverter_unit.txt` | per kit strength at its trip point: trip voltage, supply current, G, Go, A, input, output and Miller capacitance, input-referred noise at 1 kHz, 100 kHz and 1 MHz |
| `gmid_nmos.txt`, `gmid_pmos.txt` | the `inv_1` devices (0.74 um and 1.12 um, L 0.13 um, kit junction areas) swept at Vds = vdd/2: ID, gm, gds, gm/ID, ID/W |
| `passives.txt` | Rin, Rf and Cf of the channel's network, the supply current of `bb_vref`, the off capacitance of the test bus on `cm1` and `cm2`, and the source resistance and capacitance of `bb_vref` with the bus's off vref gate on it |
| `mismatch.txt` | trip-point sigma of `inv_1` and `inv_4`, with every draw and with the per-instance dl and dw draws alone |

## Model

Each position is the sum of its instances, taken from the row of each instance's strength. Every CM loop comes from one CM half circuit of the whole channel, with both sides of each stage merged. Each stage has three nodes (stage output, `cm` and `feed`) and the I6 gates past its feed strap. The network adds the OTA input with Rin and half the source, Rf and Cf from the output wire back to the input, the output and wire loads, the test bus on `cm1` and `cm2`, and `vref`. Miller capacitances stay branches between their nodes, so the Miller effect follows from the node equations rather than from a fixed factor.

The half circuit is broken where the testbench breaks it:

| Loop | Break | Rest of the channel |
|---|---|---|
| `cm1`, `cm2` | that stage's feed strap | the other stage's loop closed, the output wire shorted, the OTA input CM clamped by 2 S as the testbench's AC clamp does |
| outer | the output wire, core side to network side | both stage loops closed, the input free |

The outer loop runs through both stages, each of which inverts the CM, so it is positive feedback at DC. Above a stage loop's crossover the stage's CM gain rises toward its differential gain, and Cf returns most of the output CM, so the loop peaks between about 4 MHz (slow) and 400 MHz (fast). The bench gives its peak in dB, found on the grid and then refined between the neighbours of the highest point, because a lightly damped loop can peak between grid points.

`bb_vref` feeds the I7 gates of both stages through its source resistance (40 kOhm at tt), measured with its capacitance at every corner. The I7 Miller capacitance moves `vref` with each feed node, and I7 turns that back into feed current. For a stage 2 of 9 gain units with I2 = 3, I3 = I4 = I5 = 1 and I7 = 4 at the fast corner, the model gives 65.5 degrees of CM margin against 65.3 simulated, where it gave 57.0 with `vref` held (scratch runs of this bench on a netlist with that stage 2, outside the repository).

The differential loop is a half circuit of the input, the stage-1 output and both sides of the output wire. Loop gains come from voltage and current injection, the same way as in the simulation.

The test bus is measured in the unit run of each corner. Its gates are held off, `cm1` and `cm2` are biased at the `inv_1` trip point, and each is driven in turn at 1 MHz. The capacitance that this gives (about 19 fF at every corner) is placed on the cm node of the matching stage. The model leaves out the selected test codes, in which a gate is on and the pin's 10 kOhm and 10 pF load the node. Those codes are left to the stab testbench.

The DC common mode is solved for both stages in the network, with every inverter linearised about its trip point. For stage 1 alone this equals equations 4 and 17. Note that the estimator term of equation 17 carries eps4 as well as eps2, which the nodal solution shows. The closed-loop gain is G0/(1 + (1 + Rf/Rin')/A0). Here A0 must include the current that the source drives forward through Rin and Rf into the OTA output. At the slow corner this current takes about 2 dB off the gain that the loaded A0 alone would give (this bench at slow), so the bench prints both `pred_a0_db` and `pred_a0_eff_db`.

The offset of a position of n instances of N units in total is a/N + b/n in variance. Here a is the area term of one unit and b the term that the kit draws once per instance. Both come from the mismatch table.

## Procedure

Every rule holds at every corner of the specification (tt, slow and fast), because the outer loop peaks highest at fast.

1. Stage 1's gain positions (I1, I1', and I6, I6' with alpha = 1) take the smallest kit strength whose 16 instances give 2 v_unit/sqrt(N1) of at most 50 nV/rtHz at every corner.
2. Stage 2 may take at most the most `inv_1` units that keep 55 degrees of differential margin. From there it steps down one unit at a time until both estimators can be chosen (steps 3 to 6) and still keep that margin.
3. For each stage, I3 and I5 are tried at 1 to 4 units. Lambda is raised at rho = 1 while the stage keeps every rule, then rho is raised at that lambda. I7 follows equation 10 (beta = 2 lambda eps2), rounded to whole units. Lambda and beta rho stay at or below 16.
4. A stage keeps its rules beside the other stage: 55 degrees of its own CM-loop margin, a peak of the outer loop of at most -5 dB in mission mode, and an output CM error of at most 2% of vref.
5. The estimator and reference of a stage (I2, I2', I3, I4, I5 and I7) may take at most half as many units as its gain and CMFB inverters (I1, I1', I6 and I6'). A step that would exceed this share ends the search just as a broken rule does.
6. Among the choices that keep every rule, the largest lambda wins, then the largest rho, then the largest beta. Among equal ratios the fewest units win.

The two stages share the outer loop, so one must be chosen first. Stage 1 keeps its priority. Its search starts from the stage-1 choice that keeps its own margin alone. The stage-2 estimator that gives the outer loop its lowest peak with that stage 1 is taken as its partner, and stage 1 is chosen again beside it. The partner is found again for each new stage 1, for at most three rounds, until stage 1 settles. Stage 2 then takes the largest ratios that the rules leave it beside that stage 1, and stage 1 is checked once more beside the final stage 2.

The -5 dB bound leaves room for the test codes. A selected bus gate puts its on-resistance, the 10 kOhm series resistor and the 10 pF pin load on `cm1` or `cm2`, which raises the peak by up to 2.6 dB (code 10 at tt, stab testbench, before the present estimator sizes), and the stab testbench holds every code to -3 dB. Each stage-2 unit raises the peak by 1.2 to 1.5 dB between 6 and 9 units, and at 9 and 10 units no pair that the search tries keeps both the outer loop and the CM error. This is why the outer loop also bounds the stage-2 size.

The CM-error bound takes half of the 4% row, because the cm testbench draws no mismatch. A small lambda with I7 rounded from a small I4 can leave 3% at the fast corner, which the other rules would accept. The predicted error is the nodal DC solution of both stages in the network, which matches the simulation within 0.005 percentage points.

I3 and I5 may be single units, because they carry only the common mode and matching does not need two. The mismatch of one `inv_1` there moves the output CM by 1 to 4 mV (sigma at tt, lambda from 3 down to 1), against the 16 mV that 4% of vref allows. A `note:` line says for each stage which rule ended lambda and which ended rho, and another says why each larger stage 2 was given up.

The choice is printed as `choice_*`, and `choice_differs` counts the positions where the netlist differs from it. The choice counts units. Where it changes a position, the model takes that many `inv_1` instances, and where it keeps a position's units, the netlist's instances. Equation 10 is evaluated with A at tt in every run, so every corner makes the same choice.

## Printed figures

| Group | Figures |
|---|---|
| unit | `unit_current_ua`, `unit_noise_nv`, `unit_gain`, `unit_trip_v` and the rest of the `inv_1` row, `unit_sigma_area_mv`, `unit_sigma_instance_mv`, the gm/ID cross-check `gmid_g_us`, and the bus's off capacitance `bus_cm1_ff` and `bus_cm2_ff` |
| netlist | `count_s1_i1` to `count_s2_i7` in units, `net_s1_lambda`, `net_s1_rho`, `net_s1_beta`, `net_s1_estimator_units`, `net_s1_estimator_power_uw` and the same for stage 2 |
| choice | `choice_*`, `choice_power_uw`, `choice_s1_estimator_units` against `choice_s1_estimator_limit_units` with `choice_s1_estimator_power_uw` (and the same for stage 2), the chosen `choice_cm_err_pct`, `choice_cm1_err_pct`, `choice_pm_cm1_deg`, `choice_pm_cm2_deg` and `choice_pm_dm_deg` at this corner, `choice_cm_outer_peak_tt_db` and the same at slow and fast, `choice_differs`, `stage2_pm_limit_units` (the differential-margin bound of step 2), `stage2_floor_units` (fewest stage-2 units that reach 4.0 dB at this corner) and `stage2_floor_pm_tt_deg` (the tt differential margin at that size) |
| prediction | `pred_ad1`, `pred_ad2`, `pred_a0_db`, `pred_gain_db`, `pred_cm_err_pct`, `pred_pm_cm1_deg`, `pred_pm_cm2_deg`, `pred_pm_dm_deg`, `pred_cm_outer_dc_db`, `pred_cm_outer_peak_db` and `pred_cm_outer_peak_mhz`, `pred_offset_mv`, `pred_noise_nv`, `pred_power_uw` and the power of each position, the section-2 figures `eq_*` of each stage |
| simulation | `sim_*` for the same figures except the offset |
| difference | `diff_*`, simulation minus prediction, in dB, degrees, percentage points, nV/rtHz or uW, and `diff_noise_pct`, `diff_power_pct` |

The simulated outer loop comes from the same double injection across the output wires as in the stab testbench, with both stage loops closed and the test bus off, as in code 00. It reads the peak at the testbench's 20 points a decade. A loop whose gain stays below 0 dB has no phase margin. The bench then prints its DC gain only and says so in a `note:` line. The stage-2 CM loop at the slow corner is such a case. The offset prediction has no simulated partner here, because the mismatch runs belong to the offset testbench.

## Limits of the model

- The model reads the outer loop's peak 0.35 to 0.45 dB higher than the simulation at tt and fast, and 0.6 to 0.7 dB higher at slow (this bench at each corner). The bound is therefore slightly conservative.
- The selected test codes are not modelled. You must run the stab testbench on a choice before you adopt it.
- The pair search is not exhaustive. It tries one stage-2 partner for each stage 1 (the one with the lowest peak), so a stage-2 size can be given up although another pair would keep every rule.
- The injection sources short `Rwire_feed` and the output wires, which moves poles of a few GHz only.
- The mismatch run uses the corner's own `_mismatch` section of the kit (`mos_tt_mismatch` at tt).

## Tests

`tests/test_sizing_*.py` holds known-answer tests with inputs in `tests/cases/sizing_*`. They need no simulator. Run them with `.venv/bin/python -m pytest tests/ -q`.
