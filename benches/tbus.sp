* tbus: analog test bus error in each test code, and mission mode with the test pins released
.include benches/bb_channel_wires.spice

* supply and channel
Vdd vdd 0 {vdd}
Xdut inp inm outp outm t0 t1 atest vdd 0 bb_channel

* 1 kOhm differential source, CM at vdd/2, no signal
Vcm src_cm 0 {vdd/2}
Rsp src_cm inp 500
Rsm src_cm inm 500

* output loads
Clp outp 0 1p
Clm outm 0 1p

* test pins through 1 kOhm: 00 until 10 us, then 01, 10 and 11 for 60 us each
* Note that the pins take 1 us edges, because 100 ns edges stopped the solver at fs, 0.88 V, 85 C.
Vt0 t0_drv 0 pwl(0 0 10u 0 11u {vdd} 70u {vdd} 71u 0 130u 0 131u {vdd})
Vt1 t1_drv 0 pwl(0 0 70u 0 71u {vdd})
Rt0 t0_drv t0 1k
Rt1 t1_drv t1 1k

* test pin load
Rat atest 0 100meg
Cat atest 0 10p

.control
set num_threads=1
save v(atest) v(t0) v(t1) v(xdut.vref) v(xdut.cm1) v(xdut.cm2)
+ v(xdut.sel_vref) v(xdut.sel_vref_n) v(xdut.sel_cm1) v(xdut.sel_cm1_n) v(xdut.sel_cm2) v(xdut.sel_cm2_n)
let supply = @vdd[dc]
let mission = vector(3)
set gates = ( vref cm1 cm2 )
set selects = ( sel_vref sel_cm1 sel_cm2 )
set complements = ( sel_vref_n sel_cm1_n sel_cm2_n )

* release the test pins, so that only the pull-downs hold them
* A 1e15 Ohm drive stands in for an open pin, because the deck keeps one netlist for both runs.
alter Rt0 1e15
alter Rt1 1e15
tran 0.2u 20u

* check that every gate is off in mission mode, and keep the unloaded node levels
let gate = 1
repeat 3
  set name = $gates[$&gate]
  set select = $selects[$&gate]
  set complement = $complements[$&gate]
  let sel_level = -1e9
  let sel_n_level = -1e9
  let node_level = -1e9
  meas tran sel_level find v(xdut.$select) at=19.9u
  meas tran sel_n_level find v(xdut.$complement) at=19.9u
  meas tran node_level find v(xdut.$name) at=19.9u
  if sel_level < -1e8 or sel_n_level < -1e8 or node_level < -1e8
    echo "ERROR: select or node measure of the $name gate failed with the pins released"
    quit 1
  end
  let mission[gate - 1] = node_level
  if sel_level > 0.1 * supply or sel_n_level < 0.9 * supply
    echo "ERROR: the $name gate is on in mission mode with the pins released"
    quit 1
  end
  let gate = gate + 1
end

* measure the released pins and atest
set pins = ( t0 t1 atest )
set labels = ( released_t0_mv released_t1_mv released_atest_mv )
let pin = 1
repeat 3
  set name = $pins[$&pin]
  set label = $labels[$&pin]
  let pin_level = -1e9
  meas tran pin_level find v($name) at=19.9u
  if pin_level < -1e8
    echo "ERROR: $name measure failed with the pins released"
    quit 1
  end
  let pin_mv = pin_level * 1000
  echo "$label = $&pin_mv"
  let pin = pin + 1
end

* drive the test codes through 1 kOhm
alter Rt0 1k
alter Rt1 1k
* Note that the step is held under 50 ns, because Gear otherwise steps across the start of an edge and stops at slow.
tran 0.2u 190u 0 0.05u

* check each code's decode, then measure atest after 60 us of settling
* Note that err_mv takes the node's unloaded level from mission mode, so the node's own source resistance counts.
set codes = ( "01" "10" "11" )
set times = ( 69.9u 129.9u 189.9u )
set starts = ( 10u 70u 130u )
set node_labels = ( vref_mv cm1_mv cm2_mv )
set shift_labels = ( vref_shift_mv cm1_shift_mv cm2_shift_mv )
let code = 1
repeat 3
  set time = $times[$&code]

  let gate = 1
  repeat 3
    set select = $selects[$&gate]
    set complement = $complements[$&gate]
    let sel_level = -1e9
    let sel_n_level = -1e9
    meas tran sel_level find v(xdut.$select) at=$time
    meas tran sel_n_level find v(xdut.$complement) at=$time
    if sel_level < -1e8 or sel_n_level < -1e8
      echo "ERROR: $select measure failed in code $codes[$&code]"
      quit 1
    end
    if gate = code
      if sel_level < 0.9 * supply or sel_n_level > 0.1 * supply
        echo "ERROR: $select is not asserted in code $codes[$&code]"
        quit 1
      end
    else
      if sel_level > 0.1 * supply or sel_n_level < 0.9 * supply
        echo "ERROR: $select is asserted in code $codes[$&code]"
        quit 1
      end
    end
    let gate = gate + 1
  end

  set node = $gates[$&code]
  set label = $node_labels[$&code]
  set shift_label = $shift_labels[$&code]
  let pin_level = -1e9
  let node_level = -1e9
  meas tran pin_level find v(atest) at=$time
  meas tran node_level find v(xdut.$node) at=$time
  if pin_level < -1e8 or node_level < -1e8
    echo "ERROR: atest or $node measure failed in code $codes[$&code]"
    quit 1
  end
  let node_mv = node_level * 1000
  let shift_mv = (node_level - mission[code - 1]) * 1000
  let loaded_mv = (pin_level - node_level) * 1000
  let error_mv = abs(pin_level - mission[code - 1]) * 1000
  echo "$label = $&node_mv"
  echo "$shift_label = $&shift_mv"
  echo "loaded_err_mv = $&loaded_mv"
  echo "err_mv = $&error_mv"

  * time from the code change until atest stays within 5 mV of its settled level
  set start = $starts[$&code]
  let window = (time ge $start) and (time le $time)
  let outside = abs(v(atest) - pin_level) gt 0.005
  let last_out = vecmax(time * window * outside)
  let settle_us = 0
  if last_out > $start
    let settle_us = (last_out - $start) * 1e6
  end
  echo "settle_us = $&settle_us"
  let code = code + 1
end
.endc
.end
