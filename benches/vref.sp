* vref: ratio error of bb_vref alone

* supply and divider
Vdd vdd 0 {vdd}
Xdut vref vdd 0 bb_vref

* load of the channel's vref net, gates only
Cload vref 0 300f

.control
set num_threads=1
op

* read the ratio error
let half = @vdd[dc] / 2
let level = v(vref)
let err_pct = 100 * (level - half) / half
if level < 0.1 * half
  echo "ERROR: vref is at $&level V, so the divider is open or shorted"
  quit 1
end
echo "err_pct = $&err_pct"
.endc
.end
