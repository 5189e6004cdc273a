vibsig input-referred current noise with the DAC on
.include $ROOT/spice/vibsig_dac.spice
vdd vdd 0 {vdd}

* blocks of the signal path, the second integrator held in reset as the first one's load
xbias vdd 0 pd vcm ib_dac ib_int1 ib_int2 vibsig_bias
xdac vdd 0 pd iref ib_dac bitq t0 t1 t2 t3 t4 iout vibsig_dac
xint1 vdd 0 pd rst1 ib_int1 vcm iin x1 vibsig_int1
xint2 vdd 0 pd rst2 ib_int2 vcm x1 fb x2 vibsig_int2
xwiin iin 0 cparasitic c=41f
xwx1 x1 0 cparasitic c=15f

* the DAC's current reaches iin through a probe that sets the sensor's DC value
vprobe iout iin 0

* sensor and reference
isens iin 0 dc 2u ac 1
csens iin 0 10p
rsens iin 0 1g
iref iref 0 2u
rref iref 0 100meg

* 100 MOhm across C1 gives the integrator a DC point. The sensor and the DAC inject at the same
* node, so the feedback impedance drops out of the input-referred figure, and the resistor's own
* 13 fA/rtHz adds nothing visible
rdc iin x1 100meg

* static controls through 1 kOhm: on, bit high, code 16
vhigh high 0 {vdd}
rpd 0 pd 1k
rbitq high bitq 1k
rfb 0 fb 1k
rt4 high t4 1k
rt3 0 t3 1k
rt2 0 t2 1k
rt1 0 t1 1k
rt0 0 t0 1k
vrst1 rst1 0 {vdd}
rrst2 high rst2 1k

.option sparse
.nodeset v(xdac.nx)={vdd-0.65} v(xdac.ny)={vdd-0.55} v(xdac.na)={vdd-0.24} v(xdac.nb)={vdd-0.24}
.nodeset v(xdac.nw)={vdd-0.52}

.control
op
let idac = i(vprobe)
alter isens dc = idac
alter vrst1 dc = 0
op
let x1_offset_mv = (v(x1) - v(iin)) * 1e3
echo "x1_offset_mv = $&x1_offset_mv"
noise v(x1) isens dec 50 5 10k
setplot previous
wrdata noise.txt inoise_spectrum
.endc
.end
