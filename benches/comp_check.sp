comparator sign, resolution and idle current

vsup vdd 0 {vdd}
vddc vddc 0 {vdd}

* clock and x2 waveforms are set in the control block
vclk clksrc 0 pwl(0 0 1 0)
rclk clksrc clk 1k
vx2 x2 0 pwl(0 0 1 0)

* vcm as the bias divider gives it: 0.375 vdd behind the divider's Thevenin resistance, 747 kOhm
* of rhigh above 452 kOhm, which is 282 kOhm, with its 2 pF decoupling. The resistor is rhigh too,
* so that it follows the divider across the corners.
vvcm vcmsrc 0 {0.375 * vdd}
xrvcm vcmsrc inp 0 rhigh w=0.5u l=95.2u
xcvcm inp 0 cap_cmim w=36.5u l=36.5u

* x2 through 10 kOhm, above 1/gm of the second integrator's output stage
xrx2 x2 inn 0 rppd w=1u l=38u

* estimated wire loads
xwinn inn 0 cparasitic c=15f
xwinp inp 0 cparasitic c=112f
xwq q 0 cparasitic c=5f
xwclk clk 0 cparasitic c=10f

xcomp vddc 0 clk inp inn q qb vibsig_comp

* retime flop on the falling edge
xclkb clkb clk vdd 0 sg13g2_inv_1
xretime bit bitb clkb q vdd vdd 0 sg13g2_dfrbp_1

.option method=gear reltol=1e-3 chgtol=1e-16 trtol=1
.tran 0.1n 41u 0 5n

.control
set wr_vecnames
set wr_singlescale
save v(vdd) v(clk) v(inp) v(inn) v(xcomp.setb) v(xcomp.resetb) v(q) v(qb) v(bit) i(vddc)
op
let vc = v(inp)
let supply = v(vdd)

* inp minus inn: both signs, both ends of the x2 range, then a staircase through the trip point
let cycles = 37
let delta = vector(cycles) * 0
let delta[0] = 10m
let delta[1] = -10m
let delta[2] = vc - 0.1
let delta[3] = vc - 0.9
let k = 4
while k < cycles
  let delta[k] = -8m + (k - 4) * 0.5m
  let k = k + 1
end

* x2 steps 0.4 us before each rising edge
let steps = vector(4 * cycles - 2) * 0
let steps[1] = vc - delta[0]
let k = 1
while k < cycles
  let j = 4 * k - 2
  let steps[j] = k * 1u + 0.099u
  let steps[j + 1] = vc - delta[k - 1]
  let steps[j + 2] = k * 1u + 0.1u
  let steps[j + 3] = vc - delta[k]
  let k = k + 1
end
alter @vx2[pwl] = steps

* 2 ns edges, rising at k + 0.5 us, then held low for 3 us
let clock = vector(8 * cycles + 2) * 0
let k = 0
while k < cycles
  let j = 8 * k + 2
  let clock[j] = k * 1u + 0.5u
  let clock[j + 2] = k * 1u + 0.502u
  let clock[j + 3] = supply
  let clock[j + 4] = k * 1u + 1u
  let clock[j + 5] = supply
  let clock[j + 6] = k * 1u + 1.002u
  let k = k + 1
end
alter @vclk[pwl] = clock

run
wrdata comp_check.txt v(vdd) v(clk) v(inp) v(inn) v(xcomp.setb) v(xcomp.resetb) v(q) v(qb) v(bit) i(vddc)
.endc
.end
