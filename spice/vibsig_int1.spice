* first integrator, a two-stage miller ota around c1

.subckt vibsig_int1 vdd vss pd rst ibias vcm vin vout

* loop values
.param c1=16p
.param cc=1.2p
.param rc=30k

* bias, 1 uA turned into the pmos gate pb
* narrow diodes, because xnt sees the whole supply in power-down and leaks several nA per um at ff
xnb ibias ibias vss vss sg13_lv_nmos w=0.5u l=2u
xnt pb ibias vss vss sg13_lv_nmos w=0.5u l=2u
xpb pb pb vdd vdd sg13_lv_pmos w=4u l=1u

* power-down pulls pb to vdd, and pdb is also the clamp's return
xpdp pdb pd vdd vdd sg13_lv_pmos w=0.5u l=0.5u
xpdn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.5u
xpoff pb pdb vdd vdd sg13_lv_pmos w=0.5u l=0.5u

* input stage, 4 uA from four units of xpb
* pmos pair in its own well and in weak inversion, for headroom at 1.08 V with vcm at 0.405 V
xpt tail pb vdd vdd sg13_lv_pmos w=16u l=1u ng=4
xp1 casg vin tail tail sg13_lv_pmos w=20u l=2u ng=4
xp2 d2 vcm tail tail sg13_lv_pmos w=20u l=2u ng=4

* self-biased cascode mirror, about 0.11 V on xn3 and xn4 from 2 uA in 55 kOhm
* the nmos output conductance is poor below 0.2 V, so the cascode carries the gain of the first stage
xrcas casg mirg vss rppd w=0.5u l={55k/260*0.512u}
xn3c mirg casg s3 vss sg13_lv_nmos w=4u l=1u
xn4c d2 casg s4 vss sg13_lv_nmos w=4u l=1u
xn3 s3 mirg vss vss sg13_lv_nmos w=4u l=1u
xn4 s4 mirg vss vss sg13_lv_nmos w=4u l=1u

* output stage, 10 uA from ten units
* xn5 keeps d2 near 0.28 V at ff and 85 C, which the cascode above needs
xn5 vout d2 vss vss sg13_lv_nmos w=8u l=2u ng=2
xp6 vout pb vdd vdd sg13_lv_pmos w=40u l=1u ng=8

* compensation
* rc puts a zero near the output pole set by c1 in series with the sensor's 10 pF, and stays
* below 40 kOhm, above which the loop loses its margin with a sensor of 0.1 pF
xrc d2 comp vss rppd w=0.5u l={rc/260*0.512u}
xcc comp vout cap_cmim w={sqrt(cc/1.5e-3)} l={sqrt(cc/1.5e-3)}

* integrating capacitor, bottom plate on the output
xc1 vin vout cap_cmim w={sqrt(c1/1.5e-3)} l={sqrt(c1/1.5e-3)}

* the reset switch is weak on purpose. A strong one hangs the sensor's 10 pF on the output and
* leaves under 50 degrees of margin in reset at ff, while 27 to 36 kOhm still discharges c1 within 1 us.
* in reset the sensor's current flows through it and sets where x1 starts: 0.3 um put x1 0.11 v above
* vcm at 87.5 % and ss (wake-up 24.9 us), 0.6 um slowed 12.5 % at ff to 19.8 us, and 0.45 um wakes
* the six wakeup cases within 16.1 us
xrst vout rst vin vss sg13_lv_nmos w=0.45u l=2u

* input clamp, returned to pdb so that in operation it sits at vgs = -vcm and leaks picoamperes
xclamp vin pd pdb vss sg13_lv_nmos w=1u l=0.5u

.ends vibsig_int1
