dac charge per rising step of bit into the first integrator
.include $ROOT/spice/vibsig_dac.spice

vdd vdd 0 {vdd}
vpd pd 0 0

* reference, bias and vcm as the outside world and vibsig_bias deliver them
iref iref 0 2u
rref iref 0 100meg
ibias vdd ibias 1u
ribias vdd ibias 100meg
ibint vdd ibint 1u
ribint vdd ibint 100meg
vcm vcm 0 {0.375*vdd}

* sensor at half scale, so both patterns keep x1 near its start
isens iin 0 1u
csens iin 0 10p
rsens iin 0 1g
xwiin iin 0 cparasitic c=41f

* clock, and the pattern as the comparator would present it after each rising clock edge
.param pattern=0 period=1u edge=2n
.param start={2*period}
.param repeat={pattern ? 2*period : 4*period}
.param high={pattern ? period-edge : 2*period-edge}
vclock clocksource 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
rclock clocksource clk 1k
vpattern patternsource 0 pulse(0 {vdd} {start+period/2} {edge} {edge} {high} {repeat})
rpattern patternsource q 1k

* retiming on the falling clock edge and the line to the dac, as at the top level
xclockb clkb clk vdd 0 sg13g2_inv_1
xretime bitr clkb q vdd vdd 0 sg13g2_dfrbpq_1
xbitq bitq bitr vdd 0 sg13g2_buf_8
xwbitq bitq 0 cparasitic c=110f

* integrator released from reset before the first step
vreset resetsource 0 pwl(0 0 {start/2} 0 {start/2+edge} {vdd})
xreset rst resetsource vdd 0 sg13g2_inv_1

* code 16
vt4 t4 0 {vdd}
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

xdut vdd 0 pd iref ibias bitq t0 t1 t2 t3 t4 iout vibsig_dac
vsense iout iin 0
xint1 vdd 0 pd rst ibint vcm iin x1 vibsig_int1

* every run starts its operating point afresh, so the mirror and its loops get a start
.nodeset v(xdut.nx)={vdd-0.65} v(xdut.ny)={vdd-0.55} v(xdut.na)={vdd-0.24} v(xdut.nb)={vdd-0.24}
.nodeset v(xdut.nw)={vdd-0.52} v(xdut.ns)={0.375*vdd+0.02} v(xdut.nd)={0.375*vdd}

* bit first rises one period after start; one 1100 period settles the loop, then
* four cycles are counted from the middle of a low cycle
.param settle=1 counted=1
.csparam window_start={start+period/2+4*period*settle}
.csparam window_stop={start+period/2+4*period*(settle+counted)}
.csparam steps={counted}

* the 100 GOhm node shunt, as in the modulator deck, gets every mismatch sample an operating
* point; it moves the charge of a step by well under 0.01 fC
.option method=gear reltol=1e-4 chgtol=1e-16 trtol=1 rshunt=1e11 klu
.save i(vsense)
.include $ROOT/benches/dac_steer_measure.inc
.end
