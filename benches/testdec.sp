* testdec: select levels of the test-mode decoder in each of the four codes

* supply and decoder
Vdd vdd 0 {vdd}
Xdut t0 t1 sel_vref sel_vref_n sel_cm1 sel_cm1_n sel_cm2 sel_cm2_n vdd 0 bb_testdec

* code (t1 t0) 00, 01, 10 and 11 for 1 us each
Vt0 t0 0 pwl(0 0 1u 0 1.01u {vdd} 2u {vdd} 2.01u 0 3u 0 3.01u {vdd})
Vt1 t1 0 pwl(0 0 2u 0 2.01u {vdd})

* switch gate loads
Cvref sel_vref 0 20f
Cvref_n sel_vref_n 0 20f
Ccm1 sel_cm1 0 20f
Ccm1_n sel_cm1_n 0 20f
Ccm2 sel_cm2 0 20f
Ccm2_n sel_cm2_n 0 20f

.control
set num_threads=1
save v(t0) v(t1) v(sel_vref) v(sel_vref_n) v(sel_cm1) v(sel_cm1_n) v(sel_cm2) v(sel_cm2_n)
tran 2n 4u
let supply = @vdd[dc]
let errors = 0
set selects = ( sel_vref sel_cm1 sel_cm2 )
set times = ( 0.9u 1.9u 2.9u 3.9u )

* sample every select and its complement late in each code
* Select k (1 to 3) is the one asserted in code k, and every select is low in code 0.
let code = 0
repeat 4
  let slot = code + 1
  set time = $times[$&slot]
  let select = 1
  repeat 3
    set name = $selects[$&select]
    let level = -1e9
    let level_n = -1e9
    meas tran level find v($name) at=$time
    meas tran level_n find v({$name}_n) at=$time
    if level < -1e8 or level_n < -1e8
      echo "ERROR: the level measure of $name failed in code $&code"
      quit 1
    end
    let wanted = supply * (code eq select)
    let wanted_n = supply - wanted
    let miss = (abs(level - wanted) gt 0.1 * supply) + (abs(level_n - wanted_n) gt 0.1 * supply)
    let errors = errors + miss
    echo "code $&code: $name $&level V, {$name}_n $&level_n V, $&miss wrong"
    let select = select + 1
  end
  let code = code + 1
end

echo "errors = $&errors"
quit 0
.endc
.end
