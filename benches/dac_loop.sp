dac gain-boost and dump-servo loops by double injection

vdd vdd 0 {vdd}
vpd pd 0 0

* reference and bias as the outside world and vibsig_bias deliver them
iref iref 0 2u
rref iref 0 100meg
ibias vdd ibias 1u
ribias vdd ibias 100meg
ibint vdd ibint 1u
ribint vdd ibint 100meg
vcm vcm 0 {0.375*vdd}

* bit through 1 kOhm, code 16
vdata data 0 {vdd}
rbitq data bitq 1k
vt4 t4 0 {vdd}
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

* load: the first integrator held in reset, with the sensor's capacitance and leakage
csens iin 0 10p
rsens iin 0 1g
xwiin iin 0 cparasitic c=41f
vreset rst 0 {vdd}
xint1 vdd 0 pd rst ibint vcm iin x1 vibsig_int1

* the dac as in vibsig_dac, with the two joins that close its loops opened by probes:
* the boost amplifier's output to the cascode's gate and well, and the dump node to the servo's input
xcore vdd 0 nx na ny nb nwb nwb amp ns t0 t1 t2 t3 t4 ibias ns0 vibsig_dac_core
xrest vdd 0 pd iref ibias bitq iin nx nwb ns ns0 ndb nd vibsig_dac_rest
xq2 0 nwb nb pnpMPA a=5.3p p=32.12u ac=40p pc=26u
xq0c 0 ny na pnpMPA a=5.3p p=32.12u ac=40p pc=26u
xwns ns 0 cparasitic c=6f
xwnx nx 0 cparasitic c=22f
xwnw nwb 0 cparasitic c=18f
xwns0 ns0 0 cparasitic c=26f
xwibias ibias 0 cparasitic c=34f
vinjb nwb amp dc 0 ac 0
iinjb 0 nwb dc 0 ac 0
vinjs ndb nd dc 0 ac 0
iinjs 0 ndb dc 0 ac 0

.nodeset v(nx)={vdd-0.6} v(ny)={vdd-0.5} v(na)={vdd-0.25} v(nb)={vdd-0.25} v(nwb)={vdd-0.52}

.control
shell mkdir -p servo_high servo_low

* boost loop and servo loop with bit high
alter @vinjb[acmag] = 1
ac dec 40 100 1g
wrdata tian_v.txt v(amp) v(nwb) i(vinjb)
alter @vinjb[acmag] = 0
alter @iinjb[acmag] = 1
ac dec 40 100 1g
wrdata tian_i.txt v(amp) v(nwb) i(vinjb)
alter @iinjb[acmag] = 0

alter @vinjs[acmag] = 1
ac dec 40 100 1g
wrdata servo_high/tian_v.txt v(nd) v(ndb) i(vinjs)
alter @vinjs[acmag] = 0
alter @iinjs[acmag] = 1
ac dec 40 100 1g
wrdata servo_high/tian_i.txt v(nd) v(ndb) i(vinjs)
alter @iinjs[acmag] = 0

* servo loop with bit low, when it carries the dumped current
alter vdata dc = 0
alter @vinjs[acmag] = 1
ac dec 40 100 1g
wrdata servo_low/tian_v.txt v(nd) v(ndb) i(vinjs)
alter @vinjs[acmag] = 0
alter @iinjs[acmag] = 1
ac dec 40 100 1g
wrdata servo_low/tian_i.txt v(nd) v(ndb) i(vinjs)
.endc
.end
