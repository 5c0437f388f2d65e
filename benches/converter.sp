converter start after en, and its effective capacitance over supply
vdd vdd 0 {vdd}

* clk10 as div16 delivers it, already running before en
vclk clk_drive 0 pulse(0 {vdd} 0 100p 100p 49.9n 100n)
rclk clk_drive clk 1k
cw_clk clk 0 15f

* sequencer outputs: en two clk10 cycles after the clock starts, start for 20 cycles of
* the parked clk10 after en (hold, measured below), park held so the comparator keeps vc
* mid-window
.param hold = 1.4u
ven en_drive 0 pulse(0 {vdd} 200n 100p 100p 1 2)
ren en_drive en 1k
vstart start_drive 0 pulse(0 {vdd} 200n 100p 100p {hold} 1)
rstart start_drive start 1k
vpark park_drive 0 {vdd}
rpark park_drive park 1k
vparklow parklow_drive 0 0
rparklow parklow_drive parklow 1k

* trim code 64
vt0 drive0 0 0
vt1 drive1 0 0
vt2 drive2 0 0
vt3 drive3 0 0
vt4 drive4 0 0
vt5 drive5 0 0
vt6 drive6 0 {vdd}
rt0 drive0 trim0 1k
rt1 drive1 trim1 1k
rt2 drive2 trim2 1k
rt3 drive3 trim3 1k
rt4 drive4 trim4 1k
rt5 drive5 trim5 1k
rt6 drive6 trim6 1k

xbias vdd 0 en trim0 trim1 trim2 trim3 trim4 trim5 trim6 vr iref bias
xnonoverlap vdd 0 clk ph1 ph1b ph2 ph2b sample nonoverlap
xconverter vdd 0 vr ph1 ph1b ph2 ph2b start icnv converter
cw_vr vr 0 5f
cw_sample sample 0 6f

* comparator as the load of both currents, through meters
vmref iref iref_load 0
vmcnv icnv icnv_load 0
cw_iref iref_load 0 8f
cw_icnv icnv_load 0 8f
xcomparator vdd 0 en park parklow sample iref_load icnv_load vc comparator
cw_vc vc 0 10f

* the ring parked in band 1 at mid-window with div2 as its load, on its own supply, which
* is cut once its period is measured
.param ring_supply = 0
vring ring_vdd 0 {ring_supply}
vring_vc ring_vc 0 {ring_supply / 2}
vring_band0 ring_band0 0 {ring_supply}
vring_band1 ring_band1 0 0
xring ring_vdd 0 ring_vc ring_band0 ring_band1 ring_out ring
xring_div ring_vdd 0 ring_out ring_half ring_halfb div2
cw_ring_half ring_half 0 5f
cw_ring_halfb ring_halfb 0 5f

* power-up state of the converter: cb discharged, and comp and gate at vdd because
* cc hangs from vdd. an operating point holds the phases still instead and leaves x
* near 1.3 v, which only a stopped clock gives.
.ic v(xconverter.x)=0 v(xconverter.comp)={vdd} v(xconverter.gate)={vdd}

.save v(vdd) v(vr) i(vmref) i(vmcnv) v(ring_vdd) v(ring_half)

* trtol=2 tightens the truncation error check. at the default of 7, the period means of
* icnv scatter by up to 1% with 2 ns steps and 0.2% with 1 ns steps, which the start band
* and the ceff window both read. at trtol=2 with steps up to 5 ns, ceff reads within 0.04%
* of a run held to 0.2 ns steps at every corner and supply.
.options trtol=2
.tran 0.5n 4u 0 5n

.control
set num_threads=1

* start's length, 20 clk10 cycles of 16 div2 periods each, from the ring alone at the
* corner's supply with the rest of the deck and its initial conditions at 0 v, which
* the start from all nodes at 0 needs
let supply_now = @vdd[dc]
set supply_text = "$&supply_now"
alterparam ring_supply = $&supply_now
alterparam vdd = 0
reset
tran 20p 160n 0 20p uic
let ring_level = v(ring_vdd)[0] / 2
let ring_span = -1
meas tran ring_span trig v(ring_half) val=$&ring_level rise=3 targ v(ring_half) val=$&ring_level rise=11
if ring_span le 0
  echo "error: the parked ring did not run"
  quit 1
end
let hold = 20 * 16 * ring_span / 8
let clk10_mhz = 1e-6 / (16 * ring_span / 8)
if clk10_mhz lt 5
  echo "error: parked clk10 at $&clk10_mhz MHz"
  quit 1
end
if clk10_mhz gt 20
  echo "error: parked clk10 at $&clk10_mhz MHz"
  quit 1
end
let hold_us = 1e6 * hold
set hold_text = "$&hold_us"
set clk10_text = "$&clk10_mhz"
alterparam hold = $&hold
alterparam ring_supply = 0
alterparam vdd = $supply_text
reset
destroy all

* clk10 period and en time, as in vclk and ven, and the run lengths, the corner's as in .tran
* a 4 us corner's run still reads start with the swapped boost inputs fault, whose icnv
* settles 2.66 us into the run at ff, before the last 10 periods begin
let period = 100n
let enable = 200n
let corner_length = 4u
let supply_length = 3.5u
let runs = 0

* the corner's own supply first (0), then the rest of 1.71, 1.8 and 1.89 v
foreach supply 0 1.71 1.8 1.89
  let level = $supply
  let skip = 0
  if level gt 0
    let corner_level = $corner_vdd
    if abs(level - corner_level) lt 1e-3
      let skip = 1
    else
      alterparam vdd = $supply
      reset
    end
  end
* the other supplies need only a settled ceff, and at tt and ff their 3.5 us runs read
* within 0.016% of 5 us runs, so only the corner's run, which measures start, is longer
  if skip eq 0
    if level eq 0
      let tstop = corner_length
      run
    else
      let tstop = supply_length
      tran 0.5n $&supply_length 0 5n
    end
    rusage time tranpoints traniter
    linearize
    let points = length(time)
    let step = time[1] - time[0]
    let span = floor(period / step + 0.5)
    let window = 10 * span
    let stop = time[points - 1]
    if points lt 2 * window
      echo "error: transient ended at $&stop s"
      quit 1
    end
    if abs(stop - tstop) gt 2 * step
      echo "error: transient ended at $&stop s"
      quit 1
    end
* a failed step leaves these values, which the checks below catch
    let final_cnv = -1
    let vr_mean = -1
    let ceff = -1
    let charge_cnv = integ(i(vmcnv))
    let final_cnv = (charge_cnv[points - 1] - charge_cnv[points - 1 - window]) / (window * step)
    let vr_mean = mean(v(vr)[points - 1 - window, points - 1])
    if final_cnv le 0
      echo "error: no converter current"
      quit 1
    end
    if vr_mean le 0.1
      echo "error: vr missing"
      quit 1
    end
    let ceff = final_cnv * period / vr_mean
    if ceff le 0
      echo "error: no effective capacitance"
      quit 1
    end
    if level eq 0
      let corner_level = v(vdd)[points - 1]
      set corner_vdd = "$&corner_level"

* start, on the run at the corner's own supply. a current counts as settled from the
* end of the last clk10 period whose mean lies outside its band (0.2% for iref, 1% for
* icnv) around its running value, the mean over the last 10 periods of the run.
* start_us is the time from the bias settled to the converter settled, and 0 when the
* converter settles first.
      let final_ref = -1
      let last_cnv = -1
      let last_ref = -1
      let charge_ref = integ(i(vmref))
      let final_ref = (charge_ref[points - 1] - charge_ref[points - 1 - window]) / (window * step)
      if final_ref le 0
        echo "error: no bias current"
        quit 1
      end
      let mean_cnv = (charge_cnv[span, points - 1] - charge_cnv[0, points - 1 - span]) / (span * step)
      let mean_ref = (charge_ref[span, points - 1] - charge_ref[0, points - 1 - span]) / (span * step)
      let ends = time[span, points - 1]
      let index = vector(length(ends))
      let last_cnv = vecmax((abs(mean_cnv / final_cnv - 1) gt 0.01) * index)
      let last_ref = vecmax((abs(mean_ref / final_ref - 1) gt 0.002) * index)
* both currents start far from their running values, so a band that is never left
* means the detection failed
      if last_cnv lt 1
        echo "error: icnv never outside 1%"
        quit 1
      end
      if last_ref lt 1
        echo "error: iref never outside 0.2%"
        quit 1
      end
      let settled_cnv = ends[last_cnv]
      let settled_ref = ends[last_ref]
      let limit = stop - window * step
* a converter that never settles reads the run's own bound, which fails the row
      if settled_cnv ge limit
        echo "note: icnv still outside 1% at the end of the run, start_us is a lower bound"
        let settled_cnv = limit
      end
      if settled_ref ge limit
        echo "error: iref still outside 0.2% at the end of the run"
        quit 1
      end
      if settled_ref lt enable
        echo "error: iref settled before en"
        quit 1
      end
      let start_us = 1e6 * (settled_cnv - settled_ref)
      if start_us lt 0
        let start_us = 0
      end
      let bias_us = 1e6 * (settled_ref - enable)
      let converter_us = 1e6 * (settled_cnv - enable)
      let icnv_ua = 1e6 * final_cnv
      let ceff_pf = 1e12 * ceff
      set start_text = "$&start_us"
      set bias_text = "$&bias_us"
      set converter_text = "$&converter_us"
      set icnv_text = "$&icnv_ua"
      set ceff_text = "$&ceff_pf"
      set low_text = "$&ceff"
      set high_text = "$&ceff"
      set sum_text = "$&ceff"
    else
      let low = $low_text
      let high = $high_text
      let sum = $sum_text + ceff
      if ceff lt low
        let low = ceff
      end
      if ceff gt high
        let high = ceff
      end
      set low_text = "$&low"
      set high_text = "$&high"
      set sum_text = "$&sum"
    end
    let supply_level = v(vdd)[points - 1]
    echo "supply $&supply_level V: icnv $&final_cnv A, vr $&vr_mean V, ceff $&ceff F"
    destroy all
    let runs = runs + 1
  end
end

if runs lt 3
  echo "error: only $&runs supply runs"
  quit 1
end
let low = $low_text
let high = $high_text
let ceff_mean = $sum_text / runs
let ceff_shift_pct = 100 * (high - low) / ceff_mean
let start_us = $start_text
let bias_us = $bias_text
let converter_us = $converter_text
let icnv_ua = $icnv_text
let ceff_pf = $ceff_text
let hold_us = $hold_text
let clk10_mhz = $clk10_text
echo "parked_clk10_mhz = $&clk10_mhz"
echo "start_hold_us = $&hold_us"
echo "start_us = $&start_us"
echo "bias_us = $&bias_us"
echo "converter_us = $&converter_us"
echo "icnv_ua = $&icnv_ua"
echo "ceff_pf = $&ceff_pf"
echo "ceff_shift_pct = $&ceff_shift_pct"
rusage totalcputime
quit 0
.endc
.end
