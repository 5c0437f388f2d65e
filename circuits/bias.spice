.subckt bias vdd vss en trim0 trim1 trim2 trim3 trim4 trim5 trim6 vr iref
* divider, every tap a unit step of vr
xrt0 vdd top1 sky130_fd_pr__res_generic_po w=0.5 l=519.325 $ top leg, 461.6 units, sets vr at 0.278 vdd
xrt1 top1 top2 sky130_fd_pr__res_generic_po w=0.5 l=519.325 $ top leg, 461.6 units, sets vr at 0.278 vdd
xrt2 top2 top3 sky130_fd_pr__res_generic_po w=0.5 l=519.325 $ top leg, 461.6 units, sets vr at 0.278 vdd
xrt3 top3 tap127 sky130_fd_pr__res_generic_po w=0.5 l=519.325 $ top leg, 461.6 units, sets vr at 0.278 vdd
xrs126 tap127 tap126 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs125 tap126 tap125 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs124 tap125 tap124 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs123 tap124 tap123 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs122 tap123 tap122 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs121 tap122 tap121 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs120 tap121 tap120 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs119 tap120 tap119 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs118 tap119 tap118 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs117 tap118 tap117 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs116 tap117 tap116 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs115 tap116 tap115 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs114 tap115 tap114 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs113 tap114 tap113 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs112 tap113 tap112 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs111 tap112 tap111 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs110 tap111 tap110 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs109 tap110 tap109 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs108 tap109 tap108 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs107 tap108 tap107 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs106 tap107 tap106 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs105 tap106 tap105 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs104 tap105 tap104 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs103 tap104 tap103 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs102 tap103 tap102 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs101 tap102 tap101 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs100 tap101 tap100 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs99 tap100 tap99 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs98 tap99 tap98 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs97 tap98 tap97 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs96 tap97 tap96 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs95 tap96 tap95 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs94 tap95 tap94 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs93 tap94 tap93 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs92 tap93 tap92 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs91 tap92 tap91 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs90 tap91 tap90 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs89 tap90 tap89 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs88 tap89 tap88 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs87 tap88 tap87 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs86 tap87 tap86 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs85 tap86 tap85 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs84 tap85 tap84 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs83 tap84 tap83 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs82 tap83 tap82 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs81 tap82 tap81 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs80 tap81 tap80 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs79 tap80 tap79 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs78 tap79 tap78 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs77 tap78 tap77 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs76 tap77 tap76 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs75 tap76 tap75 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs74 tap75 tap74 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs73 tap74 tap73 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs72 tap73 tap72 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs71 tap72 tap71 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs70 tap71 tap70 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs69 tap70 tap69 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs68 tap69 tap68 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs67 tap68 tap67 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs66 tap67 tap66 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs65 tap66 tap65 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs64 tap65 vr sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs63 vr tap63 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs62 tap63 tap62 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs61 tap62 tap61 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs60 tap61 tap60 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs59 tap60 tap59 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs58 tap59 tap58 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs57 tap58 tap57 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs56 tap57 tap56 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs55 tap56 tap55 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs54 tap55 tap54 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs53 tap54 tap53 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs52 tap53 tap52 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs51 tap52 tap51 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs50 tap51 tap50 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs49 tap50 tap49 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs48 tap49 tap48 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs47 tap48 tap47 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs46 tap47 tap46 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs45 tap46 tap45 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs44 tap45 tap44 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs43 tap44 tap43 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs42 tap43 tap42 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs41 tap42 tap41 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs40 tap41 tap40 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs39 tap40 tap39 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs38 tap39 tap38 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs37 tap38 tap37 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs36 tap37 tap36 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs35 tap36 tap35 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs34 tap35 tap34 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs33 tap34 tap33 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs32 tap33 tap32 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs31 tap32 tap31 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs30 tap31 tap30 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs29 tap30 tap29 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs28 tap29 tap28 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs27 tap28 tap27 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs26 tap27 tap26 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs25 tap26 tap25 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs24 tap25 tap24 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs23 tap24 tap23 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs22 tap23 tap22 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs21 tap22 tap21 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs20 tap21 tap20 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs19 tap20 tap19 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs18 tap19 tap18 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs17 tap18 tap17 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs16 tap17 tap16 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs15 tap16 tap15 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs14 tap15 tap14 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs13 tap14 tap13 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs12 tap13 tap12 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs11 tap12 tap11 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs10 tap11 tap10 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs9 tap10 tap9 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs8 tap9 tap8 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs7 tap8 tap7 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs6 tap7 tap6 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs5 tap6 tap5 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs4 tap5 tap4 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs3 tap4 tap3 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs2 tap3 tap2 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs1 tap2 tap1 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrs0 tap1 tap0 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ string unit, one trim step
xrb0 tap0 bot1 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb1 bot1 bot2 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb2 bot2 bot3 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb3 bot3 bot4 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb4 bot4 bot5 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb5 bot5 bot6 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb6 bot6 bot7 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb7 bot7 bot8 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb8 bot8 bot9 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb9 bot9 bot10 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb10 bot10 bot11 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb11 bot11 bot12 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb12 bot12 bot13 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb13 bot13 bot14 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb14 bot14 bot15 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb15 bot15 bot16 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb16 bot16 bot17 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb17 bot17 bot18 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb18 bot18 bot19 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb19 bot19 bot20 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb20 bot20 bot21 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb21 bot21 bot22 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb22 bot22 bot23 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb23 bot23 bot24 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb24 bot24 bot25 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb25 bot25 bot26 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb26 bot26 bot27 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb27 bot27 bot28 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb28 bot28 bot29 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb29 bot29 bot30 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb30 bot30 bot31 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb31 bot31 bot32 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb32 bot32 bot33 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb33 bot33 bot34 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb34 bot34 bot35 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb35 bot35 bot36 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb36 bot36 bot37 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb37 bot37 bot38 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb38 bot38 bot39 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb39 bot39 bot40 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb40 bot40 bot41 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb41 bot41 bot42 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb42 bot42 bot43 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb43 bot43 bot44 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb44 bot44 bot45 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb45 bot45 bot46 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb46 bot46 bot47 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb47 bot47 bot48 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb48 bot48 bot49 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb49 bot49 bot50 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb50 bot50 bot51 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb51 bot51 bot52 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb52 bot52 bot53 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb53 bot53 bot54 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb54 bot54 bot55 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb55 bot55 bot56 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb56 bot56 bot57 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb57 bot57 bot58 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb58 bot58 bot59 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb59 bot59 bot60 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb60 bot60 bot61 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb61 bot61 bot62 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb62 bot62 bot63 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb63 bot63 bot64 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb64 bot64 bot65 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb65 bot65 bot66 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb66 bot66 bot67 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb67 bot67 bot68 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb68 bot68 bot69 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb69 bot69 bot70 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb70 bot70 bot71 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb71 bot71 bot72 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb72 bot72 bot73 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb73 bot73 bot74 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb74 bot74 bot75 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb75 bot75 bot76 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb76 bot76 bot77 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb77 bot77 bot78 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb78 bot78 bot79 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb79 bot79 bot80 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb80 bot80 bot81 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb81 bot81 bot82 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb82 bot82 bot83 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb83 bot83 bot84 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb84 bot84 bot85 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb85 bot85 bot86 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb86 bot86 bot87 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb87 bot87 bot88 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb88 bot88 bot89 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb89 bot89 bot90 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb90 bot90 bot91 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb91 bot91 bot92 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb92 bot92 bot93 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb93 bot93 bot94 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb94 bot94 bot95 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb95 bot95 bot96 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb96 bot96 bot97 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb97 bot97 bot98 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb98 bot98 bot99 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb99 bot99 bot100 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb100 bot100 bot101 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb101 bot101 bot102 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb102 bot102 bot103 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb103 bot103 bot104 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb104 bot104 bot105 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb105 bot105 bot106 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb106 bot106 bot107 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb107 bot107 bot108 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb108 bot108 bot109 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb109 bot109 bot110 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb110 bot110 bot111 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb111 bot111 bot112 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb112 bot112 bot113 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb113 bot113 bot114 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb114 bot114 bot115 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb115 bot115 bot116 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb116 bot116 bot117 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb117 bot117 bot118 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb118 bot118 bot119 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb119 bot119 bot120 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb120 bot120 bot121 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb121 bot121 bot122 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb122 bot122 bot123 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb123 bot123 bot124 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb124 bot124 bot125 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb125 bot125 bot126 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb126 bot126 bot127 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb127 bot127 bot128 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb128 bot128 bot129 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb129 bot129 bot130 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb130 bot130 bot131 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb131 bot131 bot132 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb132 bot132 bot133 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb133 bot133 bot134 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb134 bot134 bot135 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb135 bot135 bot136 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb136 bot136 bot137 sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0
xrb137 bot137 vss sky130_fd_pr__res_generic_po w=0.5 l=4.5 $ bottom leg in string units, sets code 0

* divider wire
cw_top1 top1 vss 1f $ wire
cw_top2 top2 vss 1f $ wire
cw_top3 top3 vss 1f $ wire
cw_tap0 tap0 vss 1f $ wire
cw_tap1 tap1 vss 1f $ wire
cw_tap2 tap2 vss 1f $ wire
cw_tap3 tap3 vss 1f $ wire
cw_tap4 tap4 vss 1f $ wire
cw_tap5 tap5 vss 1f $ wire
cw_tap6 tap6 vss 1f $ wire
cw_tap7 tap7 vss 1f $ wire
cw_tap8 tap8 vss 1f $ wire
cw_tap9 tap9 vss 1f $ wire
cw_tap10 tap10 vss 1f $ wire
cw_tap11 tap11 vss 1f $ wire
cw_tap12 tap12 vss 1f $ wire
cw_tap13 tap13 vss 1f $ wire
cw_tap14 tap14 vss 1f $ wire
cw_tap15 tap15 vss 1f $ wire
cw_tap16 tap16 vss 1f $ wire
cw_tap17 tap17 vss 1f $ wire
cw_tap18 tap18 vss 1f $ wire
cw_tap19 tap19 vss 1f $ wire
cw_tap20 tap20 vss 1f $ wire
cw_tap21 tap21 vss 1f $ wire
cw_tap22 tap22 vss 1f $ wire
cw_tap23 tap23 vss 1f $ wire
cw_tap24 tap24 vss 1f $ wire
cw_tap25 tap25 vss 1f $ wire
cw_tap26 tap26 vss 1f $ wire
cw_tap27 tap27 vss 1f $ wire
cw_tap28 tap28 vss 1f $ wire
cw_tap29 tap29 vss 1f $ wire
cw_tap30 tap30 vss 1f $ wire
cw_tap31 tap31 vss 1f $ wire
cw_tap32 tap32 vss 1f $ wire
cw_tap33 tap33 vss 1f $ wire
cw_tap34 tap34 vss 1f $ wire
cw_tap35 tap35 vss 1f $ wire
cw_tap36 tap36 vss 1f $ wire
cw_tap37 tap37 vss 1f $ wire
cw_tap38 tap38 vss 1f $ wire
cw_tap39 tap39 vss 1f $ wire
cw_tap40 tap40 vss 1f $ wire
cw_tap41 tap41 vss 1f $ wire
cw_tap42 tap42 vss 1f $ wire
cw_tap43 tap43 vss 1f $ wire
cw_tap44 tap44 vss 1f $ wire
cw_tap45 tap45 vss 1f $ wire
cw_tap46 tap46 vss 1f $ wire
cw_tap47 tap47 vss 1f $ wire
cw_tap48 tap48 vss 1f $ wire
cw_tap49 tap49 vss 1f $ wire
cw_tap50 tap50 vss 1f $ wire
cw_tap51 tap51 vss 1f $ wire
cw_tap52 tap52 vss 1f $ wire
cw_tap53 tap53 vss 1f $ wire
cw_tap54 tap54 vss 1f $ wire
cw_tap55 tap55 vss 1f $ wire
cw_tap56 tap56 vss 1f $ wire
cw_tap57 tap57 vss 1f $ wire
cw_tap58 tap58 vss 1f $ wire
cw_tap59 tap59 vss 1f $ wire
cw_tap60 tap60 vss 1f $ wire
cw_tap61 tap61 vss 1f $ wire
cw_tap62 tap62 vss 1f $ wire
cw_tap63 tap63 vss 1f $ wire
cw_tap65 tap65 vss 1f $ wire
cw_tap66 tap66 vss 1f $ wire
cw_tap67 tap67 vss 1f $ wire
cw_tap68 tap68 vss 1f $ wire
cw_tap69 tap69 vss 1f $ wire
cw_tap70 tap70 vss 1f $ wire
cw_tap71 tap71 vss 1f $ wire
cw_tap72 tap72 vss 1f $ wire
cw_tap73 tap73 vss 1f $ wire
cw_tap74 tap74 vss 1f $ wire
cw_tap75 tap75 vss 1f $ wire
cw_tap76 tap76 vss 1f $ wire
cw_tap77 tap77 vss 1f $ wire
cw_tap78 tap78 vss 1f $ wire
cw_tap79 tap79 vss 1f $ wire
cw_tap80 tap80 vss 1f $ wire
cw_tap81 tap81 vss 1f $ wire
cw_tap82 tap82 vss 1f $ wire
cw_tap83 tap83 vss 1f $ wire
cw_tap84 tap84 vss 1f $ wire
cw_tap85 tap85 vss 1f $ wire
cw_tap86 tap86 vss 1f $ wire
cw_tap87 tap87 vss 1f $ wire
cw_tap88 tap88 vss 1f $ wire
cw_tap89 tap89 vss 1f $ wire
cw_tap90 tap90 vss 1f $ wire
cw_tap91 tap91 vss 1f $ wire
cw_tap92 tap92 vss 1f $ wire
cw_tap93 tap93 vss 1f $ wire
cw_tap94 tap94 vss 1f $ wire
cw_tap95 tap95 vss 1f $ wire
cw_tap96 tap96 vss 1f $ wire
cw_tap97 tap97 vss 1f $ wire
cw_tap98 tap98 vss 1f $ wire
cw_tap99 tap99 vss 1f $ wire
cw_tap100 tap100 vss 1f $ wire
cw_tap101 tap101 vss 1f $ wire
cw_tap102 tap102 vss 1f $ wire
cw_tap103 tap103 vss 1f $ wire
cw_tap104 tap104 vss 1f $ wire
cw_tap105 tap105 vss 1f $ wire
cw_tap106 tap106 vss 1f $ wire
cw_tap107 tap107 vss 1f $ wire
cw_tap108 tap108 vss 1f $ wire
cw_tap109 tap109 vss 1f $ wire
cw_tap110 tap110 vss 1f $ wire
cw_tap111 tap111 vss 1f $ wire
cw_tap112 tap112 vss 1f $ wire
cw_tap113 tap113 vss 1f $ wire
cw_tap114 tap114 vss 1f $ wire
cw_tap115 tap115 vss 1f $ wire
cw_tap116 tap116 vss 1f $ wire
cw_tap117 tap117 vss 1f $ wire
cw_tap118 tap118 vss 1f $ wire
cw_tap119 tap119 vss 1f $ wire
cw_tap120 tap120 vss 1f $ wire
cw_tap121 tap121 vss 1f $ wire
cw_tap122 tap122 vss 1f $ wire
cw_tap123 tap123 vss 1f $ wire
cw_tap124 tap124 vss 1f $ wire
cw_tap125 tap125 vss 1f $ wire
cw_tap126 tap126 vss 1f $ wire
cw_tap127 tap127 vss 1f $ wire

* selection tree, lsb at the taps
xtree tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47
+ tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63
+ vr tap65 tap66 tap67 tap68 tap69 tap70 tap71 tap72 tap73 tap74 tap75 tap76 tap77 tap78 tap79
+ tap80 tap81 tap82 tap83 tap84 tap85 tap86 tap87 tap88 tap89 tap90 tap91 tap92 tap93 tap94 tap95
+ tap96 tap97 tap98 tap99 tap100 tap101 tap102 tap103 tap104 tap105 tap106 tap107 tap108 tap109 tap110 tap111
+ tap112 tap113 tap114 tap115 tap116 tap117 tap118 tap119 tap120 tap121 tap122 tap123 tap124 tap125 tap126 tap127
+ sel trim0 trim0b trim1 trim1b trim2 trim2b trim3 trim3b trim4 trim4b trim5 trim5b trim6 trim6b vss sel128
cw_sel sel vss 3f $ wire

* trim complements
xmpi0 trim0b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ local inverter, static load only
xmni0 trim0b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.18 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ local inverter, static load only
xmpi1 trim1b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ local inverter, static load only
xmni1 trim1b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.18 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ local inverter, static load only
xmpi2 trim2b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ local inverter, static load only
xmni2 trim2b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.18 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ local inverter, static load only
xmpi3 trim3b trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ local inverter, static load only
xmni3 trim3b trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.18 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ local inverter, static load only
xmpi4 trim4b trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ local inverter, static load only
xmni4 trim4b trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.18 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ local inverter, static load only
xmpi5 trim5b trim5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ local inverter, static load only
xmni5 trim5b trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.18 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ local inverter, static load only
xmpi6 trim6b trim6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ local inverter, static load only
xmni6 trim6b trim6 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.18 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ local inverter, static load only
cw_enb enb vss 2f $ wire
cw_trim0b trim0b vss 3f $ wire
cw_trim1b trim1b vss 3f $ wire
cw_trim2b trim2b vss 3f $ wire
cw_trim3b trim3b vss 3f $ wire
cw_trim4b trim4b vss 3f $ wire
cw_trim5b trim5b vss 3f $ wire
cw_trim6b trim6b vss 3f $ wire

* enable
xmpie enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ enable inverter
xmnie enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.18 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ enable inverter

* op amp bias, resistor referenced so it has no zero-current state
xmpb vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt bias diode, long l for matching
xrbias vbp bias1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=150 $ about 1 ua from (vdd - vsg)
xmnbias bias1 en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enable switch in the bias leg
xmpbu vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls vbp high while disabled

* first stage, pfet pair for the 0.33 to 0.69 v input range
xmptail tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail, 2 ua, twice the bias diode
xmpinn x1d src tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input, wide for offset and gm
xmpinp x1 sel tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input, wide for offset and gm
xmnld x1d x1d vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ load diode, wide so the input pair stays saturated
xmnlo x1 x1d vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ load mirror, matches mnld

* second stage at the load density, so x1 rests at the diode voltage
xmn2 gate x1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gain stage, load density at 2 ua
xmp2 gate vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gain stage load, 2 ua
xrz gate comp sky130_fd_pr__res_generic_po w=0.5 l=368 $ 40k, above 1/gm2, moves the zero left
xcc comp x1 sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pf miller cap, no overshoot at any corner
xmnoff gate enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.18 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the pass gate low while disabled

* pass device and reference resistor
xmnpass pcas gate src vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt pass device, low vgs at 8 ua
* in the combined model set ngspice drops the body tc of res_xhigh_po, because its r is an
* expression, so r rises about 10% over temperature there. the share follows the primary set,
* which applies the tc.
xrp0 src rp1 sky130_fd_pr__res_generic_po w=1 l=291.35 $ rp segment, positive tc
xrp1 rp1 rp2 sky130_fd_pr__res_generic_po w=1 l=291.35 $ rp segment, positive tc
xrp2 rp2 rp3 sky130_fd_pr__res_generic_po w=1 l=291.35 $ rp segment, positive tc
xrp3 rp3 rmid sky130_fd_pr__res_generic_po w=1 l=291.35 $ rp segment, positive tc
xrn rmid vss vss sky130_fd_pr__res_xhigh_po w=1.41 l=27.89 $ rn, negative tc, wide so the heads stay small
cw_rp1 rp1 vss 2f $ wire
cw_rp2 rp2 vss 2f $ wire
cw_rp3 rp3 vss 2f $ wire

* self-biased cascode mirror, rcas sets the main pfet vsd near 0.18 v. the input
* cascode only gets vsg(main) - i rcas, so it is made very wide, else the mirror
* ratio drifts about 1.5% over temperature at ff
xmpm1 p1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ mirror, lvt and wide for low vsg when slow and cold
* the cascodes are two w=64 halves because the kit's binned models end at w=100
xmpc1a pgate pcas p1 vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ cascode half, very wide to stay saturated when fast and hot
xmpc1b pgate pcas p1 vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ cascode half, as mpc1a
xrcas pgate pcas sky130_fd_pr__res_generic_po w=0.5 l=322 $ 35k, i times rcas is the main vsd
xmpm2 p2 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ mirror copy, matches mpm1
xmpc2a iref pcas p2 vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ cascode copy, matches mpc1a
xmpc2b iref pcas p2 vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ cascode copy, matches mpc1b
xmpoff pgate en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ shuts the mirror while disabled

* analog wire
cw_vbp vbp vss 2f $ wire
cw_bias1 bias1 vss 2f $ wire
cw_tail tail vss 2f $ wire
cw_x1d x1d vss 2f $ wire
cw_x1 x1 vss 2f $ wire
cw_gate gate vss 2f $ wire
cw_comp comp vss 1f $ wire
cw_src src vss 3f $ wire
cw_rmid rmid vss 2f $ wire
cw_pgate pgate vss 3f $ wire
cw_pcas pcas vss 3f $ wire
cw_p1 p1 vss 1f $ wire
cw_p2 p2 vss 1f $ wire
.ends bias

* two-way selector, trimb passes in0 and trim passes in1
* w=0.5 l=0.18 because the 0.42/0.15 bin warns on every instance at ss and ff and slows each op
.subckt sel2 in0 in1 out trim trimb vss
xmlow in0 trimb out vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.18 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pass, no current, small, quiet bin
xmhigh in1 trim out vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.18 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pass, no current, small, quiet bin
.ends sel2

.subckt sel4 in0 in1 in2 in3 out trim0 trim0b trim1 trim1b vss
xlow in0 in1 low trim0 trim0b vss sel2
xhigh in2 in3 high trim0 trim0b vss sel2
xpick low high out trim1 trim1b vss sel2
cw_low low vss 1f $ wire
cw_high high vss 1f $ wire
.ends sel4

.subckt sel8 in0 in1 in2 in3 in4 in5 in6 in7 out trim0 trim0b trim1 trim1b trim2 trim2b vss
xlow in0 in1 in2 in3 low trim0 trim0b trim1 trim1b vss sel4
xhigh in4 in5 in6 in7 high trim0 trim0b trim1 trim1b vss sel4
xpick low high out trim2 trim2b vss sel2
cw_low low vss 1f $ wire
cw_high high vss 1f $ wire
.ends sel8

.subckt sel16 in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 out trim0 trim0b trim1 trim1b trim2 trim2b trim3 trim3b vss
xlow in0 in1 in2 in3 in4 in5 in6 in7 low trim0 trim0b trim1 trim1b trim2 trim2b vss sel8
xhigh in8 in9 in10 in11 in12 in13 in14 in15 high trim0 trim0b trim1 trim1b trim2 trim2b vss sel8
xpick low high out trim3 trim3b vss sel2
cw_low low vss 1f $ wire
cw_high high vss 1f $ wire
.ends sel16

.subckt sel32 in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15
+ in16 in17 in18 in19 in20 in21 in22 in23 in24 in25 in26 in27 in28 in29 in30 in31
+ out trim0 trim0b trim1 trim1b trim2 trim2b trim3 trim3b trim4 trim4b vss
xlow in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15
+ low trim0 trim0b trim1 trim1b trim2 trim2b trim3 trim3b vss sel16
xhigh in16 in17 in18 in19 in20 in21 in22 in23 in24 in25 in26 in27 in28 in29 in30 in31
+ high trim0 trim0b trim1 trim1b trim2 trim2b trim3 trim3b vss sel16
xpick low high out trim4 trim4b vss sel2
cw_low low vss 1f $ wire
cw_high high vss 1f $ wire
.ends sel32

.subckt sel64 in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15
+ in16 in17 in18 in19 in20 in21 in22 in23 in24 in25 in26 in27 in28 in29 in30 in31
+ in32 in33 in34 in35 in36 in37 in38 in39 in40 in41 in42 in43 in44 in45 in46 in47
+ in48 in49 in50 in51 in52 in53 in54 in55 in56 in57 in58 in59 in60 in61 in62 in63
+ out trim0 trim0b trim1 trim1b trim2 trim2b trim3 trim3b trim4 trim4b trim5 trim5b vss
xlow in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15
+ in16 in17 in18 in19 in20 in21 in22 in23 in24 in25 in26 in27 in28 in29 in30 in31
+ low trim0 trim0b trim1 trim1b trim2 trim2b trim3 trim3b trim4 trim4b vss sel32
xhigh in32 in33 in34 in35 in36 in37 in38 in39 in40 in41 in42 in43 in44 in45 in46 in47
+ in48 in49 in50 in51 in52 in53 in54 in55 in56 in57 in58 in59 in60 in61 in62 in63
+ high trim0 trim0b trim1 trim1b trim2 trim2b trim3 trim3b trim4 trim4b vss sel32
xpick low high out trim5 trim5b vss sel2
cw_low low vss 1f $ wire
cw_high high vss 1f $ wire
.ends sel64

.subckt sel128 in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15
+ in16 in17 in18 in19 in20 in21 in22 in23 in24 in25 in26 in27 in28 in29 in30 in31
+ in32 in33 in34 in35 in36 in37 in38 in39 in40 in41 in42 in43 in44 in45 in46 in47
+ in48 in49 in50 in51 in52 in53 in54 in55 in56 in57 in58 in59 in60 in61 in62 in63
+ in64 in65 in66 in67 in68 in69 in70 in71 in72 in73 in74 in75 in76 in77 in78 in79
+ in80 in81 in82 in83 in84 in85 in86 in87 in88 in89 in90 in91 in92 in93 in94 in95
+ in96 in97 in98 in99 in100 in101 in102 in103 in104 in105 in106 in107 in108 in109 in110 in111
+ in112 in113 in114 in115 in116 in117 in118 in119 in120 in121 in122 in123 in124 in125 in126 in127
+ out trim0 trim0b trim1 trim1b trim2 trim2b trim3 trim3b trim4 trim4b trim5 trim5b trim6 trim6b vss
xlow in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15
+ in16 in17 in18 in19 in20 in21 in22 in23 in24 in25 in26 in27 in28 in29 in30 in31
+ in32 in33 in34 in35 in36 in37 in38 in39 in40 in41 in42 in43 in44 in45 in46 in47
+ in48 in49 in50 in51 in52 in53 in54 in55 in56 in57 in58 in59 in60 in61 in62 in63
+ low trim0 trim0b trim1 trim1b trim2 trim2b trim3 trim3b trim4 trim4b trim5 trim5b vss sel64
xhigh in64 in65 in66 in67 in68 in69 in70 in71 in72 in73 in74 in75 in76 in77 in78 in79
+ in80 in81 in82 in83 in84 in85 in86 in87 in88 in89 in90 in91 in92 in93 in94 in95
+ in96 in97 in98 in99 in100 in101 in102 in103 in104 in105 in106 in107 in108 in109 in110 in111
+ in112 in113 in114 in115 in116 in117 in118 in119 in120 in121 in122 in123 in124 in125 in126 in127
+ high trim0 trim0b trim1 trim1b trim2 trim2b trim3 trim3b trim4 trim4b trim5 trim5b vss sel64
xpick low high out trim6 trim6b vss sel2
cw_low low vss 1f $ wire
cw_high high vss 1f $ wire
.ends sel128
