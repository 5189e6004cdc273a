dac core output resistance at the cascode's drain

* the core with the bias that vibsig_dac_rest gives it, driven at the drain of its cascode
.subckt core_fixture vdd out
iref nx 0 2u
rref nx 0 100meg
ibias vdd nbias 1u
ribias vdd nbias 100meg
xnb nbias nbias ns0 0 sg13_lv_nmos w=2u l=8u
xpds ns0 vdd 0 0 sg13_lv_nmos w=1u l=1u
xq2 0 nw nb pnpMPA a=5.3p p=32.12u ac=40p pc=26u
xq0c 0 ny na pnpMPA a=5.3p p=32.12u ac=40p pc=26u
vns out ns 0
xcore vdd 0 nx na ny nb nw nw nw ns vdd 0 0 0 0 nbias ns0 vibsig_dac_core
.ends core_fixture

vdd vdd 0 {vdd}
xdut vdd iout core_fixture

* the steering switch drops 6 to 18 mV at 2 uA, so 0.30 to 0.60 V at the dac's output puts
* the cascode's drain between 0.306 and 0.618 V. the sweep covers 0.30 to 0.62 V
vout out 0 dc 0.45 ac 1
vsense out iout 0

.nodeset v(xdut.nx)={vdd-0.6} v(xdut.ny)={vdd-0.5} v(xdut.na)={vdd-0.25} v(xdut.nb)={vdd-0.25}
.nodeset v(xdut.nw)={vdd-0.52}

.control
set levels = ( 0.30 0.35 0.40 0.45 0.50 0.55 0.62 )
.endc
.include $ROOT/benches/dac_rout_sweep.inc
.end
