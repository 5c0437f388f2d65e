.subckt converter vdd vss vr ph1 ph1b ph2 ph2b start icnv

* switched capacitor
xcs top vss sky130_fd_pr__cap_mim_m3_1 w=15.235 l=15.235 m=2 $ two units of a ring, 0.963 pf effective with the switches and the extracted wiring
xs1n x ph1 top vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ wider switches move ceff more with temperature
xs1p x ph1b top vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ completes the gate, little use near 0.5 v
xs2n top ph2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ empties cs well within ph2
xs2p top ph2b vss vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ completes the gate, off near vss

* regulated node
xcb x vss sky130_fd_pr__cap_mim_m3_1 w=21 l=21 m=9 $ 8 pf holds the dump ripple on x near 0.1 vr

* regulating pfet and copy
xrs1 vdd src1 vss sky130_fd_pr__res_xhigh_po w=0.69 l=4 $ degeneration, its negative tc offsets the gm drop when hot
xmp1 d1 gate src1 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide for vds headroom at ss and -40 c
xmc1 x vcas d1 vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=1 m=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ lvt leaves drain room above x
xrs2 vdd src2 vss sky130_fd_pr__res_xhigh_po w=0.69 l=4 $ same as xrs1
xmp2 d2 gate src2 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as xmp1 for a 1:1 copy
xmc2 icnv vcas d2 vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=1 m=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ same as xmc1 so d2 equals d1

* folded cascode op amp
* pair bulks on the tail remove the body effect and keep the tail in saturation at 1.71 v
xma fold1 x tail tail sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.17 v overdrive, twice the gm of a linear pair against the sinks' noise, small gate on vr
xmb fold2 vr tail tail sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xma
xmt tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=1 m=4 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ twice the bias, 4.4 ua tail
xms1 fold1 nbias vss vss sky130_fd_pr__nfet_01v8 w=3 l=4 m=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3.3 ua sink leaves 1.1 ua in the cascode, large for its flicker noise
xms2 fold2 nbias vss vss sky130_fd_pr__nfet_01v8 w=3 l=4 m=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as xms1
xmnc1 mirror vbnc fold1 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode, folds the pair current
xmnc2 gate vbnc fold2 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode, folds the pair current
xml1 load1 mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ high vsg leaves room for its cascode
xml2 load2 mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xml1
xmlc1 mirror vcas load1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ load cascode on the shared bias
xmlc2 gate vcas load2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ load cascode on the shared bias

* nfet cascode bias
xmpc vbnc pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=1 m=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ copies the 2 ua bias
xmbn vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ narrow diode lifts vbnc for sink headroom

* proportional path
* the zero sits near 0.1 mhz, well below the crossover, which the pair's doubled gm raises to about twice the first cut's 2 mhz
xrz gate comp vss sky130_fd_pr__res_xhigh_po w=0.69 l=150 $ 470 kohm sets the proportional gain with the pair gm
xcc comp vdd sky130_fd_pr__cap_mim_m3_1 w=39.6 l=39.6 $ 3.2 pf integrator, with the pair's doubled gm keeps the integral gain

* cascode bias
xrc vdd top_cas vss sky130_fd_pr__res_xhigh_po w=0.69 l=67.5 $ drop keeps xmp1 and xmp2 saturated at ss and -40 c
xmbc top_cas vcas vcas vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=1 m=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ replica of the cascodes
xmnc vcas nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xmna for 2.2 ua

* constant gm bias
xmpa nbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=1 m=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 1:1 pfet mirror
xmpb pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=1 m=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 1:1 pfet mirror
xmna nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit nfet
xmnb pbias nbias degen vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four units set the gm ratio
xrb degen vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=11.3 $ sets 2.2 ua with the four-finger xmnb, same type as xrz so the pair gm tracks it

* start-up
* kick is pulled high while nbias is low, so xmu1 turns the pfet mirror on, and xmu3 releases it once the bias runs
xmu1 pbias kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small, only kicks the mirror
xmu2 kick nbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long l, and its gate on nbias nearly shuts it once biased
xmu3 kick nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ overpowers xmu2 once biased

* start boost
* while start is high a transconductor pulls comp toward the filtered gate voltage,
* which divides the integrator's time constant by about four. its output switch
* opens as start falls and its tail then fades within about 0.6 us, so the charge
* left in its mirror stays off comp and the rest reaches comp slowly. the pair's
* gates are cut from gate_sense and comp at the same moment, because the gate charge
* that the fading pair gives back would otherwise land on cc and step icnv. each of
* these switches has a pfet on off_top, which rises as start falls, so the two edges'
* kicks onto comp and gate_sense largely cancel.
xmon boost_off start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ turns the boost on at once
xmop off_top start vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min switch
xrof off_top boost_off vss sky130_fd_pr__res_xhigh_po w=0.35 l=350 $ 2 mohm, with xcof sets the fade
xcof boost_off vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pf
xmbs boost_top boost_off vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail switch, nothing flows once faded
xmbd boost_top boost_off boost_drain vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the faded tail at vss, long so the tail still fades over about a microsecond
xmbe boost_drain boost_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ in series with xmbd, since one device of l = 20 stops ngspice at ss
xrta boost_top boost_a vss sky130_fd_pr__res_xhigh_po w=0.69 l=20 $ tail and degeneration, 6 ua a side, twice the first cut's for the doubled cc
xrtb boost_top boost_b vss sky130_fd_pr__res_xhigh_po w=0.69 l=20 $ same as xrta
xmia boost_ma boost_ga boost_a vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate
xmca boost_d boost_ga boost_ma vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ eight times xmia, holds its drain still
xmib boost_mb boost_gb boost_b vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xmia
xmcb boost_out boost_gb boost_mb vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xmca
xmla boost_na boost_d vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror
xmqa boost_d vbnc boost_na vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ on the sinks' cascode bias
xmlb boost_nb boost_d vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xmla
xmqb boost_out vbnc boost_nb vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xmqa
xmga boost_ga start gate_sense vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min switch
xmgb boost_gb start comp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min switch
xmout comp start boost_out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min switch, little charge onto comp
xmgap boost_ga off_top gate_sense vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, its rising gate cancels xmga's kick
xmgbp boost_gb off_top comp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same for xmgb
xmoutp comp off_top boost_out vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same for xmout
xrf gate gate_sense vss sky130_fd_pr__res_xhigh_po w=0.35 l=88 $ 0.5 mohm, with xcf keeps the dump ripple out of the pair
xcf gate_sense vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pf

.ends
