* output sweep shared by the dac_rout bench and its test deck
* needs the output source vout, the sense source vsense into the output and the instance xdut
.control
shell rm -f dac_rout_op.txt dac_rout_ac.txt
set appendwrite
foreach level 0.30 0.35 0.40 0.45 0.50 0.55 0.60
  alter vout dc = $level
  op
  let well = v(xdut.nb) - v(xdut.nw)
  wrdata dac_rout_op.txt v(out) well
  ac lin 1 1 1
  wrdata dac_rout_ac.txt i(vsense) v(out)
end
.endc
