.subckt converter vdd vss vr ph1 ph1b ph2 ph2b start icnv
* node x held at vr by an ideal source; its current, filtered, leaves at icnv
vhold x0 vss 0
ehold x vsense vr vss 1
vsense vsense x0 0
s1 x top ph1 vss closed
s2 top vss ph2 vss closed
cs top vss 0.973p
bfilter vss f i = -i(vsense)
rfilter f vss 1
cfilter f vss 80n
bcopy vdd icnv i = v(f)
.model closed sw(vt=0.9 vh=0.1 ron=100 roff=1e12)
.ends
