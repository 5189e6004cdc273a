* strongarm comparator with nand sr latch

.subckt vibsig_comp vdd vss clk inp inn q qb

* tail
* the long foot slows the evaluation to keep the kick into x2, and so the offset, small.
* The short device on top keeps the stack from leaking while clk is low.
xtail tail clk foot vss sg13_lv_nmos w=0.15u l=0.13u
xfoot foot clk vss vss sg13_lv_nmos w=0.15u l=2u

* input pair
xinp dp inp tail vss sg13_lv_nmos w=1u l=0.25u ; about 11 mV offset sigma against a small kick
xinn dn inn tail vss sg13_lv_nmos w=1u l=0.25u

* regeneration, setb falls when inp is above inn
xnsetb setb resetb dp vss sg13_lv_nmos w=1u l=0.13u
xnresetb resetb setb dn vss sg13_lv_nmos w=1u l=0.13u
xpsetb setb resetb vdd vdd sg13_lv_pmos w=1u l=0.13u
xpresetb resetb setb vdd vdd sg13_lv_pmos w=1u l=0.13u

* precharge while clk is low
xrsetb setb clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xrresetb resetb clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xrdp dp clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xrdn dn clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* nand sr latch, holds q while clk is low
* setb and resetb drive the bottom of each nmos stack, whose channel is the same whatever
* the state of q, so the latch loads both sides alike and adds no memory to the decision
xqp1 q setb vdd vdd sg13_lv_pmos w=0.15u l=0.5u ; long pmos and short nmos leak least here
xqp2 q qb vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xqn1 q qb qs vss sg13_lv_nmos w=0.15u l=0.13u
xqn2 qs setb vss vss sg13_lv_nmos w=0.15u l=0.13u
xqbp1 qb resetb vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xqbp2 qb q vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xqbn1 qb q qbs vss sg13_lv_nmos w=0.15u l=0.13u
xqbn2 qbs resetb vss vss sg13_lv_nmos w=0.15u l=0.13u

.ends vibsig_comp
