dac output resistance with the cascode's well driven and with it on its source
.include $ROOT/spice/vibsig_dac.spice

* the same dac with the cascode's well tied to its source, nb
.subckt vibsig_dac_source vdd vss pd iref ibias bitq t0 t1 t2 t3 t4 iout
xcore vdd vss nx na ny nb nw nb nw ns t0 t1 t2 t3 t4 ibias ns0 vibsig_dac_core
xrest vdd vss pd iref ibias bitq iout nx nw ns ns0 nd nd vibsig_dac_rest
xq2 vss nb nb pnpMPA a=5.3p p=32.12u ac=40p pc=26u
xq0c vss ny na pnpMPA a=5.3p p=32.12u ac=40p pc=26u
xwns ns vss cparasitic c=6f
xwnx nx vss cparasitic c=22f
xwnw nw vss cparasitic c=18f
xwns0 ns0 vss cparasitic c=26f
xwibias ibias vss cparasitic c=34f
.ends vibsig_dac_source

vdd vdd 0 {vdd}
vpd pd 0 0

* bit high through 1 kOhm, code 16
vdata data 0 {vdd}
rbitq data bitq 1k
vt4 t4 0 {vdd}
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

* well driven
iref iref 0 2u
rref iref 0 100meg
ibias vdd ibias 1u
ribias vdd ibias 100meg
vout out 0 dc 0.45 ac 1
vsense out iout 0
xdut vdd 0 pd iref ibias bitq t0 t1 t2 t3 t4 iout vibsig_dac

* well on the source, fed by sources of its own
iref2 iref2 0 2u
rref2 iref2 0 100meg
ibias2 vdd ibias2 1u
ribias2 vdd ibias2 100meg
vout2 out2 0 dc 0.45 ac 1
vsense2 out2 iout2 0
xsource vdd 0 pd iref2 ibias2 bitq t0 t1 t2 t3 t4 iout2 vibsig_dac_source

.nodeset v(xdut.nx)={vdd-0.6} v(xdut.ny)={vdd-0.5} v(xdut.na)={vdd-0.25} v(xdut.nb)={vdd-0.25}
.nodeset v(xdut.nw)={vdd-0.52}
.nodeset v(xsource.nx)={vdd-0.6} v(xsource.ny)={vdd-0.5} v(xsource.na)={vdd-0.25} v(xsource.nb)={vdd-0.25}
.nodeset v(xsource.nw)={vdd-0.52}

* each run's files as dac_rout writes them, in a folder of its own
.control
shell rm -rf driven source
shell mkdir driven source
set appendwrite
foreach level 0.30 0.35 0.40 0.45 0.50 0.55 0.60
  alter vout dc = $level
  alter vout2 dc = $level
  op
  let well = v(xdut.nb) - v(xdut.nw)
  let drain = v(xdut.ns) - v(xdut.nw)
  wrdata driven/dac_rout_op.txt v(out) well drain
  let well2 = v(xsource.nb) - v(xsource.nb)
  let drain2 = v(xsource.ns) - v(xsource.nb)
  wrdata source/dac_rout_op.txt v(out2) well2 drain2
  ac lin 1 1 1
  wrdata driven/dac_rout_ac.txt i(vsense) v(out)
  wrdata source/dac_rout_ac.txt i(vsense2) v(out2)
end
.endc
.end
