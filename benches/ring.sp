ring tuning: frequency against vc in each band, and drift of the vc that holds 320 MHz

* supplies, div2 on its own rail so i(vdd) is the ring alone
vdd vdd 0 {vdd}
vdiv vddiv 0 {vdd}

* vc as a fraction of vdd, held as the track-and-hold would hold it
vfrac frac 0 pwl(0n 0.00 30n 0.00 30.1n 0.20 50n 0.20 50.1n 0.25 70n 0.25 70.1n 0.30
+ 90n 0.30 90.1n 0.35 110n 0.35 110.1n 0.40 126n 0.40 126.1n 0.45 142n 0.45 142.1n 0.50
+ 158n 0.50 158.1n 0.55 174n 0.55 174.1n 0.60 190n 0.60 190.1n 0.65 206n 0.65
+ 206.1n 0.70 222n 0.70 222.1n 0.75 238n 0.75 238.1n 0.80 254n 0.80)
bvc vcs 0 v=v(frac)*v(vdd)
rvc vcs vc 1k
chold vc 0 0.2p
cw_vc vc 0 10f

* band code at full swing
vsel0 sel0 0 0
vsel1 sel1 0 0
bband0 bs0 0 v=v(sel0)*v(vdd)
bband1 bs1 0 v=v(sel1)*v(vdd)
rband0 bs0 band0 1k
rband1 bs1 band1 1k
cw_band0 band0 0 6f
cw_band1 band1 0 6f

* temperature probe for the files and for restoring the corner
btemp tprobe 0 v=temper

* loaded as the top level loads it, with its wires; the buffer's and
* div16's inputs are capacitors on div2's outputs, since the divbuf bench
* runs them and they would double this deck's cost
xring vdd 0 vc band0 band1 out ring
xdiv2 vddiv 0 out clk160 clk160b div2
cw_out out 0 3f
cw_clk160 clk160 0 5f
cw_clk160b clk160b 0 3f
cbuffer clk160 0 2f
cdiv16 clk160b 0 6f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set best = 0
set bestmargin = -1000

* every band at the corner, and the one that holds 320 MHz best
foreach band 0 1 2 3
  let code = $band
  let bit1 = floor(code / 2)
  let bit0 = code - 2 * bit1
  alter vsel0 dc = $&bit0
  alter vsel1 dc = $&bit1
  tran 25p 254n 0 25p uic
  wrdata ring_band$band v(out) v(frac) v(vdd) i(vdd) v(tprobe) v(sel0) v(sel1)
  let half = v(vdd)[0] / 2
  meas tran plow trig v(out) val=$&half rise=1 td=76n targ v(out) val=$&half rise=3 td=76n
  meas tran phigh trig v(out) val=$&half rise=1 td=212n targ v(out) val=$&half rise=3 td=212n
  let top = 2 / phigh / 320e6 - 1
  let bottom = 1 - 2 / plow / 320e6
  let margin = (top + bottom - abs(top - bottom)) / 2
  let better = margin - ($bestmargin)
  if better gt 0
    set best = $band
    set bestmargin = "$&margin"
  end
end
let corner_temp = v(tprobe)[0]
let corner_vdd = v(vdd)[0]
set ctemp = "$&corner_temp"
set cvdd = "$&corner_vdd"
let code = $best
let bit1 = floor(code / 2)
let bit0 = code - 2 * bit1
alter vsel0 dc = $&bit0
alter vsel1 dc = $&bit1

* drift of that band over temperature and supply
option temp = -40
alter vdd dc = 1.71
alter vdiv dc = 1.71
tran 25p 254n 0 25p uic
wrdata ring_drift0 v(out) v(frac) v(vdd) i(vdd) v(tprobe) v(sel0) v(sel1)

option temp = -40
alter vdd dc = 1.89
alter vdiv dc = 1.89
tran 25p 254n 0 25p uic
wrdata ring_drift1 v(out) v(frac) v(vdd) i(vdd) v(tprobe) v(sel0) v(sel1)

option temp = 27
alter vdd dc = 1.71
alter vdiv dc = 1.71
tran 25p 254n 0 25p uic
wrdata ring_drift2 v(out) v(frac) v(vdd) i(vdd) v(tprobe) v(sel0) v(sel1)

option temp = 27
alter vdd dc = 1.89
alter vdiv dc = 1.89
tran 25p 254n 0 25p uic
wrdata ring_drift3 v(out) v(frac) v(vdd) i(vdd) v(tprobe) v(sel0) v(sel1)

option temp = 125
alter vdd dc = 1.71
alter vdiv dc = 1.71
tran 25p 254n 0 25p uic
wrdata ring_drift4 v(out) v(frac) v(vdd) i(vdd) v(tprobe) v(sel0) v(sel1)

option temp = 125
alter vdd dc = 1.89
alter vdiv dc = 1.89
tran 25p 254n 0 25p uic
wrdata ring_drift5 v(out) v(frac) v(vdd) i(vdd) v(tprobe) v(sel0) v(sel1)

* the corner itself last, so the deck ends at the corner temperature
option temp = $ctemp
alter vdd dc = $cvdd
alter vdiv dc = $cvdd
tran 25p 254n 0 25p uic
wrdata ring_drift6 v(out) v(frac) v(vdd) i(vdd) v(tprobe) v(sel0) v(sel1)
rusage totaltime
.endc
.end
