int2 steps of x2 and the ripple of l with fb toggling every clock cycle

vdd vdd 0 {vdd}
vcm vcm 0 {0.375*vdd}

* bias currents as delivered by vibsig_bias
ib1 vdd ib1 1u
rb1 vdd ib1 100meg
ib2 vdd ib2 1u
rb2 vdd ib2 100meg

* x1 from int1, held in reset, with the sensor on its input
csens iin 0 10p
rsens iin 0 1g
xwiin iin 0 cparasitic c=41f
xwx1 x1 0 cparasitic c=15f
vhigh high 0 {vdd}
xdrive vdd 0 0 high ib1 vcm iin x1 vibsig_int1

* int2 in reset until 2 us, then fb toggles at every microsecond from 3 us (1010 at 1 MHz).
* at half density rcen cancels the mean of the second dac, so x2 stays near where reset left it.
vrst rstsrc 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
rrst rstsrc rst 1k
vfb fbsrc 0 pulse(0 {vdd} 3u 2n 2n 998n 2u)
rfb fbsrc fb 1k
xwfb fb 0 cparasitic c=46f
xdut vdd 0 0 rst ib2 vcm x1 fb x2 vibsig_int2

* the comparator as the load, held in precharge
xwx2 x2 0 cparasitic c=15f
xcomp vdd 0 0 vcm x2 q qb vibsig_comp

.option method=gear reltol=1e-3 chgtol=1e-16 trtol=1
.tran 1n 13u
.save v(vcm) v(x2) v(xdut.l)

.control
run
linearize v(vcm) v(x2) v(xdut.l)
let present = 0
let present = length(v(vcm)) * length(v(x2)) * length(v(xdut.l))
if present eq 0
  echo "int2_step: a node of the measurement is missing"
  quit 1
end
let step = real(time[1] - time[0])
let level = v(xdut.l)
let x2 = v(x2)
let rest = level[0]
let swing = rest - v(vcm)[0]
if time[length(time) - 1] lt 12.99e-6 or swing le 0
  echo "int2_step: the run is short or l is not above vcm"
  quit 1
end

* each step is taken between lines fitted 300 ns and 50 ns before the edge and 300 ns and 550 ns after it
let rises = vector(3) * 2e-6 + 7e-6
let falls = rises + 1e-6
let total = 0
let k = 0
while k lt 6
  let edge = rises[floor(k / 2)]
  if k - 2 * floor(k / 2) eq 1
    let edge = falls[floor(k / 2)]
  end
  let early = x2[floor((edge - 300e-9) / step + 0.5)]
  let before = x2[floor((edge - 50e-9) / step + 0.5)]
  let after = x2[floor((edge + 300e-9) / step + 0.5)]
  let late = x2[floor((edge + 550e-9) / step + 0.5)]
  let from = before + (before - early) / 5
  let to = after - (late - after) * 300 / 250
  let change = to - from
  if k - 2 * floor(k / 2) eq 0
    let change = -change
  end
  let total = total + change
  let k = k + 1
end
let x2_step_mv = 1000 * total / 6

* model step, swing rz / rd, both rppd
let x2_step_model_mv = 1000 * swing * 77 / 314

* ripple of l over the toggling, against its level at rest
let window = level[floor(2.5e-6 / step + 0.5), floor(13e-6 / step + 0.5) - 1]
let deviation = vecmax(abs(window - rest))
let level_ripple_pct = 100 * deviation / rest

echo "x2_step_mv = $&x2_step_mv"
echo "x2_step_model_mv = $&x2_step_model_mv"
echo "level_rest_v = $&rest"
echo "level_ripple_pct = $&level_ripple_pct"
.endc
.end
