int2 level of the second dac, its loop margin with rd on l and on m, and the model's swing

vdd vdd 0 {vdd}
vsupply supply 0 {vdd}
vcm vcm 0 {0.375*vdd}

* bias currents as delivered by vibsig_bias
ib1 vdd ib1 1u
rb1 vdd ib1 100meg
ib2 vdd ib2 1u
rb2 vdd ib2 100meg

* fb high puts rd on l, fb low puts it on m
vfb fbsrc 0 {vdd}
rfb fbsrc fb 1k
xwfb fb 0 cparasitic c=46f

* x1 from int1, held in reset, with the sensor on its input
csens iin 0 10p
rsens iin 0 1g
xwiin iin 0 cparasitic c=41f
xwx1 x1 0 cparasitic c=15f
vhigh high 0 {vdd}
xdrive vdd 0 0 high ib1 vcm iin x1 vibsig_int1

* the level loop is closed inside the cell, so it is excited at the reference input, which is vcm.
* with fb static the integrator rails x2, so ota2 cannot carry the excitation into vg through its
* own loop. vg is then a passive node of about 60 kOhm at 1 MHz instead of a virtual ground.
* the ratio reads about 3 degrees above a break at the gate of xlm, because the tail couples part
* of the excitation into m through that gate.
vexc vcm plus dc 0 ac 1
xdut supply 0 0 0 ib2 plus x1 fb x2 vibsig_int2

* the comparator as the load
xwx2 x2 0 cparasitic c=15f
xcomp vdd 0 0 vcm x2 q qb vibsig_comp

* copies of the replica's resistors give the corner's rppd/rhigh for the model's swing
vrl rltop 0 0.1
xrl rltop 0 0 rppd w=0.5u l={180k/260*0.512u}
vrh rhtop 0 0.1
xrh rhtop 0 0 rhigh w=0.5u l={450k/1360*0.42u}

.save v(vdd) v(plus) v(vcm) v(xdut.m) v(xdut.l) i(vrl) i(vrh)

.control
op
let present = 0
let present = length(v(vdd)) * length(v(plus)) * length(v(xdut.m)) * length(v(xdut.l)) * length(i(vrl)) * length(i(vrh))
if present eq 0
  echo "int2_level: a node or source of the measurement is missing"
  quit 1
end
let level_v = v(xdut.l)
let level_swing_v = v(xdut.l) - v(vcm)
let spread = (i(vrh) * 450e3) / (i(vrl) * 180e3)
let level_model_swing_v = 0.4 * v(vcm) * spread
let level_swing_error_pct = 100 * (level_swing_v / level_model_swing_v - 1)
let rail = v(vdd)
set rail = $&rail
if level_swing_v le 0
  echo "int2_level: l is not above vcm"
  quit 1
end
echo "level_v = $&level_v"
echo "level_swing_v = $&level_swing_v"
echo "level_model_swing_v = $&level_model_swing_v"
echo "level_swing_error_pct = $&level_swing_error_pct"

* return ratio at m from the excited reference, T = m / (ref - m), and its first fall through one
foreach state 1 0
  alter @vfb[dc] = $state * $rail
  ac dec 40 100 1g
  let ratio = v(xdut.m) / (v(plus) - v(xdut.m))
  let gain = mag(ratio)
  let phase = cph(ratio) * 180 / pi
  if gain[0] le 1 or abs(phase[0]) ge 60
    echo "int2_level: no loop gain or the wrong sign at the lowest frequency"
    quit 1
  end
  let k = 0
  let found = -1
  let last = length(gain) - 2
  while k le last
    if gain[k] gt 1 and gain[k + 1] le 1
      let found = k
      break
    end
    let k = k + 1
  end
  if found lt 0
    echo "int2_level: the loop gain does not cross one"
    quit 1
  end

  * interpolate on log frequency and log gain
  let low = log10(gain[found])
  let share = low / (low - log10(gain[found + 1]))
  let span = log10(real(frequency[found + 1])) - log10(real(frequency[found]))
  let ugf = 10 ^ (log10(real(frequency[found])) + share * span) / 1e6
  let margin = 180 + phase[found] + share * (phase[found + 1] - phase[found])
  if $state eq 1
    set high_margin = $&margin
    echo "level_pm_high_deg = $&margin"
    echo "level_ugf_high_mhz = $&ugf"
  else
    set low_margin = $&margin
    echo "level_pm_low_deg = $&margin"
    echo "level_ugf_low_mhz = $&ugf"
  end
end
let worst = $high_margin
if $low_margin lt $high_margin
  let worst = $low_margin
end
echo "level_pm_deg = $&worst"
.endc
.end
