* pattern runs shared by the dac_steer bench and its test deck
* needs the parameter pattern (0 repeats 1100, 1 repeats 1010), the sense source vsense into the
* load, and the vectors window_start, window_stop and steps from .csparam
.control
shell rm -f dac_steer_1100.txt dac_steer_1010.txt dac_steer_window.txt
set wr_singlescale

alterparam pattern=0
reset
tran 10n $&window_stop
wrdata dac_steer_1100.txt i(vsense)

alterparam pattern=1
reset
tran 10n $&window_stop
wrdata dac_steer_1010.txt i(vsense)

wrdata dac_steer_window.txt window_start window_stop steps
.endc
