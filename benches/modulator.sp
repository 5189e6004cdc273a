vibsig whole modulator at a constant input level
.param level=0.5
.include $ROOT/spice/vibsig.spice
* control logic as its rtl in icarus, because its kit cells make this run 2.5 times longer
.include $ROOT/benches/ctrl_cosim.inc

vdd vdd 0 {vdd}

* sensor sink with its capacitance and leakage, reference sink with its own
isens iin 0 {level*2u}
csens iin 0 10p
rsens iin 0 1g
iref iref 0 2u
rref iref 0 100meg

* clock rises at k+0.5 us and falls at k+1 us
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

* the macro starts in power-down, where the off mirror needs a shunt to find its dc point: 100
* gohm, with which every mismatch sample at ss finds it (1 tohm left three of ten without one).
* a charge tolerance of 10 fC, a truncation-error factor of 1 and the marks of clock_steps.inc
* keep the step short while the comparator and the flip-flops switch (see that file). With every
* leaf extracted two of five tt runs stopped 10 to 11 ns after a rising edge with the default
* junction gmin of 1e-12 S; 1e-11 S, as in the power-up deck, runs them.
.include $ROOT/benches/clock_steps.inc
.option method=gear reltol=1e-3 chgtol=1e-14 trtol=1 rshunt=1e11 gmin=1e-11 klu
.save v(bs) v(xdut.x1) v(xdut.x2) i(vdd)
.tran 50n 287u

.control
run
set wr_singlescale
set wr_vecnames
wrdata modulator.txt v(bs) v(xdut.x1) v(xdut.x2) i(vdd)
* time points and analysis time, for the run-time record
rusage accept time
.endc
.end
