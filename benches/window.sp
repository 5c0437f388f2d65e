window trip levels and clock-to-flag delay into the capture flops
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vdd vdd 0 {vdd}

* clk10 through a copy of div16's last stage
* div16 run from 160 mhz slows the bench to about 20 s of cpu per simulated us at tt,
* so a pulse drives copies of its stage 4 slave inverter and output driver instead.
* with 0.3 ns input edges their clk10 edges come within 4% of the divider's at tt, ss and ff.
vclk clk_src 0 pulse(0 {vdd} 20n 300p 300p 49.7n 100n)
rclk clk_src clk_slave 2k
xsn clk_q clk_slave 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as div16
xsp clk_q clk_slave vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as div16
cw_clk_q clk_q 0 2.5f $ wire and the holding inverter
xon clk10 clk_q 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as div16
xop clk10 clk_q vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as div16
cw_clk10 clk10 0 15f $ as in mekref

* rest of the clk10 fan-out: non-overlap 1.6 ff and the logic's clock root 7.4 ff
cfanout clk10 0 9f

* vc in fractions of vdd, its knots 70 ns after a rising edge of clk10
* each window gets large steps past both thresholds, then ramps of 0.002 vdd a cycle
* up and down through each threshold
vvc vc_unit 0 pwl(
+ 0 0.5 290n 0.5 292n 0.95 490n 0.95 492n 0.5 690n 0.5 692n 0.05 890n 0.05 892n 0.5
+ 1.09u 0.5 1.092u 0.59 2.09u 0.61 3.09u 0.59 3.092u 0.41 4.09u 0.39 5.09u 0.41 5.092u 0.5
+ 5.49u 0.5 5.492u 0.95 5.69u 0.95 5.692u 0.5 5.89u 0.5 5.892u 0.05 6.09u 0.05 6.092u 0.5
+ 6.29u 0.5 6.292u 0.69 7.29u 0.71 8.29u 0.69 8.292u 0.31 9.29u 0.29 10.29u 0.31 10.292u 0.5)
evc vc_drive 0 vc_unit 0 {vdd}
rvc vc_drive vc 1k
chold vc 0 0.2p $ the comparator's hold capacitor
cw_vc vc 0 10f $ as in mekref

* narrow window first, wide from 5.24 us
vnarrow narrow_drive 0 pwl(0 {vdd} 5.24u {vdd} 5.2405u 0)
rnarrow narrow_drive narrow 1k
cw_narrow narrow 0 4f $ as in mekref

xwindow vdd 0 clk10 narrow vc above below window
cw_above above 0 4f $ as in mekref
cw_below below 0 4f $ as in mekref

* capture flops of the logic, on the falling edge of clk10
xcapture_above clk10 above vdd 0 0 vdd vdd above_q sky130_fd_sc_hd__dfrtn_1
xcapture_below clk10 below vdd 0 0 vdd vdd below_q sky130_fd_sc_hd__dfrtn_1

* the latch nodes carry a few fC, so the charge tolerance sits well under them. at
* the default 10 fC the lower latch decides wrongly within 0.005 vdd of its threshold.
.options chgtol=1e-16

.control
set num_threads=1
tran 10p 10.5u 0 5n
rusage time

* every measure below is preset and checked, since a failed meas keeps its old value
let supply = v(vdd)[0]
let half = supply / 2
let low_level = 0.1 * supply
let high_level = 0.9 * supply
let cycles = 104
let settle = 3
let clock = vector(cycles) * 0
let level = vector(cycles) * 0
let up = vector(cycles) * 0
let down = vector(cycles) * 0

* one reading a cycle, the flags and their captured copies at full levels
let search = 0
let m = 0
while m < cycles
  let edge_time = -1
  meas tran edge_time when v(clk10)=$&half rise=1 td=$&search
  if edge_time <= search
    echo "error: clk10 rising edge $&m missing"
    quit 1
  end
  let reading = -1
  let flag_up = -1
  let flag_down = -1
  let copy_up = -1
  let copy_down = -1
  let probe = edge_time + 45n
  let captured = edge_time + 95n
  meas tran reading find v(vc) at=$&edge_time
  meas tran flag_up find v(above) at=$&probe
  meas tran flag_down find v(below) at=$&probe
  meas tran copy_up find v(above_q) at=$&captured
  meas tran copy_down find v(below_q) at=$&captured
  if reading <= 0
    echo "error: no vc reading at clk10 edge $&m"
    quit 1
  end
  let full = (flag_up lt low_level | flag_up gt high_level) & (flag_down lt low_level | flag_down gt high_level)
  let full = full & (copy_up lt low_level | copy_up gt high_level) & (copy_down lt low_level | copy_down gt high_level)
  if full eq 0
    echo "error: a flag or its captured copy is not at a logic level after clk10 edge $&m"
    quit 1
  end
  let missed = ((flag_up gt half) ne (copy_up gt half)) | ((flag_down gt half) ne (copy_down gt half))
  if (m ge settle) & missed
    echo "error: a capture flop missed its flag after clk10 edge $&m"
    quit 1
  end
  let clock[m] = edge_time
  let level[m] = reading / supply
  let up[m] = flag_up gt half
  let down[m] = flag_down gt half
  let search = edge_time + 50n
  let m = m + 1
end

* clock-to-flag delay at every change of a decision
* the first readings only settle the latches from their power-up state
let delay_min = 1
let delay_max = -1
let edges = 0
let m = settle
while m < cycles
  let previous = m - 1
  let edge_time = clock[m]
  let search = clock[previous] + 45n
  let flag = 0
  while flag < 2
    if flag eq 0
      let changed = up[m] ne up[previous]
    else
      let changed = down[m] ne down[previous]
    end
    if changed
      let crossing = -1
      if flag eq 0
        meas tran crossing when v(above)=$&half cross=1 td=$&search
      else
        meas tran crossing when v(below)=$&half cross=1 td=$&search
      end
      if crossing <= edge_time
        echo "error: a flag moved before clk10 edge $&m"
        quit 1
      end
      let delay = crossing - edge_time
      if delay lt delay_min
        let delay_min = delay
      end
      if delay gt delay_max
        let delay_max = delay
      end
      let edges = edges + 1
    end
    let flag = flag + 1
  end
  let m = m + 1
end

* every crossing of a flag must be one of those edges
let watched = settle - 1
let watch_from = clock[watched] + 45n
let last = length(time) - 1
let before = last - 1
let later = time[1,$&last] gt watch_from
let swings_up = abs((v(above)[1,$&last] gt half) - (v(above)[0,$&before] gt half))
let swings_down = abs((v(below)[1,$&last] gt half) - (v(below)[0,$&before] gt half))
let crossings = mean((swings_up + swings_down) * later) * length(later)

* each flag rises and falls twice in each window
echo "flag_edges = $&edges"
if edges ne 16
  echo "error: $&edges flag edges where the stimulus makes 16"
  quit 1
end
if abs(crossings - edges) gt 0.5
  echo "error: the flags cross half supply $&crossings times for $&edges decisions"
  quit 1
end
let flag_delay_min_ns = 1e9 * delay_min
let flag_delay_max_ns = 1e9 * delay_max

* trip level of each slow pass, midway between the readings either side of its one flip
* passes: narrow high up and down, narrow low down and up, then the same in the wide window
let pass_start = vector(8)
let pass_start[0] = 11
let pass_start[1] = 21
let pass_start[2] = 31
let pass_start[3] = 41
let pass_start[4] = 63
let pass_start[5] = 73
let pass_start[6] = 83
let pass_start[7] = 93
let pass_above = vector(8) * 0
let pass_above[0] = 1
let pass_above[1] = 1
let pass_above[4] = 1
let pass_above[5] = 1
let trip = vector(8) * 0
let pass = 0
while pass < 8
  let first = pass_start[pass]
  let finish = first + 10
  let flips = 0
  let m = first
  while m < finish
    let previous = m - 1
    if pass_above[pass]
      let changed = up[m] ne up[previous]
    else
      let changed = down[m] ne down[previous]
    end
    if changed & (m eq first)
      echo "error: slow pass $&pass flips on its first reading"
      quit 1
    end
    if changed
      let trip[pass] = (level[m] + level[previous]) / 2
      let flips = flips + 1
    end
    let m = m + 1
  end
  if flips ne 1
    echo "error: slow pass $&pass flips $&flips times"
    quit 1
  end
  let pass = pass + 1
end
let narrow_high = (trip[0] + trip[1]) / 2
let narrow_low = (trip[2] + trip[3]) / 2
let wide_high = (trip[4] + trip[5]) / 2
let wide_low = (trip[6] + trip[7]) / 2
let least_gap = wide_high - narrow_high
if narrow_low - wide_low lt least_gap
  let least_gap = narrow_low - wide_low
end

echo "flag_delay_min_ns = $&flag_delay_min_ns"
echo "flag_delay_max_ns = $&flag_delay_max_ns"
echo "narrow_low = $&narrow_low"
echo "narrow_high = $&narrow_high"
echo "wide_low = $&wide_low"
echo "wide_high = $&wide_high"
echo "least_gap = $&least_gap"
quit 0
.endc
.end
