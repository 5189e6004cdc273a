* second integrator, a two-stage miller ota with r2, c2 in series with rz, and a second dac through rd

.subckt vibsig_int2 vdd vss pd rst ibias vcm vin fb vout

* loop values
.param r2=312k
.param rz=77k
.param rd=314k
.param c2=10p
.param cc=0.55p
.param rc=15k

* level of the second dac, rl = 0.4 rh at typical
.param rh=450k
.param rl=180k
.param rcen=1.57meg
.param rm=700k
.param cm=1p
.param cl=6p
.param cf=2p

* bias, 1 uA turned into the pmos gate pb
* narrow diodes, because xnt sees the whole supply in power-down and leaks several nA per um at ff
xnb ibias ibias vss vss sg13_lv_nmos w=0.5u l=2u
xnt pb ibias vss vss sg13_lv_nmos w=0.5u l=2u
xpb pb pb vdd vdd sg13_lv_pmos w=4u l=1u

* power-down pulls pb to vdd
xpdp pdb pd vdd vdd sg13_lv_pmos w=0.5u l=0.5u
xpdn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.5u
xpoff pb pdb vdd vdd sg13_lv_pmos w=0.5u l=0.5u

* input stage, 2 uA from two units of xpb
* a small pair keeps the gate capacitance on vg near 20 fF
xpt tail pb vdd vdd sg13_lv_pmos w=8u l=1u ng=2
* pair and mirror in two units each, drawn as abba between dummies
xp1a d1 vg tail tail sg13_lv_pmos w=2u l=1u
xp1b d1 vg tail tail sg13_lv_pmos w=2u l=1u
xp2a d2 vcm tail tail sg13_lv_pmos w=2u l=1u
xp2b d2 vcm tail tail sg13_lv_pmos w=2u l=1u
xn3a d1 d1 vss vss sg13_lv_nmos w=1u l=2u
xn3b d1 d1 vss vss sg13_lv_nmos w=1u l=2u
xn4a d2 d1 vss vss sg13_lv_nmos w=1u l=2u
xn4b d2 d1 vss vss sg13_lv_nmos w=1u l=2u

* output stage, 6 uA from six units, enough to take the step of rd through rz at once (1 uA at ff)
xn5 vout d2 vss vss sg13_lv_nmos w=6u l=2u ng=2
xp6 vout pb vdd vdd sg13_lv_pmos w=24u l=1u ng=6

* compensation, rc a little above 1/gm of xn5
xrc d2 comp vss rppd w=0.5u l={rc/260*0.512u}
xcc comp vout cap_cmim w={sqrt(cc/1.5e-3)} l={sqrt(cc/1.5e-3)}

* loop filter
* the kit's rhigh is 0.42 um wide in effect at w = 0.5 um, and rppd 0.512 um
xr2 vin vg vss rhigh w=0.5u l={r2/1360*0.42u}
* c2 in two halves, each under the kit's largest mim
xc2a vg mid cap_cmim w={sqrt(c2/3e-3)} l={sqrt(c2/3e-3)}
xc2b vg mid cap_cmim w={sqrt(c2/3e-3)} l={sqrt(c2/3e-3)}
xrz mid vout vss rppd w=0.5u l={rz/260*0.512u}

* reset across c2 only, so the loop keeps rz and its margin in reset
xrst mid rst vg vss sg13_lv_nmos w=0.3u l=2u

* second dac, rd from d, which is l while fb is high and m while fb is low
xrd d vg vss rppd w=0.5u l={rd/260*0.512u}

* rcen draws half the second dac's current from vg, so x1 sits at vcm at half scale.
* it is rhigh like rh, so the two currents track at every corner.
xrcen vg vss vss rhigh w=0.5u l={rcen/1360*0.42u}

* level amplifier, holds m at vcm
* equal current density in xld and xlc puts la at the voltage of ld, so the mirror adds no offset
xlt ltail pb vdd vdd sg13_lv_pmos w=4u l=1u ; one unit, 1 uA
* weak inversion, large area for a small offset, in two units each as abba
xlva ld vcm ltail ltail sg13_lv_pmos w=4u l=2u
xlvb ld vcm ltail ltail sg13_lv_pmos w=4u l=2u
xlma la m ltail ltail sg13_lv_pmos w=4u l=2u
xlmb la m ltail ltail sg13_lv_pmos w=4u l=2u
xld ld ld vss vss sg13_lv_nmos w=0.5u l=1u ; narrow, as xlc has the whole supply across it in power-down
xlo la ld vss vss sg13_lv_nmos w=0.5u l=1u
xlc g la vss vss sg13_lv_nmos w=0.5u l=1u
xls g pb vdd vdd sg13_lv_pmos w=2u l=1u ; half a unit, 0.5 uA

* nulling resistor, zero near 250 kHz
* rm sets the gain from m to g above the zero. More rm lowers the ripple of l at ff and costs margin at ss.
xrm la lz vss rhigh w=0.5u l={rm/1360*0.42u}
xcm lz g cap_cmim w={sqrt(cm/1.5e-3)} l={sqrt(cm/1.5e-3)}

* pass device and replica
* l is the dominant pole. cl holds l within 1% while rd is switched on and off, and cf across rl
* ties m to l above 450 kHz, so the charge of d lands on cl and the loop gains phase.
xpass l g vdd vdd sg13_lv_pmos w=4u l=0.5u ; weak inversion up to 2.7 uA at ff, small gate
xcl l vss cap_cmim w={sqrt(cl/1.5e-3)} l={sqrt(cl/1.5e-3)}
xrl l m vss rppd w=0.5u l={rl/260*0.512u}
xcf l m cap_cmim w={sqrt(cf/1.5e-3)} l={sqrt(cf/1.5e-3)}
xrh m vss vss rhigh w=0.5u l={rh/1360*0.42u}

* driver, fbn low connects d to l, fbn high connects it to m
xinp fbn fb vdd vdd sg13_lv_pmos w=1u l=0.3u
xinn fbn fb vss vss sg13_lv_nmos w=0.5u l=0.13u ; minimum length leaks least at ff
xsl l fbn d l sg13_lv_pmos w=6u l=0.13u ; own well at l, below 2% of rd at ss
xsm m fbn d vss sg13_lv_nmos w=1u l=0.13u

* power-down pulls g to vdd to open the pass device
xgoff g pdb vdd vdd sg13_lv_pmos w=0.5u l=0.5u

.ends vibsig_int2
