bias core left in its zero-current state

* the supply is up and pd low from the start, so the start-up capacitor sees no edge
vsup vdd 0 {vdd}
vpd pd 0 0

xbias vdd 0 pd vcm ib_dac ib_int1 ib_int2 vibsig_bias

* input diodes of the dac and the two integrators
vmdac ib_dac ldac 0
xldac ldac ldac 0 0 sg13_lv_nmos w=2u l=2u
vmint1 ib_int1 lint1 0
xlint1 lint1 lint1 0 0 sg13_lv_nmos w=0.5u l=2u
vmint2 ib_int2 lint2 0
xlint2 lint2 lint2 0 0 sg13_lv_nmos w=2u l=2u

* zero-current operating point, which leakage alone leaves within 50 us at tt and ff but not at ss
.ic v(xbias.pb)={vdd} v(xbias.n1)=0 v(xbias.kick)=0
.option method=gear reltol=1e-3
.tran 10n 50u 0 100n

.control
save i(vmint1)
run
let izero = abs(i(vmint1)[length(time) - 1]) * 1e9
echo "i_zero_na = $&izero"
.endc
.end
