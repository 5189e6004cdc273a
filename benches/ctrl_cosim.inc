* control logic as its rtl in icarus, with the ports of its kit-cell netlist
*
* The bridges and the rtl take the kit cells' delays at typical, 20 ps into the flops' clock
* stage, 150 ps for the rest of a clock-to-q and 50 ps edges into the kit buffers. The
* capacitors stand for the input pins of the mapped netlist (eight clock pins and an inverter
* on clk, and the reset pins of the nine flops).

.subckt vibsig_ctrl clk reset_n rst clk_en ready vdd vss
xlclk clk vss cparasitic c=25f
xlreset reset_n vss cparasitic c=30f

* icarus sees no edge on a reset that is asserted from time zero and leaves every flop unknown,
* so the reset reaches the rtl through a gate that holds it released for the first 1 ns
vstart start vss pwl(0 0 1n {vdd})
ain [clk reset_n start] [clkd resetd startd] ctrl_in
astart [resetd ~startd] resetv ctrl_start
artl [clkd resetv] [rstd clk_end readyd] ctrl_rtl
aout [rstd clk_end readyd] [rsta clk_ena readya] ctrl_out

xrst rst rsta vdd vss sg13g2_buf_1
xclk_en clk_en clk_ena vdd vss sg13g2_buf_1
xready ready readya vdd vss sg13g2_buf_1

.model ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
.model ctrl_start d_or rise_delay=1p fall_delay=1p
.model ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/vibsig_ctrl.vvp"] delay=150p
.model ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
.ends vibsig_ctrl
