dac gain-boost and dump-servo loops by double injection

vdd vdd 0 {vdd}
vpd pd 0 0

* reference and bias as the outside world and vibsig_bias deliver them
iref iref 0 2u
rref iref 0 100meg
ibias vdd ibias 1u
ribias vdd ibias 100meg
ibint vdd ibint 1u
ribint vdd ibint 100meg
vcm vcm 0 {0.375*vdd}

* bit through the kit drivers, code 16
vdata data 0 {vdd}
xbit bit data vdd 0 sg13g2_buf_1
xbitb bitb data vdd 0 sg13g2_inv_1
vt4 t4 0 {vdd}
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

* load: the first integrator held in reset, with the sensor's capacitance and leakage
csens iin 0 10p
rsens iin 0 1g
xwiin iin 0 cparasitic c=25f
vreset rst 0 {vdd}
xint1 vdd 0 pd rst ibint vcm iin x1 vibsig_int1
xdut vdd 0 pd iref ibias bit bitb t0 t1 t2 t3 t4 iin dac_loop_copy

* both loops close inside vibsig_dac, so this copy of the cell opens them: the boost loop at the
* cascode's gate and well (nwb), the servo loop at the servo's dump-node input (ndb).
* tests/test_dac_loop.py holds the copy to the cell.
.subckt dac_loop_copy vdd vss pd iref ibias bit bitb t0 t1 t2 t3 t4 iout
.param wu=1u lu=50u
.param ws=0.15u ls=7.5u
xpdp pdb pd vdd vdd sg13_lv_pmos w=0.5u l=0.5u
xpdn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.5u
xp0 na nx vdd vdd sg13_lv_pmos w={25*wu} l={lu} ng=25
xp0c ny ny na ny sg13_lv_pmos w=16u l=0.5u ng=8
xq0c vss ny na pnpMPA a=3.64p p=23.64u ac=40p pc=26u
xr0 ny nx vss rppd w=0.5u l={60e3/260*0.506u}
xref nx pdb nr vss sg13_lv_nmos w=0.5u l=4u
xref2 nr pdb iref vss sg13_lv_nmos w=0.5u l=4u
xp1 nb nx vdd vdd sg13_lv_pmos w={24*wu} l={lu} ng=24
xp2 ns nwb nb nwb sg13_lv_pmos w=16u l=0.5u ng=8
xq2 vss nwb nb pnpMPA a=3.64p p=23.64u ac=40p pc=26u
xt4 nb g4 vdd vdd sg13_lv_pmos w={wu} l={lu}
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
xsout iout bitb ns ns sg13_lv_pmos w=2u l=0.13u
xsdump nd bit ns ns sg13_lv_pmos w=2u l=0.13u
xwns ns vss cparasitic c=5f
xnb ibias ibias ns0 vss sg13_lv_nmos w=2u l=8u
xnpb pbias ibias ns0 vss sg13_lv_nmos w=0.5u l=8u
xpb pbias pbias vdd vdd sg13_lv_pmos w=1u l=4u
xbt bt ibias ns0 vss sg13_lv_nmos w=2u l=8u
xb1 bm nb bt vss sg13_lv_nmos w=8u l=4u ng=2
xb2 b1 na bt vss sg13_lv_nmos w=8u l=4u ng=2
xb3 bm bm vdd vdd sg13_lv_pmos w=12u l=3u ng=2
xb4 b1 bm vdd vdd sg13_lv_pmos w=12u l=3u ng=2
xb5 nw b1 vdd vdd sg13_lv_pmos w=24u l=3u ng=4
xb6 nw ibias ns0 vss sg13_lv_nmos w=2u l=8u
xbr b1 bz vss rhigh w=0.5u l={60e3/1360*0.5u}
xbc bz nw cap_cmim w=31u l=31u
xst st pbias vdd vdd sg13_lv_pmos w=1u l=4u
xsa sm ndb st st sg13_lv_pmos w=4u l=2u
xsb sd iout st st sg13_lv_pmos w=4u l=2u
xsc sm sm vss vss sg13_lv_nmos w=1u l=4u
xse sd sm vss vss sg13_lv_nmos w=1u l=4u
xsk nd pbias vdd vdd sg13_lv_pmos w=2u l=4u
xsdn nd sd vss vss sg13_lv_nmos w=1u l=2u
xsr sd sz vss rhigh w=0.5u l={60e3/1360*0.5u}
xsc2 nd sz cap_cmim w=11.5u l=11.5u
xpdx nx pdb vdd vdd sg13_lv_pmos w=0.5u l=2u
xpdw nw pdb vdd vdd sg13_lv_pmos w=0.5u l=0.5u
xpdb pbias pdb vdd vdd sg13_lv_pmos w=0.5u l=0.5u
xpdi ibias pd vss vss sg13_lv_nmos w=0.5u l=0.5u
xpds ns0 pdb vss vss sg13_lv_nmos w=1u l=1u
xclamp iref pd nc vss sg13_lv_nmos w=0.5u l=2u
xclamp2 nc pd vss vss sg13_lv_nmos w=0.5u l=2u

vinjb nwb nw dc 0 ac 0
iinjb 0 nwb dc 0 ac 0
vinjs ndb nd dc 0 ac 0
iinjs 0 ndb dc 0 ac 0
.ends dac_loop_copy

.nodeset v(xdut.nx)={vdd-0.65} v(xdut.ny)={vdd-0.55} v(xdut.na)={vdd-0.24} v(xdut.nb)={vdd-0.24}
.nodeset v(xdut.nw)={vdd-0.52}

.control
shell mkdir -p servo_high servo_low

* boost loop and servo loop with bit high
alter @v.xdut.vinjb[acmag] = 1
ac dec 40 100 1g
wrdata tian_v.txt v(xdut.nw) v(xdut.nwb) i(v.xdut.vinjb)
alter @v.xdut.vinjb[acmag] = 0
alter @i.xdut.iinjb[acmag] = 1
ac dec 40 100 1g
wrdata tian_i.txt v(xdut.nw) v(xdut.nwb) i(v.xdut.vinjb)
alter @i.xdut.iinjb[acmag] = 0

alter @v.xdut.vinjs[acmag] = 1
ac dec 40 100 1g
wrdata servo_high/tian_v.txt v(xdut.nd) v(xdut.ndb) i(v.xdut.vinjs)
alter @v.xdut.vinjs[acmag] = 0
alter @i.xdut.iinjs[acmag] = 1
ac dec 40 100 1g
wrdata servo_high/tian_i.txt v(xdut.nd) v(xdut.ndb) i(v.xdut.vinjs)
alter @i.xdut.iinjs[acmag] = 0

* servo loop with bit low, when it carries the dumped current
alter vdata dc = 0
alter @v.xdut.vinjs[acmag] = 1
ac dec 40 100 1g
wrdata servo_low/tian_v.txt v(xdut.nd) v(xdut.ndb) i(v.xdut.vinjs)
alter @v.xdut.vinjs[acmag] = 0
alter @i.xdut.iinjs[acmag] = 1
ac dec 40 100 1g
wrdata servo_low/tian_i.txt v(xdut.nd) v(xdut.ndb) i(v.xdut.vinjs)
.endc
.end
