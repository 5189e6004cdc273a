dac dump-node servo loop by double injection, the periphery alone

vdd vdd 0 {vdd}
vpd pd 0 0

* reference and bias as the outside world and vibsig_bias deliver them
iref iref 0 2u
rref iref 0 100meg
ibias vdd ibias 1u
ribias vdd ibias 100meg

* the core as the periphery sees it: the mirror's 2 uA into the steering node through the
* cascode's output resistance and drain capacitance, and its gate and boost nodes held where
* they sit in operation
icore vdd ns 2u
rcore vdd ns 1.5g
xwns ns 0 cparasitic c=20f
vnx nx 0 {vdd-0.65}
vnw nw 0 {vdd-0.52}

* the first integrator's virtual ground, with the sensor's capacitance and leakage
vcm cm 0 {0.375*vdd}
rvg cm iin 1k
csens iin 0 10p
rsens iin 0 1g
xwiin iin 0 cparasitic c=41f

* retimed bit through 1 kOhm
vdata data 0 {vdd}
rbitq data bitq 1k
xwbitq bitq 0 cparasitic c=110f

* the join of the dump node to the servo's input opened by the probes
xdut vdd 0 pd iref ibias bitq iin nx nw ns ns0 ndb nd vibsig_dac_rest
vinjs ndb nd dc 0 ac 0
iinjs 0 ndb dc 0 ac 0

.control
shell mkdir -p servo_high servo_low
alter @vinjs[acmag] = 1
ac dec 40 100 1g
wrdata servo_high/tian_v.txt v(nd) v(ndb) i(vinjs)
alter @vinjs[acmag] = 0
alter @iinjs[acmag] = 1
ac dec 40 100 1g
wrdata servo_high/tian_i.txt v(nd) v(ndb) i(vinjs)
alter @iinjs[acmag] = 0

* bit low, when the servo carries the dumped current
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
