* bench copy of the bias's dac output device, its gate and drain copied by unity-gain sources
* the drawn bias is simulated as extracted, and extracted devices carry no names to probe. The
* copy draws its own mismatch, which moves its current by a few percent but not its settling.
ecopyg copyg 0 xdut.xbias.pb 0 1
ecopyd copyd 0 xdut.ib_dac 0 1
vcopy copyd copydrain 0
xcopy copydrain copyg vdd vdd sg13_lv_pmos w=4u l=4u
