int2 loop gain, gain and swing, driven as by int1 in reset and loaded by the comparator's input

vdd vdd 0 {vdd}
vsupply supply 0 {vdd}
vcm vcm 0 {0.375*vdd}

* bias currents as delivered by vibsig_bias
ib2 vdd ib2 1u
rb2 vdd ib2 100meg

* fb low, as its nor gate drives it, so rd hangs on m. m follows the excitation of vcm as vg does,
* so the level loop puts almost no current through rd into the measurement.
vfb fbsrc 0 0
rfb fbsrc fb 1k
xwfb fb 0 cparasitic c=46f

* x1 as int1 drives it in reset, a follower of hold with the sensor behind its reset switch.
* int1's output impedance in reset rises from 27 to 65 Ohm at dc to 4 to 6 kOhm near this loop's
* 4 MHz crossover, so the follower drives x1 through 5 kOhm of rppd, small against r2's 312 kOhm.
ehold drive 0 hold 0 1
xrout drive x1 0 rppd w=0.5u l=9.85u
xswitch x1 high iin 0 sg13_lv_nmos w=0.45u l=2u
csens iin 0 10p
rsens iin 0 1g
xwiin iin 0 cparasitic c=41f
xwx1 x1 0 cparasitic c=15f
vhigh high 0 {vdd}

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

* the comparator's input gate as the load, its source and drain at ground as in precharge
xwx2 x2 0 cparasitic c=15f
xgate 0 x2 0 0 sg13_lv_nmos w=1u l=0.25u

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
