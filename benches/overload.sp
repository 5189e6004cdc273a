vibsig recovery from an input above full scale
.param level=0.5 over=1.1 start=30u hold=200u edge=200n tail=160u
.include $ROOT/spice/vibsig.spice
* control logic as its rtl in icarus, as in modulator
.include $ROOT/benches/ctrl_cosim.inc

vdd vdd 0 {vdd}

* sensor sink at level, stepped to over for hold and back, with its capacitance and leakage
* the sense source gives the sunk current as a vector for the measurement
.param back={start+edge+hold}
visens iin isn 0
isens isn 0 pwl(0 {level*2u} {start} {level*2u} {start+edge} {over*2u} {back} {over*2u} {back+edge} {level*2u})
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
* balanced at mid-rail
.ic v(xdut.q)=0 v(xdut.qb)={vdd}

* options and time-step marks as in modulator
.include $ROOT/benches/clock_steps.inc
.option method=gear reltol=1e-3 chgtol=1e-14 trtol=1 rshunt=1e11 klu
.save v(bs) v(xdut.x1) v(xdut.x2) v(iin) i(visens)
.tran 50n {back+edge+tail}

.control
run
let isens = i(visens)
set wr_singlescale
set wr_vecnames
wrdata overload.txt v(bs) v(xdut.x1) v(xdut.x2) v(iin) isens
.endc
.end
