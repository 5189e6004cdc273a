known two-pole loop for the double-injection measurement
g1 p 0 b 0 1m
r1 p 0 100k
c1 p 0 1.5915n
e1 q 0 p 0 1
ro q a 10k
vinj b a dc 0 ac 0
iinj 0 b dc 0 ac 0
rb b 0 10k
cb b 0 636.6p
.control
alter @vinj[acmag] = 1
ac dec 50 10 10meg
wrdata tian_v.txt v(a) v(b) i(vinj)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 50 10 10meg
wrdata tian_i.txt v(a) v(b) i(vinj)
.endc
.end
