divider chain and pin buffer: duty cycle at the loaded clock pin

vdd vdd 0 {vdd}

* 320 mhz clock through a copy of the ring's output stage
vring ring_src 0 pulse(0 {vdd} 2n 300p 300p 1.2625n 3.125n) $ slow edges of a starved stage
rring ring_src ring_n7 2k $ source impedance of that stage
cw_ring_n7 ring_n7 0 5f $ long return wire, as in the ring
xpo1 ring_ob ring_n7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the ring
xno1 ring_ob ring_n7 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the ring
cw_ring_ob ring_ob 0 1f $ wire
xpo2 ring_out ring_ob vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as the ring
xno2 ring_out ring_ob 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the ring

* dividers and buffer as placed in mekref
xdiv2 vdd 0 ring_out clk160 clk160b div2
xdiv16 vdd 0 clk160b clk10 div16
xbuffer vdd 0 clk160 clk_out buffer
cw_ring_out ring_out 0 3f $ ring beside div2
cw_clk160 clk160 0 5f $ div2 to the buffer
cw_clk160b clk160b 0 3f $ div2 beside div16
cw_clk10 clk10 0 15f $ to the non-overlap generator, window and logic
cpin clk_out 0 200f $ clock pin

* clk10 fan-out: non-overlap 1.6 ff and window 4.9 ff (charge over swing at tt),
* logic clock root taken as a clkbuf_16 at 7.4 ff
cclk10 clk10 0 14f

.control
set num_threads=1
tran 5p 190n 0 10p

* every measure below is preset to -1 and checked, since a failed meas keeps its old value
let half = v(vdd)[0] / 2
let settle = 30n
let count = 20
let start = -1
meas tran start when v(clk_out)=$&half rise=1 td=$&settle
if start < 0
  echo "error: clk_out does not toggle after settling"
  quit 1
end

* high time summed over count periods from the first rising edge
let high = 0
let index = 1
while index <= count
  let rising = -1
  let falling = -1
  meas tran rising when v(clk_out)=$&half rise=$&index td=$&settle
  meas tran falling when v(clk_out)=$&half fall=1 td=$&rising
  if rising < 0 | falling < rising
    echo "error: clk_out edge $&index missing"
    quit 1
  end
  let high = high + falling - rising
  let index = index + 1
end
let stop = -1
let edge = count + 1
meas tran stop when v(clk_out)=$&half rise=$&edge td=$&settle
if stop < 0
  echo "error: clk_out edge $&edge missing"
  quit 1
end
let period = (stop - start) / count
let duty_pct = 100 * high / (stop - start)

* clk_out must be the 320 mhz source divided by 2
if abs(period / 6.25n - 1) > 0.01
  echo "error: clk_out period is not twice the source period"
  quit 1
end

* clk10 must be clk_out divided by 16, one period from either edge
let ten_start = -1
let ten_stop = -1
meas tran ten_start when v(clk10)=$&half cross=1 td=$&settle
meas tran ten_stop when v(clk10)=$&half cross=3 td=$&settle
if ten_start < 0 | ten_stop < ten_start
  echo "error: clk10 does not toggle after settling"
  quit 1
end
let clk10_mhz = 1e-6 / (ten_stop - ten_start)
let ratio = (ten_stop - ten_start) / period
if abs(ratio - 16) > 0.05
  echo "error: clk10 period is $&ratio clk_out periods, not 16"
  quit 1
end

print duty_pct
print clk10_mhz
quit 0
.endc
.end
