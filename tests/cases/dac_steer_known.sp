known charge per rising step: a 2 uA pulse train with 0.5 fC added at each rising step
* a 10 nA, 50 ns pulse rides on every rising step, and a 2 fF coupling from the pattern
* moves charge at both steps that cancels over a period
.param pattern=0 period=1u edge=2n
.param repeat={pattern ? 2*period : 4*period}
.param high={pattern ? period-edge : 2*period-edge}
.param start={4*period}
vpattern level 0 pulse(0 1.2 {start} {edge} {edge} {high} {repeat})
gdac 0 node level 0 {2u/1.2}
ikick 0 node pulse(0 10n {start} 1n 1n 49n {repeat})
ccouple level node 2f
vsense node 0 0
.param settle=1 counted=2
.csparam window_start={start+period/2+4*period*settle}
.csparam window_stop={start+period/2+4*period*(settle+counted)}
.csparam steps={counted}
.include ../../benches/dac_steer_measure.inc
.end
