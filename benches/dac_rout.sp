dac output resistance over the output range
.include $ROOT/spice/vibsig_dac.spice

vdd vdd 0 {vdd}
vpd pd 0 0

* reference and bias as the outside world and vibsig_bias deliver them
iref iref 0 2u
rref iref 0 100meg
ibias vdd ibias 1u
ribias vdd ibias 100meg

* bit high through 1 kOhm, code 16
vdata data 0 {vdd}
rbitq data bitq 1k
vt4 t4 0 {vdd}
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

vout out 0 dc 0.45 ac 1
vsense out iout 0
xdut vdd 0 pd iref ibias bitq t0 t1 t2 t3 t4 iout vibsig_dac

* each output level starts its operating point afresh, so the mirror and its loops get a start
.nodeset v(xdut.nx)={vdd-0.65} v(xdut.ny)={vdd-0.55} v(xdut.na)={vdd-0.24} v(xdut.nb)={vdd-0.24}
.nodeset v(xdut.nw)={vdd-0.52}

.control
set levels = ( 0.30 0.35 0.40 0.45 0.50 0.55 0.60 )
.endc
.include $ROOT/benches/dac_rout_sweep.inc
.end
