.subckt comparator vdd vss en park parklow sample iref icnv vc
vref iref vss 0.7
vcnv icnv vss 0.7
bnet vss cc i = i(vref) - i(vcnv)
cc cc vss 1.9p
shold cc vc sample vss closed
chold vc vss 0.2p
bparkmid mid vss v = 0.5*v(vdd)
bhold hold vss v = ((v(park) > 0.5*v(vdd)) + (v(en) < 0.5*v(vdd)) > 0) * v(vdd)
spark1 cc mid hold vss closed
spark2 vc mid hold vss closed
.model closed sw(vt=0.9 vh=0.1 ron=1k roff=1e12)
.ends
