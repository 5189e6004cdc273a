vibsig whole modulator stepped between two input levels
.param code=16 low=0.25 high=0.75 cycles=256 settle=20 first=30.5u
.include $ROOT/spice/vibsig.spice
* control logic as its rtl in icarus, because its kit cells make this run 2.5 times longer
.include $ROOT/benches/ctrl_cosim.inc

vdd vdd 0 {vdd}

* sensor sink at the low level for the first counted cycles, then at the high level
* the step falls midway between a falling and a rising edge, after the last low sample
.param tstep={first + (cycles - 0.25)*1u}
.param tstop={first + (2*cycles + settle)*1u}
isens iin 0 pwl(0 {low*2u} {tstep} {low*2u} {tstep + 10n} {high*2u})
csens iin 0 10p
rsens iin 0 1g
iref iref 0 2u
rref iref 0 100meg

* clock rises at k+0.5 us and falls at k+1 us
vclk clksrc 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk clksrc clk 1k

* released from power-down at 2.2 us
vpd pdsrc 0 pwl(0 {vdd} 2.2u {vdd} 2.202u 0)
rpd pdsrc pd 1k

* trim code, binary
.param bit4={floor(code/16)}
.param bit3={floor(code/8) - 2*floor(code/16)}
.param bit2={floor(code/4) - 2*floor(code/8)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit0={code - 2*floor(code/2)}
vt4 tcode4 0 {bit4*vdd}
rt4 tcode4 t4 1k
vt3 tcode3 0 {bit3*vdd}
rt3 tcode3 t3 1k
vt2 tcode2 0 {bit2*vdd}
rt2 tcode2 t2 1k
vt1 tcode1 0 {bit1*vdd}
rt1 tcode1 t1 1k
vt0 tcode0 0 {bit0*vdd}
rt0 tcode0 t0 1k

cbs bs 0 50f
xdut vdd 0 iin iref clk pd t0 t1 t2 t3 t4 bs ready vibsig

* the comparator's sr latch is symmetric, so without an initial condition the dc point can leave it
* balanced at mid-rail, where noise would settle it on silicon
.ic v(xdut.q)=0 v(xdut.qb)={vdd}

* solver settings and time-step marks as in the modulator bench
.include $ROOT/benches/clock_steps.inc
.option method=gear reltol=1e-3 chgtol=1e-14 trtol=1 rshunt=1e11 klu
.save v(bs)
.tran 50n {tstop}

.control
run
set wr_singlescale
set wr_vecnames
wrdata trim.txt v(bs)
rusage accept time
.endc
.end
