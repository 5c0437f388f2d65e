.subckt nonoverlap vdd vss clk ph1 ph1b ph2 ph2b sample

* input inverter
xmn_clk clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, light load
xmp_clk clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n for balanced edges

* late clock, about 6 ns
* a poly resistor into the receiver's gate does this in one stage, which costs
* less area and power than a chain of minimum inverters
xr_late clkb ramp vss sky130_fd_pr__res_xhigh_po w=0.35 l=5.9 $ with the receiver gate and its wire sets the 6 ns
xmn_ramp ramp_out ramp vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=2 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ long l, its gate is the delay cap and limits crowbar current, wide to drive its wire
xmp_ramp ramp_out ramp vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=2 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ long l, its gate is the delay cap and limits crowbar current, wide to drive its wire
xmn_lateb lateb ramp_out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, restores the slow edge
xmp_lateb lateb ramp_out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n for balanced edges
xmn_late late lateb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xmp_late late lateb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n for balanced edges

* phase 1 nor (late high and guard2 low)
xmp_raw1a raw1_mid lateb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair, 3x n
xmp_raw1b raw1 guard2 raw1_mid vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ late input next to the output
xmn_raw1a raw1 lateb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xmn_raw1b raw1 guard2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min

* phase 2 nor (late low and guard1 low)
xmp_raw2a raw2_mid late vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair, 3x n
xmp_raw2b raw2 guard1 raw2_mid vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ late input next to the output
xmn_raw2a raw2 late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xmn_raw2b raw2 guard1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min

* phase 1 drivers
* ph1b takes one weak stage from raw1 and ph1 two stages, sized so both cross
* vdd/2 within 30 ps at every corner
xmn_pre1 pre1 raw1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ strong predriver keeps ph1 level with ph1b
xmp_pre1 pre1 raw1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x n
xmn_ph1 ph1 pre1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 10 ff switch load
xmp_ph1 ph1 pre1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x n
xmn_ph1b ph1b raw1 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ weaker than ph1, matches the predriver delay
xmp_ph1b ph1b raw1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ weaker than ph1, matches the predriver delay

* phase 2 drivers
xmn_pre2 pre2 raw2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ strong predriver keeps ph2 level with ph2b
xmp_pre2 pre2 raw2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x n
xmn_ph2 ph2 pre2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 10 ff switch load
xmp_ph2 ph2 pre2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x n
xmn_ph2b ph2b raw2 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ weaker than ph2, matches the predriver delay
xmp_ph2b ph2b raw2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ weaker than ph2, matches the predriver delay

* gap delays
xr_gap1 ph1b gap1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=4.95 $ with the receiver gate and its wire sets the 1.5 ns gap
xmn_gap1 guard1 gap1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l=1 gate is the gap cap
xmp_gap1 guard1 gap1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ l=1 gate is the gap cap
xr_gap2 ph2b gap2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=4.95 $ with the receiver gate and its wire sets the 1.5 ns gap
xmn_gap2 guard2 gap2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l=1 gate is the gap cap
xmp_gap2 guard2 gap2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ l=1 gate is the gap cap

* sample (clk high and ph2 still high)
xmp_samplea sample_mid clkb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair into 5 ff
xmp_sampleb sample ph2b sample_mid vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair into 5 ff
xmn_samplea sample clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xmn_sampleb sample ph2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min

.ends
