* RC low-pass written with wrdata, for the table reader's tests
* Run from tests/cases with ngspice -b to rewrite the tables beside it.
V1 in 0 dc 0 ac 1 pwl(0 0 1n 1)
R1 in out 1k
C1 out 0 1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 5 1e3 1e7
let vsum = v(out) + v(in)
wrdata measure_wrdata_rc_ac.txt v(out) vsum
tran 50n 5u
wrdata measure_wrdata_rc_tran.txt v(in) v(out) i(V1)
.endc
.end
