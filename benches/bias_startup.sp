bias start-up on a supply ramp and wake-up from power-down

* supply ramp with pd low, then pd high from 160 to 180 us
vsup vdd 0 pwl(0 0 100u {vdd})
vpdsrc pdsrc 0 pwl(0 0 160u 0 160.002u {vdd} 180u {vdd} 180.002u 0)
rpd pdsrc pd 1k

xbias vdd 0 pd vcm ib_dac ib_int1 ib_int2 vibsig_bias

* input diodes of the dac and the two integrators
vmdac ib_dac ldac 0
xldac ldac ldac 0 0 sg13_lv_nmos w=2u l=2u
vmint1 ib_int1 lint1 0
xlint1 lint1 lint1 0 0 sg13_lv_nmos w=0.5u l=2u
vmint2 ib_int2 lint2 0
xlint2 lint2 lint2 0 0 sg13_lv_nmos w=2u l=2u
xwvcm vcm 0 cparasitic c=112f

* copy of the start-up device on its terminal voltages, because extraction renumbers the
* cell's own devices and leaves none to probe by name
epb rpb 0 xbias.pb 0 1
ekick rkick 0 xbias.kick 0 1
en1 rn1 0 xbias.n1 0 1
xrstart rpb rkick rn1 0 sg13_lv_nmos w=0.15u l=0.13u

.option method=gear reltol=1e-3
.tran 10n 200u 0 20n

.control
set wr_vecnames
set wr_singlescale
save v(vdd) v(pd) v(vcm) i(vsup) i(vmdac) i(vmint1) i(vmint2) @n.xrstart.nsg13_lv_nmos[ids]
run

* current of the start-up device, which must vanish once the core runs
let istart = @n.xrstart.nsg13_lv_nmos[ids]
wrdata bias_startup.txt v(vdd) v(pd) v(vcm) i(vsup) istart i(vmdac) i(vmint1) i(vmint2)
.endc
.end
