* vibsig digital section

.subckt vibsig_digital vdd vss clk pd q gclk rst bitq fb bs ready

* clock stopped at the input in power-down
* an and gate, because the latch-based clock gate keeps its clock stage toggling in power-down
* (91 nA at ff, 1.32 V, 85 C)
xpdn pdb pd vdd vss sg13g2_inv_1
xgate clkin clk pdb vdd vss sg13g2_and2_1

* logic reset, pd or pd delayed on its falling edge
* the delay (about 0.3 us) holds the flops in reset until the switched supply is up. The
* capacitor sits at vss in power-down, where neither it nor the resistor draws current. The
* buffer gives the slowly rising delay node a sharp edge, and live, the active-low reset of the
* flops, comes from this always-on side so they stay reset while their supply comes up.
xrdelay pdb pdd vss rhigh w=0.5u l=147u
xcdelay vss pdd vss vss sg13_lv_nmos w=10u l=10u
xsharp pdds pdd vdd vss sg13g2_buf_1
xreset reset pdb pdds vdd vss sg13g2_nand2_1
xlive live reset vdd vss sg13g2_inv_1

* control logic on a switched supply
* a thick-oxide header, because the logic's nine flops would leak about 0.2 uA at ff, 85 C in
* power-down. The 3.8 pF gate capacitor keeps the supply within 6 % at the clock edges, and
* its 0.1 uA of gate leakage flows only while the logic is powered.
xheader vlogic pd vdd vdd sg13_hv_pmos w=8u l=0.4u
xdecap vss vlogic vss vss sg13_lv_nmos w=30u l=10u
xctrl clkin live rstl enl readyl vlogic vss vibsig_ctrl

* isolation
* by the logic's reset rather than pd alone, so the outputs hold while the switched supply comes up
xrstb rstb rstl reset vdd vss sg13g2_nor2_1
xrst rst rstb vdd vss sg13g2_inv_1
xen en enl live vdd vss sg13g2_and2_1
xclk gclk clkin en vdd vss sg13g2_and2_1
xreadyi readyi readyl live vdd vss sg13g2_and2_1
xready ready readyi vdd vss sg13g2_buf_1

* retime on the falling edge, reset with the integrators
* a pd edge while clk is high only shortens one comparator cycle, and rst holds the flop then
xclkn gclkb gclk vdd vss sg13g2_inv_1
xretime bitr gclkb q rstb vdd vss sg13g2_dfrbpq_1

* drivers
* fb follows the bit's inverse while the integrators are reset, so the comparator's first
* decision, taken on the edge that releases them, starts the loop from its resting state.
* pd alone holds fb low. The dac's own bit drivers sit in its periphery, at the far end of the
* macro, and a strong buffer drives the long line there. The edge of a buf_2 on its 110 fF put
* 0.52 fC into iin at a rising step at ss, against 0.28 fC with this one. On vdd it leaked 33 nA
* in power-down at ff and 85 C, so it sits on the switched supply, and the periphery holds the
* line low in power-down.
xfb fb bitr pd vdd vss sg13g2_nor2_1
xbs bs bitr vdd vss sg13g2_buf_1
xbitq bitq bitr vlogic vss sg13g2_buf_8

.ends vibsig_digital
