.subckt window vdd vss clk narrow vc above below
bhigh high vss v = (0.70 - 0.10*(v(narrow) > 0.5*v(vdd)))*v(vdd)
blow low vss v = (0.30 + 0.10*(v(narrow) > 0.5*v(vdd)))*v(vdd)
babove above vss v = v(vdd)*(v(vc) > v(high))
bbelow below vss v = v(vdd)*(v(vc) < v(low))
.ends
