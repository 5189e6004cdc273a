* vibsig top level

.subckt vibsig vdd vss iin iref clk pd t0 t1 t2 t3 t4 bs ready

* analog blocks
xbias vdd vss pd vcm ib_dac ib_int1 ib_int2 vibsig_bias
xdac vdd vss pd iref ib_dac bit bitb t0 t1 t2 t3 t4 iin vibsig_dac
xint1 vdd vss pd pd ib_int1 vcm iin x1 vibsig_int1
xint2 vdd vss pd pd ib_int2 vcm x1 fb x2 vibsig_int2
xcomp vdd vss gclk vcm x2 q qb vibsig_comp

* clock stopped at the input in power-down
* an and gate, because the latch-based clock gate keeps its clock stage toggling in power-down
* (91 nA at ff, 1.32 V, 85 C). A pd edge while clk is high only shortens one comparator
* cycle, and the retime flop is held in reset then.
xpdn pdb pd vdd vss sg13g2_inv_1
xgate gclk clk pdb vdd vss sg13g2_and2_1

* retime on the falling edge, reset by pd
xclkn gclkb gclk vdd vss sg13g2_inv_1
xretime bitq gclkb q pdb vdd vss sg13g2_dfrbpq_1

* drivers
xbit bit bitq vdd vss sg13g2_buf_1
xbitb bitb bitq vdd vss sg13g2_inv_1
xfb fb bitq pd vdd vss sg13g2_nor2_1
xbs bs bitq vdd vss sg13g2_buf_1

* until the control logic is placed, pd resets the integrators directly and ready is its inverse
xready ready pd vdd vss sg13g2_inv_1

* estimated wire loads
xwiin iin vss cparasitic c=25f
xwx1 x1 vss cparasitic c=15f
xwx2 x2 vss cparasitic c=15f
xwvcm vcm vss cparasitic c=40f
xwbit bit vss cparasitic c=8f
xwbitb bitb vss cparasitic c=8f
xwfb fb vss cparasitic c=10f
xwq q vss cparasitic c=5f
xwclk gclk vss cparasitic c=10f
.ends vibsig
