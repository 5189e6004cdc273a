known waveforms for the int2_step measurement
* x2 ramps by +30 mV/us with fb low and -20 mV/us with fb high, steps by -step at each rising edge
* of fb and +step at each falling edge, and overshoots by glitch for 150 ns after each edge.
* l rests at 0.63 V and dips by dip after each rising edge and rises by bump after each falling one.
.param step=0.04 glitch=0.015 dip=0.003 bump=0.002 stop=13u

vdd vdd 0 1.2
vcm vcm 0 0.45
vx2 x2 0 pwl(0u 0.5 3u 0.500000 3.001u {0.499980-step} 3.05u {0.499000-step-glitch} 3.15u {0.497000-step}
+ 4u {0.480000-step} 4.001u 0.480030 4.05u {0.481500+glitch} 4.15u 0.484500
+ 5u 0.510000 5.001u {0.509980-step} 5.05u {0.509000-step-glitch} 5.15u {0.507000-step}
+ 6u {0.490000-step} 6.001u 0.490030 6.05u {0.491500+glitch} 6.15u 0.494500
+ 7u 0.520000 7.001u {0.519980-step} 7.05u {0.519000-step-glitch} 7.15u {0.517000-step}
+ 8u {0.500000-step} 8.001u 0.500030 8.05u {0.501500+glitch} 8.15u 0.504500
+ 9u 0.530000 9.001u {0.529980-step} 9.05u {0.529000-step-glitch} 9.15u {0.527000-step}
+ 10u {0.510000-step} 10.001u 0.510030 10.05u {0.511500+glitch} 10.15u 0.514500
+ 11u 0.540000 11.001u {0.539980-step} 11.05u {0.539000-step-glitch} 11.15u {0.537000-step}
+ 12u {0.520000-step} 12.001u 0.520030 12.05u {0.521500+glitch} 12.15u 0.524500 13u 0.550000)
xdut vcm known

.subckt known vcm
vl l 0 pwl(0u 0.63 3u 0.63 3.1u {0.63-dip} 3.6u 0.63 4u 0.63 4.1u {0.63+bump} 4.6u 0.63
+ 5u 0.63 5.1u {0.63-dip} 5.6u 0.63 6u 0.63 6.1u {0.63+bump} 6.6u 0.63
+ 7u 0.63 7.1u {0.63-dip} 7.6u 0.63 8u 0.63 8.1u {0.63+bump} 8.6u 0.63
+ 9u 0.63 9.1u {0.63-dip} 9.6u 0.63 10u 0.63 10.1u {0.63+bump} 10.6u 0.63
+ 11u 0.63 11.1u {0.63-dip} 11.6u 0.63 12u 0.63 12.1u {0.63+bump} 12.6u 0.63 13u 0.63)
.ends known

.tran 1n {stop}

* the control section of benches/int2_step.sp and .end follow
