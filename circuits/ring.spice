.subckt ring vdd vss vc band0 band1 out

* vc to current, a native follower and an lvt follower each over a poly resistor
xnv1 vbp vc vsn vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ native, vsn follows vc from 0.1 v up; the kit bins l = 0.8 only at w = 0.42, so 38 in parallel keep the curve of w = 16
xnv2 vbp vc vsn vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xnv1
xnv3 vbp vc vsn vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xnv1
xnv4 vbp vc vsn vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xnv1
xnv5 vbp vc vsn vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xnv1
xnv6 vbp vc vsn vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xnv1
xnv7 vbp vc vsn vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xnv1
xnv8 vbp vc vsn vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xnv1
xnv9 vbp vc vsn vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xnv1
xnv10 vbp vc vsn vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xnv1
xnv11 vbp vc vsn vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xnv1
xnv12 vbp vc vsn vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xnv1
xnv13 vbp vc vsn vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xnv1
xnv14 vbp vc vsn vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xnv1
xnv15 vbp vc vsn vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xnv1
xnv16 vbp vc vsn vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xnv1
xnv17 vbp vc vsn vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xnv1
xnv18 vbp vc vsn vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xnv1
xnv19 vbp vc vsn vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xnv1
xnv20 vbp vc vsn vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xnv1
xnv21 vbp vc vsn vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xnv1
xnv22 vbp vc vsn vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xnv1
xnv23 vbp vc vsn vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xnv1
xnv24 vbp vc vsn vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xnv1
xnv25 vbp vc vsn vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xnv1
xnv26 vbp vc vsn vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xnv1
xnv27 vbp vc vsn vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xnv1
xnv28 vbp vc vsn vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xnv1
xnv29 vbp vc vsn vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xnv1
xnv30 vbp vc vsn vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xnv1
xnv31 vbp vc vsn vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xnv1
xnv32 vbp vc vsn vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xnv1
xnv33 vbp vc vsn vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xnv1
xnv34 vbp vc vsn vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xnv1
xnv35 vbp vc vsn vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xnv1
xnv36 vbp vc vsn vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xnv1
xnv37 vbp vc vsn vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xnv1
xnv38 vbp vc vsn vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xnv1
xrn vsn vss vss sky130_fd_pr__res_high_po w=0.35 l=98 $ sets the native share, about 5 ua at lock
xnl vbp vc vsl vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ lvt share, its falling vgs hot offsets the slower ring
xrl vsl vss vss sky130_fd_pr__res_high_po w=0.35 l=49 $ sets the lvt share, steeper in vc than the native
xrf vbp vsn vss sky130_fd_pr__res_xhigh_po w=0.35 l=10 $ floor while the native is off, runs the ring at vc = 0
cw_vsn vsn vss 2f $ wire
cw_vsl vsl vss 2f $ wire

* pfet mirror, every copy one unit of the diode's two
xpd1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, lvt leaves the followers' drains room at 1.71 v
xpd2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xpd1
cw_vbp vbp vss 3f $ wire

* ring supply, three units always on
xpc1 vr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xpd1, l = 1 keeps the copy flat over vdd
xpc2 vr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xpc1
xpc3 vr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xpc1
cw_vr vr vss 6f $ wire, rail along the ring

* band switch drive
xpb0 band0b band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, min size
xnb0 band0b band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, min size
xpb1 band1b band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, min size
xnb1 band1b band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, min size
cw_band0b band0b vss 2f $ wire
cw_band1b band1b vss 2f $ wire

* band0 adds one unit, band1 two
xpa1 ta1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xpd1
xsa1 vr band0b ta1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, drops little against the copy
xpe1 te1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xpd1
xse1 vr band1b te1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xsa1
xpe2 te2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xpd1
xse2 vr band1b te2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xsa1

* stage 1
xp1 n1 n7 vr vr sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ min l of the lvt pfet, the rail has no headroom for more at ss
xn1 n1 n7 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ twice min l for flicker, lvt runs on the low rail
cw_n1 n1 vss 4f $ wire

* stage 2
xp2 n2 n1 vr vr sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as stage 1
xn2 n2 n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as stage 1
cw_n2 n2 vss 4f $ wire

* stage 3
xp3 n3 n2 vr vr sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as stage 1
xn3 n3 n2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as stage 1
cw_n3 n3 vss 4f $ wire

* stage 4
xp4 n4 n3 vr vr sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as stage 1
xn4 n4 n3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as stage 1
cw_n4 n4 vss 4f $ wire

* stage 5
xp5 n5 n4 vr vr sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as stage 1
xn5 n5 n4 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as stage 1
cw_n5 n5 vss 4f $ wire

* stage 6
xp6 n6 n5 vr vr sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as stage 1
xn6 n6 n5 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as stage 1
cw_n6 n6 vss 4f $ wire

* stage 7
xp7 n7 n6 vr vr sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as stage 1
xn7 n7 n6 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as stage 1
cw_n7 n7 vss 5f $ wire, long return to stage 1

* output, rail swing to vdd swing
xpr n8 n7 vr vr sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the stages, keeps the shifter's miller charge off n7
xnr n8 n7 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ min l, fast edge into xns
xns o1 n8 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ min l, sinks the pull-up with the low rail on its gate
xpu1 o1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xpd1, pull-up tracks the ring current
xpu2 o1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xpd1
xpo1 ob o1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min size
xno1 ob o1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size
xpo2 out ob vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ min l, full swing into div2
xno2 out ob vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min l, full swing into div2
cw_n8 n8 vss 1f $ wire
cw_o1 o1 vss 1f $ wire
cw_ob ob vss 1f $ wire

.ends
