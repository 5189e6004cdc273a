int2 loop gain, gain and swing, driven by int1 and loaded by the comparator

vdd vdd 0 {vdd}
vsupply supply 0 {vdd}
vcm vcm 0 {0.375*vdd}

* bias currents as delivered by vibsig_bias
ib1 vdd ib1 1u
rb1 vdd ib1 100meg
ib2 vdd ib2 1u
rb2 vdd ib2 100meg

* fb low, as its nor gate drives it, so rd hangs on m. m follows the excitation of vcm as vg does,
* so the level loop puts almost no current through rd into the measurement.
vfb fbsrc 0 0
rfb fbsrc fb 1k
xwfb fb 0 cparasitic c=10f

* x1 from int1, held in reset, with the sensor on its input
csens iin 0 10p
rsens iin 0 1g
xwiin iin 0 cparasitic c=25f
xwx1 x1 0 cparasitic c=15f
vhigh high 0 {vdd}
xdrive vdd 0 0 high ib1 hold iin x1 vibsig_int1

* an integrator has no dc feedback, so a bench-only 10 MOhm from x2 into int1's reference sets x1,
* and through it x2. x1 must sit 0.2 vcm above vcm to carry rcen's current (r2/rcen = 312/1570),
* so the second 10 MOhm comes from 1.4 vcm and x2 rests near vcm. 10 nF keeps hold at ac ground
* above 2 Hz, and itest sweeps x2.
rdc x2 hold 10meg
vshift shift 0 {0.375*vdd*(1+2*312/1570)}
rshift shift hold 10meg
chold hold 0 10n
itest 0 hold 0

* the loop is closed inside the cell, so it is excited at the plus input
vexc vcm plus dc 0 ac 1
xdut supply 0 0 0 ib2 plus x1 fb x2 vibsig_int2

* the comparator as the load, held in precharge so that its latch cannot flip during the dc sweep
xwx2 x2 0 cparasitic c=15f
xcomp vdd 0 0 vcm x2 q qb vibsig_comp

* the dc sweep needs node voltages to the microvolt for the incremental gain
.option reltol=1e-6
.save v(plus) v(xdut.vg) v(x2) i(vsupply)

.control
op
let supply_ua = -i(vsupply) * 1e6
echo "supply_ua = $&supply_ua"
ac dec 40 10k 1g
wrdata ota_loop.txt v(plus) v(xdut.vg) v(x2)
dc itest -150n 150n 1n
wrdata ota_dc.txt v(plus) v(xdut.vg) v(x2)
.endc
.end
