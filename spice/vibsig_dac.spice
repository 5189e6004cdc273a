* feedback dac: the drawn core and its periphery, joined where the benches open the loops

.subckt vibsig_dac vdd vss pd iref ibias bit bitb t0 t1 t2 t3 t4 iout
xcore vdd vss nx na ny nb nw nw nw ns t0 t1 t2 t3 t4 ibias ns0 vibsig_dac_core
xrest vdd vss pd iref ibias bit bitb iout nx na ny nb nw nw ns ns0 nd nd
+ vibsig_dac_rest
.ends vibsig_dac
