vibsig power-up: vdd ramped from zero, pd held high or low
.param level=0.5 ramp=100u pdlow=0
.include $ROOT/spice/vibsig.spice
* control logic as its rtl in icarus, as in wakeup
.include $ROOT/benches/ctrl_cosim.inc

* supply ramp, then pd released 10 us after the supply is in range, unless it is held low
.param release={ramp+10u}
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vpd pdsrc 0 pwl(0 0 {ramp} {vdd*(1-pdlow)} {release} {vdd*(1-pdlow)} {release+2n} 0)
rpd pdsrc pd 1k

isens iin 0 {level*2u}
csens iin 0 10p
rsens iin 0 1g
iref iref 0 2u
rref iref 0 100meg

* the clock runs through the ramp, through a driver on the ramping supply
vclk clkin 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
xclk clkdrv clkin vdd 0 sg13g2_buf_1
rclk clkdrv clk 1k

* code 16, its one following the supply
rt4 vdd t4 1k
rt3 0 t3 1k
rt2 0 t2 1k
rt1 0 t1 1k
rt0 0 t0 1k

cbs bs 0 50f
xdut vdd 0 iin iref clk pd t0 t1 t2 t3 t4 bs ready vibsig

* a node shunt of 100 gohm as in modulator, and a junction gmin of 1e-11 s: with pd low the run
* stopped with "timestep too small" at the dac's pnp at 73.9 us (0.8 v supply) with the default 1e-12 s
.include $ROOT/benches/clock_steps.inc
.include $ROOT/benches/bias_copy.inc
.option method=gear reltol=1e-3 chgtol=1e-14 trtol=1 rshunt=1e11 gmin=1e-11
.save v(vdd) v(pd) v(xdut.x1) v(xdut.x2) v(ready) v(bs) v(xdut.rst) i(vcopy)
.tran 20n {release+100u}

.control
run
let ibias = i(vcopy)
set wr_singlescale
set wr_vecnames
wrdata powerup.txt v(vdd) v(pd) ibias v(xdut.x1) v(xdut.x2) v(ready) v(bs) v(xdut.rst)
.endc
.end
