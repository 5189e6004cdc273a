known settling table in the layout of the bias start-up bench

vsup vdd 0 pwl(0 0 100u 1.2)
rsup vdd 0 1Meg
vpd pd 0 pwl(0 0 160u 0 160.002u 1.2 180u 1.2 180.002u 0)

* steps 2 us after the supply reaches 95% and 1 us after pd falls
vstep step 0 pwl(0 0 97u 0 97.001u 1 160u 1 160.001u 0 181u 0 181.001u 1)

* the outputs settle with time constants of 1, 0.5 and 2 us
rdac step xdac 1k
cdac xdac 0 1n
vmdac xdac ydac 0
rydac ydac 0 1Meg
rint1 step xint1 1k
cint1 xint1 0 0.5n
vmint1 xint1 yint1 0
ryint1 yint1 0 1Meg
rint2 step xint2 1k
cint2 xint2 0 2n
vmint2 xint2 yint2 0
ryint2 yint2 0 1Meg

* vcm settles with 0.25 us from 1 us after pd falls
rvcm step vcm 1k
cvcm vcm 0 0.25n

.tran 10n 200u 0 10n

.control
set wr_vecnames
set wr_singlescale
run
let istart = 3e-12 + 0 * v(vdd)
wrdata bias_startup.txt v(vdd) v(pd) v(vcm) i(vsup) istart i(vmdac) i(vmint1) i(vmint2)
.endc
.end
