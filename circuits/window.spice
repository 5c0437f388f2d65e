.subckt window vdd vss clk narrow vc above below

* threshold divider
* ten equal units so the taps are exact ratios at every corner, 2.2 megohm total
xrd1 vss d1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=30 $ divider unit
xrd2 d1 d2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=30 $ divider unit
xrd3 d2 tap30 vss sky130_fd_pr__res_xhigh_po w=0.35 l=30 $ divider unit
xrd4 tap30 tap40 vss sky130_fd_pr__res_xhigh_po w=0.35 l=30 $ divider unit
xrd5 tap40 d5 vss sky130_fd_pr__res_xhigh_po w=0.35 l=30 $ divider unit
xrd6 d5 tap60 vss sky130_fd_pr__res_xhigh_po w=0.35 l=30 $ divider unit
xrd7 tap60 tap70 vss sky130_fd_pr__res_xhigh_po w=0.35 l=30 $ divider unit
xrd8 tap70 d8 vss sky130_fd_pr__res_xhigh_po w=0.35 l=30 $ divider unit
xrd9 d8 d9 vss sky130_fd_pr__res_xhigh_po w=0.35 l=30 $ divider unit
xrd10 d9 vdd vss sky130_fd_pr__res_xhigh_po w=0.35 l=30 $ divider unit
cw_tap30 tap30 vss 2f $ wire
cw_tap40 tap40 vss 2f $ wire
cw_tap60 tap60 vss 2f $ wire
cw_tap70 tap70 vss 2f $ wire

* window select
xmsi narrow_b narrow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xmsip narrow_b narrow vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xmsh1 tap60 narrow high_ref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long l cuts off-state leakage
xmsh2 tap60 narrow_b high_ref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long l cuts off-state leakage
xmsh3 tap70 narrow_b high_ref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long l cuts off-state leakage
xmsh4 tap70 narrow high_ref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long l cuts off-state leakage
xmsl1 tap40 narrow low_ref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long l cuts off-state leakage
xmsl2 tap40 narrow_b low_ref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long l cuts off-state leakage
xmsl3 tap30 narrow_b low_ref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long l cuts off-state leakage
xmsl4 tap30 narrow low_ref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long l cuts off-state leakage
cw_narrow_b narrow_b vss 2f $ wire
cw_high_ref high_ref vss 3f $ wire
cw_low_ref low_ref vss 3f $ wire

* preamp bias
* about 0.2 uA through 6 megohm into the nfet diode
xrb1 vdd b1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=120 $ bias unit
xrb2 b1 b2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=120 $ bias unit
xrb3 b2 b3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=120 $ bias unit
xrb4 b3 b4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=120 $ bias unit
xrb5 b4 b5 vss sky130_fd_pr__res_xhigh_po w=0.35 l=120 $ bias unit
xrb6 b5 b6 vss sky130_fd_pr__res_xhigh_po w=0.35 l=120 $ bias unit
xrb7 b6 nbias vss sky130_fd_pr__res_xhigh_po w=0.35 l=120 $ bias unit
xmbiasn nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long l for mirror accuracy
xmbiasm pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the diode
xmbiasp pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long l for mirror accuracy
cw_pbias pbias vss 3f $ wire
cw_nbias nbias vss 3f $ wire

* upper preamp, nfet pair for the high thresholds
xmut1 up_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two copies of the bias diode
xmut2 up_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two copies of the bias diode
xmuv pre_up_vc vc up_tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak inversion gm, small cgd
xmur pre_up_ref high_ref up_tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak inversion gm, small cgd
xrulv1 vdd ulv vss sky130_fd_pr__res_xhigh_po w=0.35 l=120 $ 1.8 megohm, gain near five
xrulv2 ulv pre_up_vc vss sky130_fd_pr__res_xhigh_po w=0.35 l=120 $ 1.8 megohm, gain near five
xrulr1 vdd ulr vss sky130_fd_pr__res_xhigh_po w=0.35 l=120 $ 1.8 megohm, gain near five
xrulr2 ulr pre_up_ref vss sky130_fd_pr__res_xhigh_po w=0.35 l=120 $ 1.8 megohm, gain near five
cw_up_tail up_tail vss 2f $ wire
cw_pre_up_vc pre_up_vc vss 2f $ wire
cw_pre_up_ref pre_up_ref vss 2f $ wire

* upper latch, evaluates while clk is high
xmuct up_s clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch tail
xmuir up_xr pre_up_ref up_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, less kick into the preamp
xmuiv up_xv pre_up_vc up_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, less kick into the preamp
xmunr up_set_n up_reset_n up_xr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum cross pair
xmunv up_reset_n up_set_n up_xv vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum cross pair
xmupr up_set_n up_reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum cross pair
xmupv up_reset_n up_set_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum cross pair
xmuqr up_set_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum precharge
xmuqv up_reset_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum precharge
xmuxr up_xr clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum precharge
xmuxv up_xv clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum precharge
cw_up_s up_s vss 1f $ wire
cw_up_xr up_xr vss 1f $ wire
cw_up_xv up_xv vss 1f $ wire
cw_up_set_n up_set_n vss 2f $ wire
cw_up_reset_n up_reset_n vss 2f $ wire

* above latch
* buffer both latch outputs so the set-reset pair loads them the same in either state
xmuan up_set up_set_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xmuap up_set up_set_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xmubn up_reset up_reset_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xmubp up_reset up_reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xman1 above_n up_set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum nor
xman2 above_n above vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum nor
xmap1 ap1 up_set vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the series stack
xmap2 above_n above ap1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the series stack
xman3 above up_reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum nor
xman4 above above_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum nor
xmap3 ap3 up_reset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the series stack
xmap4 above above_n ap3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the series stack
cw_up_set up_set vss 1f $ wire
cw_up_reset up_reset vss 1f $ wire
cw_above_n above_n vss 2f $ wire

* clock inverter for the lower latch
xmci clk_b clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xmcip clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for equal edges
cw_clk_b clk_b vss 2f $ wire

* lower preamp, pfet pair for the low thresholds
xmdt1 dn_tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two copies of the bias diode
xmdt2 dn_tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two copies of the bias diode
xmdv pre_dn_vc vc dn_tail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt for headroom at low vdd
xmdr pre_dn_ref low_ref dn_tail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt for headroom at low vdd
xrdlv1 pre_dn_vc dlv vss sky130_fd_pr__res_xhigh_po w=0.35 l=120 $ 1.8 megohm, gain near five
xrdlv2 dlv vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=120 $ 1.8 megohm, gain near five
xrdlr1 pre_dn_ref dlr vss sky130_fd_pr__res_xhigh_po w=0.35 l=120 $ 1.8 megohm, gain near five
xrdlr2 dlr vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=120 $ 1.8 megohm, gain near five
cw_dn_tail dn_tail vss 2f $ wire
cw_pre_dn_vc pre_dn_vc vss 2f $ wire
cw_pre_dn_ref pre_dn_ref vss 2f $ wire

* lower latch, pfet type for inputs near 0.3 v, evaluates while clk_b is low
xmdct dn_s clk_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, minimum l of the lvt bins
xmdir dn_xr pre_dn_ref dn_s vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt, inputs sit near 0.3 v
xmdiv dn_xv pre_dn_vc dn_s vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt, inputs sit near 0.3 v
xmdpr dn_set dn_reset dn_xr vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt for regeneration near 0.8 v
xmdpv dn_reset dn_set dn_xv vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt for regeneration near 0.8 v
xmdnr dn_set dn_reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum cross pair
xmdnv dn_reset dn_set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum cross pair
xmdqr dn_set clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum reset
xmdqv dn_reset clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum reset
xmdxr dn_xr clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum reset
xmdxv dn_xv clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum reset
cw_dn_s dn_s vss 1f $ wire
cw_dn_xr dn_xr vss 1f $ wire
cw_dn_xv dn_xv vss 1f $ wire
cw_dn_set dn_set vss 2f $ wire
cw_dn_reset dn_reset vss 2f $ wire

* below latch
xmdan dn_set_n dn_set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xmdap dn_set_n dn_set vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xmdbn dn_reset_n dn_reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xmdbp dn_reset_n dn_reset vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xmbn1 below dn_set_n bn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum nand
xmbn2 bn1 below_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum nand
xmbp1 below dn_set_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum nand
xmbp2 below below_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum nand
xmbn3 below_n dn_reset_n bn3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum nand
xmbn4 bn3 below vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum nand
xmbp3 below_n dn_reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum nand
xmbp4 below_n below vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum nand
cw_dn_set_n dn_set_n vss 1f $ wire
cw_dn_reset_n dn_reset_n vss 1f $ wire
cw_below_n below_n vss 2f $ wire

.ends
