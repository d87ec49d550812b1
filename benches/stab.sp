* stab: loop gains of the closed channel by double injection, in mission mode and each test code
.include benches/bb_channel_wires.spice

* supply and channel
Vdd vdd 0 {vdd}
Xdut inp inm outp outm t0 t1 atest vdd 0 bb_channel

* 1 kOhm differential source at vdd/2
Vcm src_cm 0 {vdd/2}
Rsp src_cm inp 500
Rsm src_cm inm 500

* loads
Clp outp 0 1p
Clm outm 0 1p
Vt0 t0_drv 0 0
Vt1 t1_drv 0 0
Rt0 t0_drv t0 1k
Rt1 t1_drv t1 1k
Rat atest 0 100meg
Cat atest 0 10p

* injection across the output wires: y is the core side, x the network side
Vinj_op outp xdut.core_op dc 0 ac 0
Vinj_om outm xdut.core_om dc 0 ac 0
Iinj_op 0 xdut.core_op dc 0 ac 0
Iinj_om 0 xdut.core_om dc 0 ac 0

* injection across each stage's CMFB strap: y is the feed side, x the I6 gates
Vinj_f1 xdut.g6_1 xdut.feed1 dc 0 ac 0
Iinj_f1 0 xdut.feed1 dc 0 ac 0
Vinj_f2 xdut.g6_2 xdut.feed2 dc 0 ac 0
Iinj_f2 0 xdut.feed2 dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let supply_level = @vdd[dc]
set supply = "$&supply_level"

* Note that the sweeps start at 10 Hz, because at slow a stage's CM loop, with the outer CM loop closed, has a pole
* near 1 kHz, and its phase at DC is needed to read its margin.

* every loop in every test code, because a selected gate loads cm1 or cm2, and again with 1 pF on the pin in
* the codes that select cm1 and cm2, because a lighter pin costs the stage's CM loop more margin
foreach case 00 01 10 11 10_1p 11_1p
  set code = $case
  alter cat 10p
  strcmp differs $case 10_1p
  if $differs = 0
    set code = 10
    alter cat 1p
  end
  strcmp differs $case 11_1p
  if $differs = 0
    set code = 11
    alter cat 1p
  end
  alter vt0 dc = 0
  alter vt1 dc = 0
  foreach high 01 11
    strcmp differs $code $high
    if $differs = 0
      alter vt0 dc = $supply
    end
  end
  foreach high 10 11
    strcmp differs $code $high
    if $differs = 0
      alter vt1 dc = $supply
    end
  end

  * differential loop, voltage then current injection
  alter vinj_op ac = 0.5
  alter vinj_om ac = -0.5
  ac dec 20 10 10e9
  let tv_dm = -(v(xdut.core_op) - v(xdut.core_om)) / (v(outp) - v(outm))
  set plot_tv_dm = $curplot
  alter vinj_op ac = 0
  alter vinj_om ac = 0
  alter iinj_op ac = 0.5
  alter iinj_om ac = -0.5
  ac dec 20 10 10e9
  let ti_dm = 1 / (-(i(vinj_op) - i(vinj_om))) - 1
  set plot_ti_dm = $curplot
  alter iinj_op ac = 0
  alter iinj_om ac = 0

  * outer CM loop through the network, both local loops closed
  alter vinj_op ac = 0.5
  alter vinj_om ac = 0.5
  ac dec 20 10 10e9
  let tv_cmo = -(v(xdut.core_op) + v(xdut.core_om)) / (v(outp) + v(outm))
  set plot_tv_cmo = $curplot
  alter vinj_op ac = 0
  alter vinj_om ac = 0
  alter iinj_op ac = 0.5
  alter iinj_om ac = 0.5
  ac dec 20 10 10e9
  let ti_cmo = 1 / (-(i(vinj_op) + i(vinj_om))) - 1
  set plot_ti_cmo = $curplot
  alter iinj_op ac = 0
  alter iinj_om ac = 0

  * stage CM loops, with the outer CM loop closed as in use
  alter vinj_f1 ac = 1
  ac dec 20 10 10e9
  let tv_cm1 = -v(xdut.feed1) / v(xdut.g6_1)
  set plot_tv_cm1 = $curplot
  alter vinj_f1 ac = 0
  alter iinj_f1 ac = 1
  ac dec 20 10 10e9
  let ti_cm1 = 1 / (-i(vinj_f1)) - 1
  set plot_ti_cm1 = $curplot
  alter iinj_f1 ac = 0
  alter vinj_f2 ac = 1
  ac dec 20 10 10e9
  let tv_cm2 = -v(xdut.feed2) / v(xdut.g6_2)
  set plot_tv_cm2 = $curplot
  alter vinj_f2 ac = 0
  alter iinj_f2 ac = 1
  ac dec 20 10 10e9
  let ti_cm2 = 1 / (-i(vinj_f2)) - 1
  alter iinj_f2 ac = 0

  * gather the ratios into the last plot and write them
  let tv_dm = {$plot_tv_dm}.tv_dm
  let ti_dm = {$plot_ti_dm}.ti_dm
  let tv_cmo = {$plot_tv_cmo}.tv_cmo
  let ti_cmo = {$plot_ti_cmo}.ti_cmo
  let tv_cm1 = {$plot_tv_cm1}.tv_cm1
  let ti_cm1 = {$plot_ti_cm1}.ti_cm1
  let tv_cm2 = {$plot_tv_cm2}.tv_cm2
  wrdata stab_{$case}.txt tv_dm ti_dm tv_cmo ti_cmo tv_cm1 ti_cm1 tv_cm2 ti_cm2
end
.endc
.end
