* feedback dac: trimmed pmos mirror, bulk-driven regulated cascode, current steering

.subckt vibsig_dac vdd vss pd iref ibias bit bitb t0 t1 t2 t3 t4 iout

* mirror unit: large area against flicker noise, overdrive small enough for saturation
* at the 0.21 to 0.27 V that the reference branch gives p0 and p1
.param wu=1u lu=50u

* stack unit of the same aspect ratio, small because gate tunnelling grows with the square of
* a stack's total length and would otherwise cancel the 0.25 % leg at ff and 85 C
.param ws=0.15u ls=7.5u

* power-down inverter
xpdp pdb pd vdd vdd sg13_lv_pmos w=0.5u l=0.5u  $ slow edges are fine, long for low leakage
xpdn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.5u

* reference branch
xp0 na nx vdd vdd sg13_lv_pmos w={25*wu} l={lu} ng=25  $ 25 units
xp0c ny ny na ny sg13_lv_pmos w=16u l=0.5u ng=8  $ replica of p2, so the boost output sits near ny
xq0c vss ny na pnpMPA a=3.64p p=23.64u ac=40p pc=26u  $ well junction of p0c, area of its source
xr0 ny nx vss rppd w=0.5u l={60e3/260*0.506u}  $ 60 kOhm sets p0's vds to 0.21 V cold, 0.27 V hot
xref nx pdb nr vss sg13_lv_nmos w=0.5u l=4u  $ two in series, as one leaks nanoamps at ff and 85 C
xref2 nr pdb iref vss sg13_lv_nmos w=0.5u l=4u

* output device
xp1 nb nx vdd vdd sg13_lv_pmos w={24*wu} l={lu} ng=24  $ 24 units

* bulk-driven cascode in a well of its own
xp2 ns nw nb nw sg13_lv_pmos w=16u l=0.5u ng=8  $ wide for weak inversion at 2 uA
xq2 vss nw nb pnpMPA a=3.64p p=23.64u ac=40p pc=26u  $ area and perimeter of p2's source

* trim legs, switched at the gate only, 4, 2, 1, 0.5 and 0.25 %
xt4 nb g4 vdd vdd sg13_lv_pmos w={wu} l={lu}  $ 25th unit
xt3a nb g3 m3a vdd sg13_lv_pmos w={ws} l={ls}
xt3b m3a g3 vdd vdd sg13_lv_pmos w={ws} l={ls}
xt2a nb g2 m2a vdd sg13_lv_pmos w={ws} l={ls}
xt2b m2a g2 m2b vdd sg13_lv_pmos w={ws} l={ls}
xt2c m2b g2 m2c vdd sg13_lv_pmos w={ws} l={ls}
xt2d m2c g2 vdd vdd sg13_lv_pmos w={ws} l={ls}
xt1a nb g1 m1a vdd sg13_lv_pmos w={ws} l={ls}
xt1b m1a g1 m1b vdd sg13_lv_pmos w={ws} l={ls}
xt1c m1b g1 m1c vdd sg13_lv_pmos w={ws} l={ls}
xt1d m1c g1 m1d vdd sg13_lv_pmos w={ws} l={ls}
xt1e m1d g1 m1e vdd sg13_lv_pmos w={ws} l={ls}
xt1f m1e g1 m1f vdd sg13_lv_pmos w={ws} l={ls}
xt1g m1f g1 m1g vdd sg13_lv_pmos w={ws} l={ls}
xt1h m1g g1 vdd vdd sg13_lv_pmos w={ws} l={ls}
xt0a nb g0 m0a vdd sg13_lv_pmos w={ws} l={ls}
xt0b m0a g0 m0b vdd sg13_lv_pmos w={ws} l={ls}
xt0c m0b g0 m0c vdd sg13_lv_pmos w={ws} l={ls}
xt0d m0c g0 m0d vdd sg13_lv_pmos w={ws} l={ls}
xt0e m0d g0 m0e vdd sg13_lv_pmos w={ws} l={ls}
xt0f m0e g0 m0f vdd sg13_lv_pmos w={ws} l={ls}
xt0g m0f g0 m0g vdd sg13_lv_pmos w={ws} l={ls}
xt0h m0g g0 m0h vdd sg13_lv_pmos w={ws} l={ls}
xt0i m0h g0 m0i vdd sg13_lv_pmos w={ws} l={ls}
xt0j m0i g0 m0j vdd sg13_lv_pmos w={ws} l={ls}
xt0k m0j g0 m0k vdd sg13_lv_pmos w={ws} l={ls}
xt0l m0k g0 m0l vdd sg13_lv_pmos w={ws} l={ls}
xt0m m0l g0 m0m vdd sg13_lv_pmos w={ws} l={ls}
xt0n m0m g0 m0n vdd sg13_lv_pmos w={ws} l={ls}
xt0o m0n g0 m0o vdd sg13_lv_pmos w={ws} l={ls}
xt0p m0o g0 vdd vdd sg13_lv_pmos w={ws} l={ls}

* leg gate switches, long for low leakage into the gate line
xs4n g4 t4 nx vss sg13_lv_nmos w=0.5u l=2u
xs4p g4 t4 vdd vdd sg13_lv_pmos w=0.5u l=2u
xs3n g3 t3 nx vss sg13_lv_nmos w=0.5u l=2u
xs3p g3 t3 vdd vdd sg13_lv_pmos w=0.5u l=2u
xs2n g2 t2 nx vss sg13_lv_nmos w=0.5u l=2u
xs2p g2 t2 vdd vdd sg13_lv_pmos w=0.5u l=2u
xs1n g1 t1 nx vss sg13_lv_nmos w=0.5u l=2u
xs1p g1 t1 vdd vdd sg13_lv_pmos w=0.5u l=2u
xs0n g0 t0 nx vss sg13_lv_nmos w=0.5u l=2u
xs0p g0 t0 vdd vdd sg13_lv_pmos w=0.5u l=2u

* steering pair
* its well is tied to the steering node, because with the well at vdd the switch barely
* conducts at ss, 1.08 V and 0.4 V out
xsout iout bitb ns ns sg13_lv_pmos w=2u l=0.13u  $ 2 um halves the drop at 0.6 V out
xsdump nd bit ns ns sg13_lv_pmos w=2u l=0.13u
xwns ns vss cparasitic c=5f  $ well of the pair

* bias from ibias
xnb ibias ibias ns0 vss sg13_lv_nmos w=2u l=8u  $ long, so the tail leaks little at ff in power-down
xnpb pbias ibias ns0 vss sg13_lv_nmos w=0.5u l=8u  $ 0.25 uA
xpb pbias pbias vdd vdd sg13_lv_pmos w=1u l=4u

* gain-boost amplifier, two stages so the output reaches 0.3 V
xbt bt ibias ns0 vss sg13_lv_nmos w=2u l=8u  $ 1 uA
xb1 bm nb bt vss sg13_lv_nmos w=8u l=4u ng=2  $ 32 um2 against flicker
xb2 b1 na bt vss sg13_lv_nmos w=8u l=4u ng=2
xb3 bm bm vdd vdd sg13_lv_pmos w=12u l=3u ng=2  $ wide for a low vsg, keeps xb1 saturated at ss and 85 C
xb4 b1 bm vdd vdd sg13_lv_pmos w=12u l=3u ng=2
xb5 nw b1 vdd vdd sg13_lv_pmos w=24u l=3u ng=4  $ 1 uA, twice xb3
xb6 nw ibias ns0 vss sg13_lv_nmos w=2u l=8u  $ 1 uA
xbr b1 bz vss rhigh w=0.5u l={60e3/1360*0.5u}  $ nulls the right-half-plane zero
xbc bz nw cap_cmim w=31u l=31u  $ 1.4 pF

* dump-node servo
* the keep-alive current holds the loop closed while bit is high, so the dump node is
* already at iout when the current returns
xst st pbias vdd vdd sg13_lv_pmos w=1u l=4u  $ 0.25 uA
xsa sm nd st st sg13_lv_pmos w=4u l=2u
xsb sd iout st st sg13_lv_pmos w=4u l=2u
xsc sm sm vss vss sg13_lv_nmos w=1u l=4u
xse sd sm vss vss sg13_lv_nmos w=1u l=4u
xsk nd pbias vdd vdd sg13_lv_pmos w=2u l=4u  $ 0.5 uA keep-alive
xsdn nd sd vss vss sg13_lv_nmos w=1u l=2u
xsr sd sz vss rhigh w=0.5u l={60e3/1360*0.5u}
xsc2 nd sz cap_cmim w=11.5u l=11.5u  $ 0.2 pF

* power-down
xpdx nx pdb vdd vdd sg13_lv_pmos w=0.5u l=2u
xpdw nw pdb vdd vdd sg13_lv_pmos w=0.5u l=0.5u
xpdb pbias pdb vdd vdd sg13_lv_pmos w=0.5u l=0.5u
xpdi ibias pd vss vss sg13_lv_nmos w=0.5u l=0.5u
xpds ns0 pdb vss vss sg13_lv_nmos w=1u l=1u  $ common source switch of the nmos mirrors, 18 mV at 3.3 uA
xclamp iref pd nc vss sg13_lv_nmos w=0.5u l=2u  $ stacked for 1.6 nA of leakage at ff and 85 C
xclamp2 nc pd vss vss sg13_lv_nmos w=0.5u l=2u

.ends vibsig_dac
