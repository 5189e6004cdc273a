* dac periphery: steering, leg switches, dump-node servo, bias and power-down

.subckt vibsig_dac_rest vdd vss pd iref ibias bitq iout nx nw ns ns0 sense nd

* power-down inverter
xpdp pdb pd vdd vdd sg13_lv_pmos w=0.5u l=0.5u  $ slow edges are fine, long for low leakage
xpdn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.5u

* reference switches, two in series, as one leaks nanoamps at ff and 85 C
xref nx pdb nr vss sg13_lv_nmos w=0.5u l=4u
xref2 nr pdb iref vss sg13_lv_nmos w=0.5u l=4u

* bit drivers, the kit's buf_1 and inv_1 drawn beside the steering pair
* only the retimed bit runs from the flop, so the skew of bit against bitb is set here
xbn1 bitn bitq vss vss sg13_lv_nmos w=0.55u l=0.13u
xbp1 bitn bitq vdd vdd sg13_lv_pmos w=0.84u l=0.13u
xbn2 bit bitn vss vss sg13_lv_nmos w=0.74u l=0.13u
xbp2 bit bitn vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xbbn bitb bitq vss vss sg13_lv_nmos w=0.74u l=0.13u
xbbp bitb bitq vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xbitqoff bitq pd vss vss sg13_lv_nmos w=0.5u l=0.13u  $ holds the line while its buffer is unpowered

* steering pair
* its well is tied to the steering node, because with the well at vdd the switch barely
* conducts at ss, 1.08 V and 0.4 V out
xsout iout bitb ns ns sg13_lv_pmos w=2u l=0.13u  $ 2 um halves the drop at 0.6 V out
xsdump nd bit ns ns sg13_lv_pmos w=2u l=0.13u

* bias from ibias, nbias is its gate line
xnb ibias ibias ns0 vss sg13_lv_nmos w=2u l=8u  $ long, so the tail leaks little at ff in power-down
xnpb pbias ibias ns0 vss sg13_lv_nmos w=0.5u l=8u  $ 0.25 uA
xpb pbias pbias vdd vdd sg13_lv_pmos w=1u l=4u

* dump-node servo
* the keep-alive current holds the loop closed while bit is high, so the dump node is
* already at iout when the current returns
xst st pbias vdd vdd sg13_lv_pmos w=1u l=4u  $ 0.25 uA
xsa sm sense st st sg13_lv_pmos w=4u l=2u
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

.ends vibsig_dac_rest
