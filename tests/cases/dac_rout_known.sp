known output resistance: 1 GOhm fed by 2 uA, with capacitance at the output
* xdut stands in for the dac; its nb and nw sit 0.25 V apart, and ns follows the output
.subckt known vdd out
isrc vdd out 2u
rload out 0 1g
cload out 0 1p
rtop vdd nb 100k
rmid nb nw 25k
rbot nw 0 75k
rns out ns 1
.ends known
vdd vdd 0 1.2
vout out 0 dc 0.45 ac 1
vsense out iout 0
xdut vdd iout known
.control
set levels = ( 0.30 0.35 0.40 0.45 0.50 0.55 0.60 )
.endc
.include ../../benches/dac_rout_sweep.inc
.end
