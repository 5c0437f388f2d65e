.subckt bias vdd vss en trim0 trim1 trim2 trim3 trim4 trim5 trim6 vr iref
bcode code vss v = (v(trim0) + 2*v(trim1) + 4*v(trim2) + 8*v(trim3) + 16*v(trim4) + 32*v(trim5) + 64*v(trim6))/v(vdd)
bvr vr vss v = 0.278*v(vdd)
* iref leaves the block, so the source pushes current out of vdd into iref
biref vdd iref i = (v(en) > 0.5*v(vdd)) * (1 + 0.00495*(v(code) - 64)) * v(vr) / 100e3
.ends
