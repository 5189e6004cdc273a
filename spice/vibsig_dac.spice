* feedback dac: the drawn core and its periphery, joined where the benches open the loops

.subckt vibsig_dac vdd vss pd iref ibias bitq t0 t1 t2 t3 t4 iout
xcore vdd vss nx na ny nb nw nw nw ns t0 t1 t2 t3 t4 ibias ns0 vibsig_dac_core
xrest vdd vss pd iref ibias bitq iout nx nw ns ns0 nd nd vibsig_dac_rest

* vertical pnp under the forward-biased sources of the cascode and its replica
* no mos layout extracts it, so it sits here, outside both drawn leaves
xq2 vss nw nb pnpMPA a=5.3p p=32.12u ac=40p pc=26u  $ area and perimeter of p2's source
xq0c vss ny na pnpMPA a=5.3p p=32.12u ac=40p pc=26u

* wire loads between core and periphery, from the planned floorplan
xwns ns vss cparasitic c=6f
xwnx nx vss cparasitic c=22f
xwnw nw vss cparasitic c=18f
xwns0 ns0 vss cparasitic c=26f
xwibias ibias vss cparasitic c=34f
.ends vibsig_dac
