* output sweep shared by the dac_rout bench and its test deck
* needs the output source vout, the sense source vsense into the output and the instance xdut
* with the nets nb (cascode source), nw (cascode well) and ns (cascode drain), and the
* output levels in the variable levels
.control
shell rm -f dac_rout_op.txt dac_rout_ac.txt
set appendwrite
foreach level $levels
  alter vout dc = $level
  op
  let well = v(xdut.nb) - v(xdut.nw)
  let drain = v(xdut.ns) - v(xdut.nw)
  wrdata dac_rout_op.txt v(out) well drain
  ac lin 1 1 1
  wrdata dac_rout_ac.txt i(vsense) v(out)
end
.endc
