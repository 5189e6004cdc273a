vibsig_ctrl kit cells through a reset pulse shorter than a clock period
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../../build/ctrl/vibsig_ctrl.spice

vdd vdd 0 1.2
vclk clk 0 pulse(0 1.2 0.5u 2n 2n 498n 1u)

* released at 2.3 us, then a 300 ns pulse after ready
vreset reset 0 pwl(0 1.2 2.3u 1.2 2.302u 0 16.1u 0 16.102u 1.2 16.4u 1.2 16.402u 0)

* the flops' reset is active low
xinv reset_n reset vdd 0 sg13g2_inv_1
xdut clk reset_n rst clk_en ready vdd 0 vibsig_ctrl
crst rst 0 5f
cen clk_en 0 5f
cready ready 0 5f

.option num_threads=1 method=gear reltol=1e-3 chgtol=1e-16 trtol=1
.save v(clk) v(reset) v(rst) v(clk_en) v(ready)
.tran 10n 30.2u

.control
run
set wr_singlescale
set wr_vecnames
wrdata ctrl.txt v(clk) v(reset) v(rst) v(clk_en) v(ready)
.endc
.end
