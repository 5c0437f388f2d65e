.subckt comparator vdd vss en park parklow sample iref icnv vc

* nfet cascode bias
* the foot resistor copies the supply ratio of the top one, so the mirror drains sit near 0.3 v at every corner
xrbn vdd vbn vss sky130_fd_pr__res_xhigh_po w=0.35 l=111 $ about 1 ua from vdd
xmbn vbn vbn nfoot_bias vss sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ cascode replica at 1 ua
xrfn nfoot_bias vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=46 $ 0.33 v at 1 ua
* holds vbn high while en is low, because 1 ua alone takes over 1 us to charge the cascode gates
xmkick vbn en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, the diode holds vbn near 1.2 v
cw_vbn vbn vss 3f $ wire
cw_nfoot_bias nfoot_bias vss 1f $ wire

* pfet cascode bias
xrfp vdd pfoot_bias vss sky130_fd_pr__res_xhigh_po w=0.35 l=48 $ 0.34 v at 1 ua, so the degenerated pfets keep about 0.25 v across them
xmbp vbp vbp pfoot_bias vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ cascode replica at 1 ua
xrbp vbp vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=49 $ about 1 ua from vbp
cw_vbp vbp vss 3f $ wire
cw_pfoot_bias pfoot_bias vss 1f $ wire

* iref input diode
* every mirror device is degenerated, because its own noise then falls by (1 + gm r) squared
* and what is left tends to 4kT/r of a poly resistor, with no flicker
xmnr ref_foot iref ref_source vss sky130_fd_pr__nfet_01v8_lvt w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ lvt and wide, so with 0.13 v of degeneration iref stays under 0.69 v slow and cold
xrnr ref_source vss vss sky130_fd_pr__res_high_po w=1 l=80 $ 27k, positive tc, so less drop when cold
xmcr iref vbn ref_foot vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ long, wide cascode for gain
cw_ref_foot ref_foot vss 2f $ wire
cw_ref_source ref_source vss 3f $ wire

* iref copy into the pfet diode
xmnc copy_foot iref copy_source vss sky130_fd_pr__nfet_01v8_lvt w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ as input diode
xrnc copy_source vss vss sky130_fd_pr__res_high_po w=1 l=80 $ as input
xmcc pgate vbn copy_foot vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ as input cascode
cw_copy_foot copy_foot vss 2f $ wire
cw_copy_source copy_source vss 3f $ wire

* pfet diode
* the degeneration is light here, because the pfets keep only about 0.25 v of drain voltage under the window top
xmpd pdiode_foot pgate pdiode_source vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ regular vt keeps its ro at 0.25 v, w/l=16 keeps pgate clear of the copy cascode slow and cold, l=2 keeps pgate light
xrpd vdd pdiode_source vss sky130_fd_pr__res_high_po w=1 l=27 $ 9.5k, 0.05 v
xmpdc pgate vbp pdiode_foot vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ wide cascode for gain
cw_pgate pgate vss 5f $ wire
cw_pdiode_foot pdiode_foot vss 2f $ wire
cw_pdiode_source pdiode_source vss 2f $ wire

* iref source into cc
xmps source_foot pgate psource_source vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ as pfet diode
xrps vdd psource_source vss sky130_fd_pr__res_high_po w=1 l=27 $ as pfet diode
xmpsc source_out vbp source_foot vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ as diode cascode
cw_source_foot source_foot vss 2f $ wire
cw_psource_source psource_source vss 2f $ wire
cw_source_out source_out vss 2f $ wire

* icnv input diode
* its gate area sets the pole inside the loop, so l stays at 1
xmnv cnv_foot icnv cnv_source vss sky130_fd_pr__nfet_01v8_lvt w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ as iref diode, the converter's output cascode must reach icnv slow and cold
xrnv cnv_source vss vss sky130_fd_pr__res_high_po w=1 l=80 $ as iref diode
xmcv icnv vbn cnv_foot vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ as iref cascode
cw_cnv_foot cnv_foot vss 2f $ wire
cw_cnv_source cnv_source vss 3f $ wire

* icnv sink from cc
xmns sink_foot icnv sink_source vss sky130_fd_pr__nfet_01v8_lvt w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ as icnv diode
xrns sink_source vss vss sky130_fd_pr__res_high_po w=1 l=80 $ as icnv diode
xmnsc sink_out vbn sink_foot vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ as icnv cascode
cw_sink_foot sink_foot vss 2f $ wire
cw_sink_source sink_source vss 3f $ wire
cw_sink_out sink_out vss 2f $ wire

* output switches, open while parked
* they sit in series with the cascode outputs, where their resistance costs nothing
* while parked both outputs are steered to a rail, so the cascode sources hold their voltage and little charge moves at release
xmdsn source_out parked vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long l against hot leakage, as wide as the pfet to cancel release charge
xmdsp sink_out run vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long l against hot leakage, wide for 5 ua at ss
xmosn source_out run cc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min switch
xmosp source_out parked cc vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, low drop at the window top
xmoin sink_out run cc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min switch
xmoip sink_out parked cc vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as source switch

* integrating capacitor
xcc cc vss sky130_fd_pr__cap_mim_m3_1 w=33.6 l=33.6 $ 2.3 pf keeps the overshoot under 6% where kvco is steepest, at ff and -40 c
cw_cc cc vss 5f $ wire

* mode and switch control
xmip parkb park vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min logic
xmipp parkb park vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for equal edges
xmna1 parked en nand_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min logic
xmna2 nand_mid parkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min logic
xmnap1 parked en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min logic
xmnap2 parked parkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min logic
xmir run parked vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min logic
xmirp run parked vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for equal edges
xmno1 closeb sample vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min logic
xmno2 closeb parked vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min logic
xmnop1 nor_mid sample vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, wider
xmnop2 closeb parked nor_mid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, wider
xmic close closeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min logic
xmicp close closeb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for equal edges
cw_parkb parkb vss 1f $ wire
cw_nand_mid nand_mid vss 0.5f $ wire
cw_parked parked vss 3f $ wire
cw_run run vss 3f $ wire
cw_nor_mid nor_mid vss 0.5f $ wire
cw_closeb closeb vss 2f $ wire
cw_close close vss 2f $ wire

* low park select, park and parklow both high
xmla1 lowb park low_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min logic
xmla2 low_mid parklow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min logic
xmlap1 lowb park vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min logic
xmlap2 lowb parklow vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min logic
xmil low lowb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min logic
xmilp low lowb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for equal edges
cw_low_mid low_mid vss 0.5f $ wire
cw_lowb lowb vss 1f $ wire
cw_low low vss 1f $ wire

* track and hold
xmtn cc close vc vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ lvt so mid-window conducts, width for 5 ns settling
xmtp cc closeb vc vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ lvt, the 1.8 v pfet leaves a dead zone mid-window at ss and -40 c
* half-size dummies take back the charge that the switch releases into vc
* the nfet dummy is driven one inverter after the switch, so it turns on only once the switch is off
xmdmn vc dummy_gate vc vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ half the switch
xmdmp vc close vc vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ under half, since the pfet opens first and shares its charge with cc
xmidn dummy_gate close vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min logic
xmidp dummy_gate close vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for equal edges
cw_dummy_gate dummy_gate vss 1f $ wire
xch vc vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 0.2 pf, a twelfth of cc
cw_vc vc vss 3f $ wire

* park divider, on only while parked
* switched at the bottom alone, so mid rests at vdd in run mode, where the
* replica pfet's drain junction to its own well at mid stays off
xrdt vdd mid vss sky130_fd_pr__res_xhigh_po w=0.35 l=5.048 $ 37k, 24 ua while parked, so the replicas' mismatch moves mid little; 3% short of the bottom, so the tap sits 0.0075 vdd high against the pull-down followers' excess
xrdb mid divider_foot vss sky130_fd_pr__res_xhigh_po w=0.35 l=5.2 $ as top
xmdn divider_foot parked vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide, its drop shifts mid
cw_mid mid vss 3f $ wire
cw_divider_foot divider_foot vss 1f $ wire

* low park level
* two more units across the bottom put mid at 0.4 vdd, the window's lower narrow tap
xrdl1 mid low_leg vss sky130_fd_pr__res_xhigh_po w=0.35 l=4.770 $ shortened with the top, so the low tap stays at 0.4 vdd
xrdl2 low_leg low_foot vss sky130_fd_pr__res_xhigh_po w=0.35 l=4.770 $ as xrdl1
xmdl low_foot low vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ half the bottom switch, in series with twice its resistance
cw_low_leg low_leg vss 1f $ wire
cw_low_foot low_foot vss 1f $ wire

* divider feet held at vdd in run mode
* behind their off switches they floated, and a dc sweep at ff found a false solution with them far above vdd
xmhf divider_foot parked vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min switch
xmhl low_foot parked vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min switch

* park buffer reference current
* left running at 1 ua, so the buffer starts within the park cycle
xmpr pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt for headroom, l=4 so the copy tracks, wide so the copies hold their current under a high gate_up
xrpk pbias nbias vss sky130_fd_pr__res_xhigh_po w=0.35 l=52 $ 1 ua reference
xmnb nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, so its copies stay saturated under a low gate_down
cw_pbias pbias vss 3f $ wire
cw_nbias nbias vss 3f $ wire

* park buffer level shift chain
xmps_up up_supply run vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide switch, small drop
xmpt1 gate_up pbias up_supply vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two copies of reference, to slew the follower gates within the park cycle
xmpt2 gate_up pbias up_supply vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two copies of reference
xmnd gate_up gate_up mid vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ replica of pull-up follower, w=3 keeps gate_up low enough for its copies, l=0.25 so its followers gain with drain voltage as the pull-down's do
* own nwell at mid removes the body effect that leaves no headroom
xmpdn gate_down gate_down mid mid sky130_fd_pr__pfet_01v8_lvt w=6 l=0.4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ replica of pull-down follower, short and wide so gate_down keeps 120 mv at 0.4 vdd and 47 mv at 0.35 vdd slow and cold
xmnbt1 gate_down nbias down_return vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two copies of reference, as the pfet copies
xmnbt2 gate_down nbias down_return vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two copies of reference
xmns_down down_return parked vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wide switch, small drop
xmku gate_up run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min clamp
xmkd gate_down parked vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min clamp
cw_up_supply up_supply vss 1f $ wire
cw_down_return down_return vss 1f $ wire
cw_gate_up gate_up vss 2f $ wire
cw_gate_down gate_down vss 3f $ wire

* park followers onto cc
* each is two devices of its replica's size, because a wider device falls in another model bin and offsets cc
xmfu1 vdd gate_up cc vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ replica size, two for quiescent current
xmfu2 vdd gate_up cc vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ replica size
* own nwell at cc, like its replica
xmfd1 vss gate_down cc cc sky130_fd_pr__pfet_01v8_lvt w=6 l=0.4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ replica size, two for quiescent current
xmfd2 vss gate_down cc cc sky130_fd_pr__pfet_01v8_lvt w=6 l=0.4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ replica size

.ends comparator
