vibsig wake-up from power-down at a constant input level
.param level=0.125 window=40u
.include $ROOT/spice/vibsig.spice
* control logic as its rtl in icarus. With its kit-cell netlist ngspice stops ("timestep too
* small") where the logic's switched supply comes up or its reset ends, at every corner
.include $ROOT/benches/ctrl_cosim.inc

vdd vdd 0 {vdd}

isens iin 0 {level*2u}
csens iin 0 10p
rsens iin 0 1g
iref iref 0 2u
rref iref 0 100meg

vclk clksrc 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk clksrc clk 1k

* released from power-down at 2.2 us, trim code 16
vpd pdsrc 0 pwl(0 {vdd} 2.2u {vdd} 2.202u 0)
rpd pdsrc pd 1k
vhigh high 0 {vdd}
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
* a charge tolerance of 10 fC, a truncation-error factor of 1 and the marks of clock_steps.inc
* keep the step short while the comparator and the flip-flops switch (see that file)
.include $ROOT/benches/clock_steps.inc
.include $ROOT/benches/bias_copy.inc
.option method=gear reltol=1e-3 chgtol=1e-14 trtol=1 rshunt=1e12
.save v(pd) v(xdut.x1) v(xdut.x2) v(xdut.rst) i(vcopy) v(vdd) v(xdut.xdac.xcore.s1)
* the post script's final window (its --window) ends the run 70 us after the release
.tran 20n {72.2u+window}

.control
run
let ibias = i(vcopy)
* the dac's current in proportion, as the drop across the output side's degeneration resistor,
* which carries the output device and the trim legs whichever way bit steers them
let idac = v(vdd) - v(xdut.xdac.xcore.s1)
set wr_singlescale
set wr_vecnames
wrdata wakeup.txt v(pd) ibias v(xdut.x1) v(xdut.x2) v(xdut.rst) idac
.endc
.end
