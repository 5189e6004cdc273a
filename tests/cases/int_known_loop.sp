known amplifier around an integrating capacitor, measured at its plus input and by tian

* amplifier: transconductance into 1 MOhm and 15.9 pF, then a tanh stage through 100 Ohm,
* with 0.2 pF on its inverting gate
vcm vcm 0 0.6
vexc vcm plus dc 0 ac 1
g1 0 n1 plus minus 1m
cg minus 0 0.2p
r1 n1 0 1meg
c1 n1 0 15.9p
bout drive 0 v = 0.6 + 0.5 * tanh(v(n1) / 0.5)
rout drive out 100
cl out 0 100p

* integrating capacitor, sensor and bench-only dc feedback
cf out minus 16p
cs minus 0 10p
rs minus 0 1g
rdc out minus 10meg
itest 0 minus 0

* the same circuit with its inverting input split out for tian's break
g2 0 m1 vcm gate 1m
cg2 gate 0 0.2p
r2 m1 0 1meg
c2 m1 0 15.9p
bout2 drive2 0 v = 0.6 + 0.5 * tanh(v(m1) / 0.5)
rout2 drive2 out2 100
cl2 out2 0 100p
cf2 out2 node 16p
cs2 node 0 10p
rs2 node 0 1g
rdc2 out2 node 10meg
vinj gate node dc 0 ac 0
iinj 0 gate dc 0 ac 0

.option reltol=1e-6
.control
alter @vinj[acmag] = 1
ac dec 50 1k 1g
wrdata ota_loop.txt v(plus) v(minus) v(out)
wrdata tian_v.txt v(node) v(gate) i(vinj)
alter @vexc[acmag] = 0
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 50 1k 1g
wrdata tian_i.txt v(node) v(gate) i(vinj)
alter @iinj[acmag] = 0
dc itest -60n 60n 0.2n
wrdata ota_dc.txt v(plus) v(minus) v(out)
.endc
.end
