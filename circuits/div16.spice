.subckt div16 vdd vss in out

* No reset. Any power-up state divides correctly and only sets the phase of out.
* Each stage makes its own clkb with one inverter. The slave opens on the clock
* edge while the master input stays on until clkb falls, so the path through the
* slave to q must stay slower than that inverter.

* stage 1 clock
xs1_ck_n s1_clkb in vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ 1.5x min, clkb falls before q moves
xs1_ck_p s1_clkb in vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 2x n for equal edges

* stage 1 master, open while in is low
xs1_in_pd s1_in_pm s1_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n, stacked pull-up at 160 mhz
xs1_in_pc s1_m in s1_in_pm vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n, stacked pull-up at 160 mhz
xs1_in_nc s1_m s1_clkb s1_in_nm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, nfet stack fast enough
xs1_in_nd s1_in_nm s1_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, nfet stack fast enough
xs1_mi_n s1_mb s1_m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, light load
xs1_mi_p s1_mb s1_m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n for equal edges at 160 mhz
xs1_mf_pd s1_mf_pm s1_mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, only holds the node
xs1_mf_pc s1_m s1_clkb s1_mf_pm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, only holds the node
xs1_mf_nc s1_m in s1_mf_nm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, only holds the node
xs1_mf_nd s1_mf_nm s1_mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, only holds the node

* stage 1 slave, open while in is high
xs1_tg_n s1_s in s1_mb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, drives one inverter
xs1_tg_p s1_s s1_clkb s1_mb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, drives one inverter
xs1_si_n s1_q s1_s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, light load
xs1_si_p s1_q s1_s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n for equal edges at 160 mhz
xs1_sf_pd s1_sf_pm s1_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, only holds the node
xs1_sf_pc s1_s in s1_sf_pm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, only holds the node
xs1_sf_nc s1_s s1_clkb s1_sf_nm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, only holds the node
xs1_sf_nd s1_sf_nm s1_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, only holds the node

* stage 1 wire load
cw_s1_clkb s1_clkb vss 1f $ wire
cw_s1_m s1_m vss 1f $ wire
cw_s1_mb s1_mb vss 1f $ wire
cw_s1_s s1_s vss 1f $ wire
cw_s1_q s1_q vss 2f $ wire

* stage 2 clock
xs2_ck_n s2_clkb s1_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min at 80 mhz
xs2_ck_p s2_clkb s1_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n for equal edges

* stage 2 master, open while s1_q is low
xs2_in_pd s2_in_pm s2_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min at 80 mhz
xs2_in_pc s2_m s1_q s2_in_pm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min at 80 mhz
xs2_in_nc s2_m s2_clkb s2_in_nm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min at 80 mhz
xs2_in_nd s2_in_nm s2_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min at 80 mhz
xs2_mi_n s2_mb s2_m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min at 80 mhz
xs2_mi_p s2_mb s2_m vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ 1.5x n, drives the next clock
xs2_mf_pd s2_mf_pm s2_mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, only holds the node
xs2_mf_pc s2_m s2_clkb s2_mf_pm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, only holds the node
xs2_mf_nc s2_m s1_q s2_mf_nm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, only holds the node
xs2_mf_nd s2_mf_nm s2_mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, only holds the node

* stage 2 slave, open while s1_q is high
xs2_tg_n s2_s s1_q s2_mb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, drives one inverter
xs2_tg_p s2_s s2_clkb s2_mb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, drives one inverter
xs2_si_n s2_q s2_s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min at 80 mhz
xs2_si_p s2_q s2_s vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ 1.5x n, drives the next clock
xs2_sf_pd s2_sf_pm s2_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, only holds the node
xs2_sf_pc s2_s s1_q s2_sf_pm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, only holds the node
xs2_sf_nc s2_s s2_clkb s2_sf_nm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, only holds the node
xs2_sf_nd s2_sf_nm s2_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, only holds the node

* stage 2 wire load
cw_s2_clkb s2_clkb vss 1f $ wire
cw_s2_m s2_m vss 1f $ wire
cw_s2_mb s2_mb vss 1f $ wire
cw_s2_s s2_s vss 1f $ wire
cw_s2_q s2_q vss 2f $ wire

* stage 3 clock
xs3_ck_n s3_clkb s2_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min at 40 mhz
xs3_ck_p s3_clkb s2_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ 1.5x n, trims clkb skew

* stage 3 master, open while s2_q is low
xs3_in_pd s3_in_pm s3_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min at 40 mhz
xs3_in_pc s3_m s2_q s3_in_pm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min at 40 mhz
xs3_in_nc s3_m s3_clkb s3_in_nm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min at 40 mhz
xs3_in_nd s3_in_nm s3_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min at 40 mhz
xs3_mi_n s3_mb s3_m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min at 40 mhz
xs3_mi_p s3_mb s3_m vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min at 40 mhz
xs3_mf_pd s3_mf_pm s3_mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, only holds the node
xs3_mf_pc s3_m s3_clkb s3_mf_pm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, only holds the node
xs3_mf_nc s3_m s2_q s3_mf_nm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, only holds the node
xs3_mf_nd s3_mf_nm s3_mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, only holds the node

* stage 3 slave, open while s2_q is high
xs3_tg_n s3_s s2_q s3_mb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, drives one inverter
xs3_tg_p s3_s s3_clkb s3_mb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, drives one inverter
xs3_si_n s3_q s3_s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min at 40 mhz
xs3_si_p s3_q s3_s vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min at 40 mhz
xs3_sf_pd s3_sf_pm s3_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, only holds the node
xs3_sf_pc s3_s s2_q s3_sf_pm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, only holds the node
xs3_sf_nc s3_s s3_clkb s3_sf_nm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, only holds the node
xs3_sf_nd s3_sf_nm s3_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, only holds the node

* stage 3 wire load
cw_s3_clkb s3_clkb vss 1f $ wire
cw_s3_m s3_m vss 1f $ wire
cw_s3_mb s3_mb vss 1f $ wire
cw_s3_s s3_s vss 1f $ wire
cw_s3_q s3_q vss 2f $ wire

* stage 4 clock
xs4_ck_n s4_clkb s3_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min at 20 mhz
xs4_ck_p s4_clkb s3_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ 1.5x n, trims clkb skew

* stage 4 master, open while s3_q is low
xs4_in_pd s4_in_pm s4_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min at 20 mhz
xs4_in_pc s4_m s3_q s4_in_pm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min at 20 mhz
xs4_in_nc s4_m s4_clkb s4_in_nm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min at 20 mhz
xs4_in_nd s4_in_nm s4_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min at 20 mhz
xs4_mi_n s4_mb s4_m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min at 20 mhz
xs4_mi_p s4_mb s4_m vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min at 20 mhz
xs4_mf_pd s4_mf_pm s4_mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, only holds the node
xs4_mf_pc s4_m s4_clkb s4_mf_pm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, only holds the node
xs4_mf_nc s4_m s3_q s4_mf_nm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, only holds the node
xs4_mf_nd s4_mf_nm s4_mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, only holds the node

* stage 4 slave, open while s3_q is high
xs4_tg_n s4_s s3_q s4_mb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, drives one inverter
xs4_tg_p s4_s s4_clkb s4_mb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, drives one inverter
xs4_si_n s4_q s4_s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min at 20 mhz
xs4_si_p s4_q s4_s vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min at 20 mhz
xs4_sf_pd s4_sf_pm s4_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, only holds the node
xs4_sf_pc s4_s s3_q s4_sf_pm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, only holds the node
xs4_sf_nc s4_s s4_clkb s4_sf_nm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, only holds the node
xs4_sf_nd s4_sf_nm s4_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, only holds the node

* stage 4 wire load
cw_s4_clkb s4_clkb vss 1f $ wire
cw_s4_m s4_m vss 1f $ wire
cw_s4_mb s4_mb vss 1f $ wire
cw_s4_s s4_s vss 1f $ wire
cw_s4_q s4_q vss 1f $ wire

* output driver
xob_n out s4_q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 30 ff load in about 0.2 ns
xob_p out s4_q vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x n for equal edges

.ends div16
