.subckt buffer vdd vss in out
bout out vss v = v(in)
.ends
