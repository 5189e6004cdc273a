vibsig supply current in power-down with the clock running
.param level=0
.include $ROOT/spice/vibsig.spice
.include $ROOT/build/ctrl/vibsig_ctrl.spice

vdd vdd 0 {vdd}

isens iin 0 {level*2u}
csens iin 0 10p
rsens iin 0 1g
iref iref 0 2u
rref iref 0 100meg

vclk clksrc 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk clksrc clk 1k

* pd held high, trim code 16
vhigh high 0 {vdd}
rpd high pd 1k
rt4 high t4 1k
rt3 0 t3 1k
rt2 0 t2 1k
rt1 0 t1 1k
rt0 0 t0 1k

cbs bs 0 50f
xdut vdd 0 iin iref clk pd t0 t1 t2 t3 t4 bs ready vibsig

* the comparator's sr latch is symmetric, so without an initial condition the dc point can leave it
* balanced at mid-rail, where noise would settle it on silicon
.ic v(xdut.q)=0 v(xdut.qb)={vdd}

* the macro starts in power-down, where the off mirror needs a shunt to find its dc point.
* a charge tolerance of 10 fC keeps the time step off the digital nodes
.option method=gear reltol=1e-3 chgtol=1e-14 rshunt=1e12
.save i(vdd)
.tran 10n 30u

.control
run
set wr_singlescale
set wr_vecnames
wrdata supply.txt i(vdd)
.endc
.end
