int1 loop gain, gain and swing, loaded by int2's input

vdd vdd 0 {vdd}
vsupply supply 0 {vdd}
vcm vcm 0 {0.375*vdd}

* bias currents as delivered by vibsig_bias
ib1 vdd ib1 1u
rb1 vdd ib1 100meg

* sensor at zero current, with its capacitance and leakage
isens iin 0 0
csens iin 0 10p
rsens iin 0 1g
xwiin iin 0 cparasitic c=41f
xwx1 x1 0 cparasitic c=15f

* the loop is closed inside the cell, so it is excited at the plus input
vexc vcm plus dc 0 ac 1

* an integrator has no dc feedback, so a bench-only 10 MOhm across c1 sets x1 near vcm.
* its corner with c1 is 1 kHz, far below the crossover, and itest sweeps x1 for the gain
rdc x1 iin 10meg
itest 0 iin 0

xdut supply 0 0 0 ib1 plus iin x1 vibsig_int1

* int2's input as the load: its r2 into the virtual ground that its loop holds at vcm.
* its pair's gate is taken on x1, because the source here would short it.
xr2 x1 vg 0 rhigh w=0.5u l={312k/1360*0.42u}
vvg vg 0 {0.375*vdd}
xgate2 x1 0 cparasitic c=20f

* the dc sweep needs node voltages to the microvolt for the incremental gain
.option reltol=1e-6
.save v(plus) v(iin) v(x1) i(vsupply)

.control
op
let supply_ua = -i(vsupply) * 1e6
echo "supply_ua = $&supply_ua"
ac dec 40 100 1g
wrdata ota_loop.txt v(plus) v(iin) v(x1)
dc itest -200n 200n 1n
wrdata ota_dc.txt v(plus) v(iin) v(x1)
.endc
.end
