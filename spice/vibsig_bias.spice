* beta-multiplier bias with start-up, power-down and the vcm divider

.subckt vibsig_bias vdd vss pd vcm ib_dac ib_int1 ib_int2

* power-down inverter
xinvp pdb pd vdd vdd sg13_lv_pmos w=0.3u l=0.5u ; weak, it only drives the kick capacitor
xinvn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u

* core, 1 uA a branch
* the core resistor is rppd because its +170 ppm/K and 10% spread hold gm = 1/R for the
* weak-inversion pairs of the consumers. rhigh would move it by 25% over temperature alone.
xn1 n1 n1 vss vss sg13_lv_nmos w=4u l=1u ; unit of 4u/1u, moderate inversion at 1 uA
xcut pb pdb nc vss sg13_lv_nmos w=1u l=0.13u ; opens the wide branch in power-down
xcas nc cb n2 vss sg13_lv_nmos w=4u l=1u ; holds the drain of xn2, whose output resistance is poor
* xn2 is eight units of xn1, K = 8, drawn around xn1 in common centroid
xn2a n2 n1 ns vss sg13_lv_nmos w=4u l=1u
xn2b n2 n1 ns vss sg13_lv_nmos w=4u l=1u
xn2c n2 n1 ns vss sg13_lv_nmos w=4u l=1u
xn2d n2 n1 ns vss sg13_lv_nmos w=4u l=1u
xn2e n2 n1 ns vss sg13_lv_nmos w=4u l=1u
xn2f n2 n1 ns vss sg13_lv_nmos w=4u l=1u
xn2g n2 n1 ns vss sg13_lv_nmos w=4u l=1u
xn2h n2 n1 ns vss sg13_lv_nmos w=4u l=1u
* 65 kOhm sets 1 uA at typical, 127 um folded in four
xra ns nr1 vss rppd w=0.5u l=31.75u
xrb nr1 nr2 vss rppd w=0.5u l=31.75u
xrc nr2 nr3 vss rppd w=0.5u l=31.75u
xrd nr3 vss vss rppd w=0.5u l=31.75u
xp1 n1 pb vdd vdd sg13_lv_pmos w=4u l=4u ; long for output resistance and matching
xp2 pb pb vdd vdd sg13_lv_pmos w=4u l=4u

* cascode bias, a quarter of the core current
xpcb cb pb vdd vdd sg13_lv_pmos w=1u l=4u
xncb cb cb vss vss sg13_lv_nmos w=0.15u l=10u ; narrow and long for about 0.55 V

* outputs, sourcing 1 uA each
xpdac ib_dac pb vdd vdd sg13_lv_pmos w=4u l=4u ; same unit as xp2
xpint1 ib_int1 pb vdd vdd sg13_lv_pmos w=4u l=4u
xpint2 ib_int2 pb vdd vdd sg13_lv_pmos w=4u l=4u

* start-up
* at -20 C the core can rest at zero current with the supply up. The rising edge of pdb
* (the supply ramp, or the release of pd) kicks pb towards n1 through xstart, and xsense
* discharges the kick once n1 is up, so the start-up carries no current afterwards.
xstart pb kick n1 vss sg13_lv_nmos w=0.15u l=0.13u ; minimum device, short for low leakage
xsense kick n1 vss vss sg13_lv_nmos w=4u l=1u ; core unit, ends the kick within a microsecond
xkickoff kick pd vss vss sg13_lv_nmos w=0.15u l=0.13u
xckick pdb kick cap_cmim w=20u l=20u ; 0.6 pF, 7 nA on a 100 us ramp

* power-down switches
* long lv nmos leak more than short ones, so every nmos that blocks the supply in
* power-down is at minimum length
xpboff pb pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xn1off n1 pd vss vss sg13_lv_nmos w=0.5u l=0.13u

* vcm divider, 1 uA, 0.375 of vdd
xdivsw dtop pd vdd vdd sg13_lv_pmos w=1u l=0.5u ; on-resistance below 1% of the top leg
* five straight segments above three, interleaved; the lower three are 0.4 um longer to
* make up for the switch's on-resistance
xrtop1 dtop dt1 vss rhigh w=0.5u l=50u
xrtop2 dt1 dt2 vss rhigh w=0.5u l=50u
xrtop3 dt2 dt3 vss rhigh w=0.5u l=50u
xrtop4 dt3 dt4 vss rhigh w=0.5u l=50u
xrtop5 dt4 vcm vss rhigh w=0.5u l=50u
xrbot1 vcm db1 vss rhigh w=0.5u l=50.4u
xrbot2 db1 db2 vss rhigh w=0.5u l=50.4u
xrbot3 db2 vss vss rhigh w=0.5u l=50.4u
xcvcm vcm vss cap_cmim w=36.5u l=36.5u ; 2 pF, settles within 1% in 4.5 us at ss

.ends vibsig_bias
