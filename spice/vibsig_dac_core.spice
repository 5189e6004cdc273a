* dac core: degenerated pmos mirror with its trim units, bulk-driven cascode and gain-boost amplifier

.subckt vibsig_dac_core vdd vss nx na ny nb nw well amp ns t0 t1 t2 t3 t4 nbias ns0

* mirror unit, moderate inversion at 80 nA: 72 um2 against flicker, small enough that the
* 80 units on the gate line slew into place within 12 us of power-down release
.param wu=6u lu=12u

* degeneration, 0.14 V at 2 uA. the reference side carries 25 units of current and the output
* side 25.9375 (all legs always conduct), so the resistors keep the two source drops equal
* 68 kOhm on the output side, 70.55 kOhm on the reference side
xr1 vdd s1 vss rppd w=1u l={68e3/260*1.012u}
xr0 vdd s0 vss rppd w=1u l={68e3*25.9375/25/260*1.012u}

* reference branch
xp0 na nx s0 vdd sg13_lv_pmos w={25*wu} l={lu} ng=25  $ 25 units
xp0c ny ny na ny sg13_lv_pmos w=20u l=0.3u ng=4  $ replica of p2, well on its gate as p2's is
xrs ny nx vss rppd w=0.5u l={10e3/260*0.506u}  $ sets p0's vds near its saturation voltage

* output device, 24 units
xp1 nb nx s1 vdd sg13_lv_pmos w={24*wu} l={lu} ng=24

* trim legs: every leg conducts at every code and its switches steer the drain to nb or to vss,
* so the current through xr1 barely depends on the code. stacks of full units, because
* smaller units carry up to 10 % more than their share
xl4 d4 nx s1 vdd sg13_lv_pmos w={wu} l={lu}  $ 4 %, the 25th unit
xl3a d3 nx m3a vdd sg13_lv_pmos w={wu} l={lu}  $ 2 %
xl3b m3a nx s1 vdd sg13_lv_pmos w={wu} l={lu}
xl2a d2 nx m2a vdd sg13_lv_pmos w={wu} l={lu}  $ 1 %
xl2b m2a nx m2b vdd sg13_lv_pmos w={wu} l={lu}
xl2c m2b nx m2c vdd sg13_lv_pmos w={wu} l={lu}
xl2d m2c nx s1 vdd sg13_lv_pmos w={wu} l={lu}
xl1a d1 nx m1a vdd sg13_lv_pmos w={wu} l={lu}  $ 0.5 %
xl1b m1a nx m1b vdd sg13_lv_pmos w={wu} l={lu}
xl1c m1b nx m1c vdd sg13_lv_pmos w={wu} l={lu}
xl1d m1c nx m1d vdd sg13_lv_pmos w={wu} l={lu}
xl1e m1d nx m1e vdd sg13_lv_pmos w={wu} l={lu}
xl1f m1e nx m1f vdd sg13_lv_pmos w={wu} l={lu}
xl1g m1f nx m1g vdd sg13_lv_pmos w={wu} l={lu}
xl1h m1g nx s1 vdd sg13_lv_pmos w={wu} l={lu}
xl0a d0 nx m0a vdd sg13_lv_pmos w={wu} l={lu}  $ 0.25 %
xl0b m0a nx m0b vdd sg13_lv_pmos w={wu} l={lu}
xl0c m0b nx m0c vdd sg13_lv_pmos w={wu} l={lu}
xl0d m0c nx m0d vdd sg13_lv_pmos w={wu} l={lu}
xl0e m0d nx m0e vdd sg13_lv_pmos w={wu} l={lu}
xl0f m0e nx m0f vdd sg13_lv_pmos w={wu} l={lu}
xl0g m0f nx m0g vdd sg13_lv_pmos w={wu} l={lu}
xl0h m0g nx m0h vdd sg13_lv_pmos w={wu} l={lu}
xl0i m0h nx m0i vdd sg13_lv_pmos w={wu} l={lu}
xl0j m0i nx m0j vdd sg13_lv_pmos w={wu} l={lu}
xl0k m0j nx m0k vdd sg13_lv_pmos w={wu} l={lu}
xl0l m0k nx m0l vdd sg13_lv_pmos w={wu} l={lu}
xl0m m0l nx m0m vdd sg13_lv_pmos w={wu} l={lu}
xl0n m0m nx m0n vdd sg13_lv_pmos w={wu} l={lu}
xl0o m0n nx m0o vdd sg13_lv_pmos w={wu} l={lu}
xl0p m0o nx s1 vdd sg13_lv_pmos w={wu} l={lu}

* leg switches, long for low leakage. a counted leg drains into nb, a dumped one into vss
xi0p t0b t0 vdd vdd sg13_lv_pmos w=0.5u l=0.5u
xi0n t0b t0 vss vss sg13_lv_nmos w=0.5u l=0.5u
xi1p t1b t1 vdd vdd sg13_lv_pmos w=0.5u l=0.5u
xi1n t1b t1 vss vss sg13_lv_nmos w=0.5u l=0.5u
xi2p t2b t2 vdd vdd sg13_lv_pmos w=0.5u l=0.5u
xi2n t2b t2 vss vss sg13_lv_nmos w=0.5u l=0.5u
xi3p t3b t3 vdd vdd sg13_lv_pmos w=0.5u l=0.5u
xi3n t3b t3 vss vss sg13_lv_nmos w=0.5u l=0.5u
xi4p t4b t4 vdd vdd sg13_lv_pmos w=0.5u l=0.5u
xi4n t4b t4 vss vss sg13_lv_nmos w=0.5u l=0.5u
xs0a d0 t0b nb vdd sg13_lv_pmos w=0.5u l=0.5u
xs0b d0 t0 vss vdd sg13_lv_pmos w=0.5u l=0.5u
xs1a d1 t1b nb vdd sg13_lv_pmos w=0.5u l=0.5u
xs1b d1 t1 vss vdd sg13_lv_pmos w=0.5u l=0.5u
xs2a d2 t2b nb vdd sg13_lv_pmos w=0.5u l=0.5u
xs2b d2 t2 vss vdd sg13_lv_pmos w=0.5u l=0.5u
xs3a d3 t3b nb vdd sg13_lv_pmos w=0.5u l=0.5u
xs3b d3 t3 vss vdd sg13_lv_pmos w=0.5u l=0.5u
xs4a d4 t4b nb vdd sg13_lv_pmos w=0.5u l=0.5u
xs4b d4 t4 vss vdd sg13_lv_pmos w=0.5u l=0.5u

* bulk-driven cascode in a well of its own, its gate and well joined outside the core.
* narrow for little drain-edge leakage into the driven well, short for a low source-gate voltage
xp2 ns nw nb well sg13_lv_pmos w=20u l=0.3u ng=4

* gain-boost amplifier, two stages so the output reaches 0.3 V
xbt bt nbias ns0 vss sg13_lv_nmos w=2u l=8u  $ 1 uA
xb1 bm nb bt vss sg13_lv_nmos w=16u l=8u ng=2  $ 128 um2 against flicker
xb2 b1 na bt vss sg13_lv_nmos w=16u l=8u ng=2
xb3 bm bm vdd vdd sg13_lv_pmos w=24u l=6u ng=2  $ wide for a low vsg, keeps xb1 saturated at ss and 85 C
xb4 b1 bm vdd vdd sg13_lv_pmos w=24u l=6u ng=2
xb5 amp b1 vdd vdd sg13_lv_pmos w=24u l=3u ng=4  $ 1 uA
xb6 amp nbias ns0 vss sg13_lv_nmos w=2u l=8u  $ 1 uA
xbr b1 bz vss rhigh w=0.5u l={90e3/1360*0.5u}  $ nulls the right-half-plane zero, 61 degrees at ff and 85 C
xbc bz amp cap_cmim w=31u l=31u  $ 1.4 pF

.ends vibsig_dac_core
