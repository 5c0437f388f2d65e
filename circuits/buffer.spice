.subckt buffer vdd vss in out
* stage 1, small to keep div2's load light
xp1 n1 in vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ p/n 2.4 for equal edges
xn1 n1 in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size, about 2 fF on div2
cw_n1 n1 vss 1f $ wire

* stage 2
xp2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ taper 2.4
xn2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ taper 2.4
cw_n2 n2 vss 1f $ wire

* stage 3
xp3 n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=6.4 l=0.15 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ taper 2.7
xn3 n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ taper 2.7
cw_n3 n3 vss 1f $ wire

* pin driver, about 0.1 ns edges into 200 fF
xp4 out n3 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ taper 2.5 into the pin
xn4 out n3 vss vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58 $ taper 2.5 into the pin
cw_out out vss 5f $ wire to the pad
.ends
