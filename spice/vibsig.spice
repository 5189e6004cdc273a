* vibsig top level

.include vibsig_dac.spice
.include vibsig_digital.spice

.subckt vibsig vdd vss iin iref clk pd t0 t1 t2 t3 t4 bs ready

* analog blocks
xbias vdd vss pd vcm ib_dac ib_int1 ib_int2 vibsig_bias
xdac vdd vss pd iref ib_dac bitq t0 t1 t2 t3 t4 iin vibsig_dac
xint1 vdd vss pd rst ib_int1 vcm iin x1 vibsig_int1
xint2 vdd vss pd rst ib_int2 vcm x1 fb x2 vibsig_int2
xcomp vdd vss gclk vcm x2 q qb vibsig_comp

* clock gate, control logic, retime flop and drivers
xdigital vdd vss clk pd q gclk rst bitq fb bs ready vibsig_digital

* wire loads of the planned floorplan
xwiin iin vss cparasitic c=41f
xwx1 x1 vss cparasitic c=6f
xwx2 x2 vss cparasitic c=4f
xwvcm vcm vss cparasitic c=112f
xwbitq bitq vss cparasitic c=110f
xwfb fb vss cparasitic c=46f
xwq q vss cparasitic c=5f
xwclk gclk vss cparasitic c=5f
xwrst rst vss cparasitic c=80f
xwibdac ib_dac vss cparasitic c=44f
xwibint1 ib_int1 vss cparasitic c=6f
xwibint2 ib_int2 vss cparasitic c=24f
.ends vibsig
