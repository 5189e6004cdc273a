* time-step marks after each clock edge, for the whole-circuit transients
*
* These sources drive only their own resistors and touch no node of the macro. Their corners
* are breakpoints, and after each breakpoint ngspice starts again with a step of a tenth of the
* gap to the next one. The kit's MOS models have no voltage limiting, so a Newton step taken
* across the comparator's regeneration or a flip-flop's switching with a step of a nanosecond
* or more can leave the supply range by volts, and a step that ends in NaN leaves NaN in the
* solution that every retry starts from ("timestep too small"). The marks keep the step short
* where the macro switches, and nowhere else.
*
* The clock rises at k + 0.5 us and falls at k + 1 us.
* Both edges, where the flip-flops switch: marks at 0.5, 1, 2 and 3 ns after the edge.
vbk1 bk1 0 pulse(0 1 0.5005u 0.5n 1n 1n 0.5u)
rbk1 bk1 0 1meg
* Rising edge, where the comparator regenerates 3 ns (ff) to 28.3 ns (ss, drawn comparator
* extracted, comp_check) after the edge: a mark every 0.5 ns from 2 to 31.5 ns, then at 34, 44,
* 45 and 55 ns. The marks past 10 ns
* are placed only at a supply below 1.15 V, which the ss corner's 1.08 V is. At the tt and
* ff corners, at 1.2 and 1.32 V, the comparator resolves within 7.2 ns (comp_check), and there
* the late marks made up half of a modulator run's time points.
.param late_marks={vdd < 1.15 ? 0.51u : 1}
vbd2 bd2 0 pulse(0 1 0.502u 0.5n 0.5n 0.5n 1u)
rbd2 bd2 0 1meg
vbd4 bd4 0 pulse(0 1 0.504u 0.5n 0.5n 0.5n 1u)
rbd4 bd4 0 1meg
vbd6 bd6 0 pulse(0 1 0.506u 0.5n 0.5n 0.5n 1u)
rbd6 bd6 0 1meg
vbd8 bd8 0 pulse(0 1 0.508u 0.5n 0.5n 0.5n 1u)
rbd8 bd8 0 1meg
vbd10 bd10 0 pulse(0 1 {late_marks} 0.5n 0.5n 0.5n 1u)
rbd10 bd10 0 1meg
vbd12 bd12 0 pulse(0 1 {late_marks+0.002u} 0.5n 0.5n 0.5n 1u)
rbd12 bd12 0 1meg
vbd14 bd14 0 pulse(0 1 {late_marks+0.004u} 0.5n 0.5n 0.5n 1u)
rbd14 bd14 0 1meg
vbd16 bd16 0 pulse(0 1 {late_marks+0.006u} 0.5n 0.5n 0.5n 1u)
rbd16 bd16 0 1meg
vbd18 bd18 0 pulse(0 1 {late_marks+0.008u} 0.5n 0.5n 0.5n 1u)
rbd18 bd18 0 1meg
vbd20 bd20 0 pulse(0 1 {late_marks+0.01u} 0.5n 0.5n 0.5n 1u)
rbd20 bd20 0 1meg
vbd22 bd22 0 pulse(0 1 {late_marks+0.012u} 0.5n 0.5n 0.5n 1u)
rbd22 bd22 0 1meg
vbd24 bd24 0 pulse(0 1 {late_marks+0.014u} 0.5n 0.5n 0.5n 1u)
rbd24 bd24 0 1meg
vbd26 bd26 0 pulse(0 1 {late_marks+0.016u} 0.5n 0.5n 0.5n 1u)
rbd26 bd26 0 1meg
vbd28 bd28 0 pulse(0 1 {late_marks+0.018u} 0.5n 0.5n 0.5n 1u)
rbd28 bd28 0 1meg
vbd30 bd30 0 pulse(0 1 {late_marks+0.02u} 0.5n 0.5n 0.5n 1u)
rbd30 bd30 0 1meg
vbk4 bk4 0 pulse(0 1 {late_marks+0.024u} 10n 10n 1n 1u)
rbk4 bk4 0 1meg
* Release from power-down at 2.2 us, where the logic's switched supply and the dac's mirror
* come up: a mark every 1 ns for 200 ns.
vbkpd bkpd 0 pulse(0 1 2.2u 0.5n 0.5n 0 1n 200)
rbkpd bkpd 0 1meg
