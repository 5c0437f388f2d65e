.subckt ring vdd vss vc band0 band1 out

* vc to the pfet starving gates
xnm vbp vc vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as the stage leg, sets the pfet copy
xpm vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ short l keeps vbp fast at low vc
cw_vbp vbp vss 3f $ wire

* band switch drive
xpb0 band0b band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, min size
xnb0 band0b band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, min size
xpb1 band1b band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, min size
xnb1 band1b band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, min size
cw_band0b band0b vss 3f $ wire
cw_band1b band1b vss 3f $ wire

* stage 1
xpi1 n1 n7 pv1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min l for the top band at ss, 2x n
xni1 n1 n7 nv1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min l for the top band at ss
xnc1 nv1 vc vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt keeps gain at 0.4 vdd at ss, long l for flicker
xpc1 pv1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of pm
xrn1 nv1 vss sky130_fd_pr__res_generic_po w=0.35 l=214.2 $ always on, runs the ring at vc = 0
xrp1 vdd pv1 sky130_fd_pr__res_generic_po w=0.35 l=214.2 $ always on, runs the ring at vc = 0
xnsa1 nv1 band0 nta1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, small against the leg
xrna1 nta1 vss sky130_fd_pr__res_generic_po w=0.35 l=691 $ band0 leg
xpsa1 pv1 band0b pta1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ switch, small against the leg
xrpa1 vdd pta1 sky130_fd_pr__res_generic_po w=0.35 l=691 $ band0 leg
xnsb1 nv1 band1 ntb1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, small against the leg
xncb1 ntb1 vc vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2.37 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ band1 share of the vc gain
xrnb1 ntb1 vss sky130_fd_pr__res_generic_po w=0.35 l=375.8 $ band1 leg
xpsb1 pv1 band1b ptb1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ switch, small against the leg
xrpb1 vdd ptb1 sky130_fd_pr__res_generic_po w=0.35 l=375.8 $ band1 leg
cw_n1 n1 vss 2f $ wire
cw_nv1 nv1 vss 2f $ wire
cw_pv1 pv1 vss 2f $ wire

* stage 2
xpi2 n2 n1 pv2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as stage 1
xni2 n2 n1 nv2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1
xnc2 nv2 vc vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1
xpc2 pv2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1
xrn2 nv2 vss sky130_fd_pr__res_generic_po w=0.35 l=214.2 $ as stage 1
xrp2 vdd pv2 sky130_fd_pr__res_generic_po w=0.35 l=214.2 $ as stage 1
xnsa2 nv2 band0 nta2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1
xrna2 nta2 vss sky130_fd_pr__res_generic_po w=0.35 l=691 $ as stage 1
xpsa2 pv2 band0b pta2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as stage 1
xrpa2 vdd pta2 sky130_fd_pr__res_generic_po w=0.35 l=691 $ as stage 1
xnsb2 nv2 band1 ntb2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1
xncb2 ntb2 vc vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2.37 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1
xrnb2 ntb2 vss sky130_fd_pr__res_generic_po w=0.35 l=375.8 $ as stage 1
xpsb2 pv2 band1b ptb2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as stage 1
xrpb2 vdd ptb2 sky130_fd_pr__res_generic_po w=0.35 l=375.8 $ as stage 1
cw_n2 n2 vss 2f $ wire
cw_nv2 nv2 vss 2f $ wire
cw_pv2 pv2 vss 2f $ wire

* stage 3
xpi3 n3 n2 pv3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as stage 1
xni3 n3 n2 nv3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1
xnc3 nv3 vc vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1
xpc3 pv3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1
xrn3 nv3 vss sky130_fd_pr__res_generic_po w=0.35 l=214.2 $ as stage 1
xrp3 vdd pv3 sky130_fd_pr__res_generic_po w=0.35 l=214.2 $ as stage 1
xnsa3 nv3 band0 nta3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1
xrna3 nta3 vss sky130_fd_pr__res_generic_po w=0.35 l=691 $ as stage 1
xpsa3 pv3 band0b pta3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as stage 1
xrpa3 vdd pta3 sky130_fd_pr__res_generic_po w=0.35 l=691 $ as stage 1
xnsb3 nv3 band1 ntb3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1
xncb3 ntb3 vc vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2.37 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1
xrnb3 ntb3 vss sky130_fd_pr__res_generic_po w=0.35 l=375.8 $ as stage 1
xpsb3 pv3 band1b ptb3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as stage 1
xrpb3 vdd ptb3 sky130_fd_pr__res_generic_po w=0.35 l=375.8 $ as stage 1
cw_n3 n3 vss 2f $ wire
cw_nv3 nv3 vss 2f $ wire
cw_pv3 pv3 vss 2f $ wire

* stage 4
xpi4 n4 n3 pv4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as stage 1
xni4 n4 n3 nv4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1
xnc4 nv4 vc vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1
xpc4 pv4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1
xrn4 nv4 vss sky130_fd_pr__res_generic_po w=0.35 l=214.2 $ as stage 1
xrp4 vdd pv4 sky130_fd_pr__res_generic_po w=0.35 l=214.2 $ as stage 1
xnsa4 nv4 band0 nta4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1
xrna4 nta4 vss sky130_fd_pr__res_generic_po w=0.35 l=691 $ as stage 1
xpsa4 pv4 band0b pta4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as stage 1
xrpa4 vdd pta4 sky130_fd_pr__res_generic_po w=0.35 l=691 $ as stage 1
xnsb4 nv4 band1 ntb4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1
xncb4 ntb4 vc vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2.37 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1
xrnb4 ntb4 vss sky130_fd_pr__res_generic_po w=0.35 l=375.8 $ as stage 1
xpsb4 pv4 band1b ptb4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as stage 1
xrpb4 vdd ptb4 sky130_fd_pr__res_generic_po w=0.35 l=375.8 $ as stage 1
cw_n4 n4 vss 2f $ wire
cw_nv4 nv4 vss 2f $ wire
cw_pv4 pv4 vss 2f $ wire

* stage 5
xpi5 n5 n4 pv5 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as stage 1
xni5 n5 n4 nv5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1
xnc5 nv5 vc vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1
xpc5 pv5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1
xrn5 nv5 vss sky130_fd_pr__res_generic_po w=0.35 l=214.2 $ as stage 1
xrp5 vdd pv5 sky130_fd_pr__res_generic_po w=0.35 l=214.2 $ as stage 1
xnsa5 nv5 band0 nta5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1
xrna5 nta5 vss sky130_fd_pr__res_generic_po w=0.35 l=691 $ as stage 1
xpsa5 pv5 band0b pta5 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as stage 1
xrpa5 vdd pta5 sky130_fd_pr__res_generic_po w=0.35 l=691 $ as stage 1
xnsb5 nv5 band1 ntb5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1
xncb5 ntb5 vc vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2.37 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1
xrnb5 ntb5 vss sky130_fd_pr__res_generic_po w=0.35 l=375.8 $ as stage 1
xpsb5 pv5 band1b ptb5 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as stage 1
xrpb5 vdd ptb5 sky130_fd_pr__res_generic_po w=0.35 l=375.8 $ as stage 1
cw_n5 n5 vss 2f $ wire
cw_nv5 nv5 vss 2f $ wire
cw_pv5 pv5 vss 2f $ wire

* stage 6
xpi6 n6 n5 pv6 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as stage 1
xni6 n6 n5 nv6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1
xnc6 nv6 vc vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1
xpc6 pv6 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1
xrn6 nv6 vss sky130_fd_pr__res_generic_po w=0.35 l=214.2 $ as stage 1
xrp6 vdd pv6 sky130_fd_pr__res_generic_po w=0.35 l=214.2 $ as stage 1
xnsa6 nv6 band0 nta6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1
xrna6 nta6 vss sky130_fd_pr__res_generic_po w=0.35 l=691 $ as stage 1
xpsa6 pv6 band0b pta6 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as stage 1
xrpa6 vdd pta6 sky130_fd_pr__res_generic_po w=0.35 l=691 $ as stage 1
xnsb6 nv6 band1 ntb6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1
xncb6 ntb6 vc vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2.37 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1
xrnb6 ntb6 vss sky130_fd_pr__res_generic_po w=0.35 l=375.8 $ as stage 1
xpsb6 pv6 band1b ptb6 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as stage 1
xrpb6 vdd ptb6 sky130_fd_pr__res_generic_po w=0.35 l=375.8 $ as stage 1
cw_n6 n6 vss 2f $ wire
cw_nv6 nv6 vss 2f $ wire
cw_pv6 pv6 vss 2f $ wire

* stage 7
xpi7 n7 n6 pv7 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as stage 1
xni7 n7 n6 nv7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1
xnc7 nv7 vc vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1
xpc7 pv7 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1
xrn7 nv7 vss sky130_fd_pr__res_generic_po w=0.35 l=214.2 $ as stage 1
xrp7 vdd pv7 sky130_fd_pr__res_generic_po w=0.35 l=214.2 $ as stage 1
xnsa7 nv7 band0 nta7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1
xrna7 nta7 vss sky130_fd_pr__res_generic_po w=0.35 l=691 $ as stage 1
xpsa7 pv7 band0b pta7 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as stage 1
xrpa7 vdd pta7 sky130_fd_pr__res_generic_po w=0.35 l=691 $ as stage 1
xnsb7 nv7 band1 ntb7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1
xncb7 ntb7 vc vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2.37 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1
xrnb7 ntb7 vss sky130_fd_pr__res_generic_po w=0.35 l=375.8 $ as stage 1
xpsb7 pv7 band1b ptb7 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as stage 1
xrpb7 vdd ptb7 sky130_fd_pr__res_generic_po w=0.35 l=375.8 $ as stage 1
cw_n7 n7 vss 5f $ wire, long return to stage 1
cw_nv7 nv7 vss 2f $ wire
cw_pv7 pv7 vss 2f $ wire

* output buffer, unstarved
xpo1 ob n7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min size, light load on the ring
xno1 ob n7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size, light load on the ring
xpo2 out ob vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ min l, full swing into div2
xno2 out ob vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min l, full swing into div2
cw_ob ob vss 1f $ wire

.ends
