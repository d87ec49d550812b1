* Double-injection test loop with finite impedances at the break
* Run from tests/cases with ngspice -b to rewrite the tables beside it.

* forward path: gain 200, pole at 100 kHz, buffered
.subckt fwd in out
E1 n1 0 0 in 200
R1 n1 n2 1k
C1 n2 0 1.59n
E2 out 0 n2 0 1
.ends

* return path from the break to the amplifier input
.subckt ret in x
Cl in 0 1p
Rf in x 100k
Rg x 0 100k
Cx x 0 0.5p
.ends

* voltage injection between a and b
Xfv xv intv fwd
Rov intv av 2k
Vinj bv av dc 0 ac 1
Xrv bv xv ret

* current injection at node n, with ammeters on both sides
Xfi xi inti fwd
Roi inti ai 2k
Vmy ai ni 0
Iinj 0 ni dc 0 ac 1
Vmx ni bi 0
Xri bi xi ret

* exact loop gain: loop opened at b and driven, replica load at a
Vdrv be 0 dc 0 ac 1
Xre be xe ret
Xfe xe inte fwd
Roe inte ae 2k
Xload ae dummy ret

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 1e3 1e9
let tv_dm = -v(av)/v(bv)
let ti_dm = -i(Vmy)/i(Vmx)
let t_exact = -v(ae)/v(be)
wrdata measure_stab_middlebrook.txt tv_dm ti_dm t_exact
.endc
.end
