known loop for the int2_level measurement
* an amplifier of 1 mS into 1 MOhm and 159.15 pF drives l through 1 kOhm and 31.83 pF, and m is
* 1/1.4 of l. fb high raises the gain by 2.5, or fb low does with swap = 1.
.param gm=1m swap=0

vdd vdd 0 1.2
vcm vcm 0 0.45
vexc vcm plus dc 0 ac 1
vfb fbsrc 0 1.2
rfb fbsrc fb 1k
xdut vdd plus fb known

* the replica pair at 1.1 (rppd) and 0.75 (rhigh) of their design values
vrl rltop 0 0.1
rrl rltop 0 198k
vrh rhtop 0 0.1
rrh rhtop 0 337.5k

.subckt known vdd ref fb
g1 0 n1 ref m {gm}
r1 n1 0 1meg
c1 n1 0 159.15p
bdrive drive 0 v = v(n1) * (1 + 1.5 * (swap * (1.2 - v(fb)) + (1 - swap) * v(fb)) / 1.2)
rout drive l 1k
cl l 0 31.83p
em m 0 l 0 {1 / 1.4}
.ends known

* the control section of benches/int2_level.sp and .end follow
