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
* Both edges: marks at 0.5, 1, 2, 3, 4, 5, 6, 8, 10, 12, 17, 20, 25, 30, 40 and 50 ns after.
vbk1 bk1 0 pulse(0 1 0.5005u 0.5n 1n 1n 0.5u)
rbk1 bk1 0 1meg
vbk2 bk2 0 pulse(0 1 0.504u 1n 2n 1n 0.5u)
rbk2 bk2 0 1meg
vbk3 bk3 0 pulse(0 1 0.510u 2n 3n 5n 0.5u)
rbk3 bk3 0 1meg
vbk4 bk4 0 pulse(0 1 0.525u 5n 10n 10n 0.5u)
rbk4 bk4 0 1meg
* Rising edge only, where the comparator regenerates 2 to 10 ns after the edge: a mark every
* 0.5 ns from 2 to 9.5 ns.
vbd2 bd2 0 pulse(0 1 0.502u 0.5n 0.5n 0.5n 1u)
rbd2 bd2 0 1meg
vbd4 bd4 0 pulse(0 1 0.504u 0.5n 0.5n 0.5n 1u)
rbd4 bd4 0 1meg
vbd6 bd6 0 pulse(0 1 0.506u 0.5n 0.5n 0.5n 1u)
rbd6 bd6 0 1meg
vbd8 bd8 0 pulse(0 1 0.508u 0.5n 0.5n 0.5n 1u)
rbd8 bd8 0 1meg
