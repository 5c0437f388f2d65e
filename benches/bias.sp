bias trim sweep, one operating point per code

vsup vdd 0 {vdd}
ven enable 0 {vdd}
ren enable en 1k

vt0 drive0 0 0
vt1 drive1 0 0
vt2 drive2 0 0
vt3 drive3 0 0
vt4 drive4 0 0
vt5 drive5 0 0
vt6 drive6 0 0
rt0 drive0 trim0 1k
rt1 drive1 trim1 1k
rt2 drive2 trim2 1k
rt3 drive3 trim3 1k
rt4 drive4 trim4 1k
rt5 drive5 trim5 1k
rt6 drive6 trim6 1k

xbias vdd 0 en trim0 trim1 trim2 trim3 trim4 trim5 trim6 vr iref bias

* comparator input diode as the load
vmeas iref diode 0
xload diode diode 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tight tolerances for 0.005 % step resolution. the op amp loop gets a starting guess
* and gmin stepping straight away, because plain newton from zero can land in the
* negative-resistance branch of the res_xhigh_po voltage model (hundreds of volts).
.options reltol=1e-5 vntol=1e-9 abstol=1e-14 noopiter gminsteps=5
.nodeset v(xbias.src)={0.278*vdd} v(xbias.gate)={0.62*vdd}

.control
set num_threads=1

* bookkeeping lives in the const plot because every op adds a plot of its own
setplot const
let high = -1
op
let high = v(vdd)
destroy $curplot
if high <= 0
  echo "error: no operating point for the supply"
  quit 1
end
let current = vector(128) * 0
let reference = 0
let failed = 0
let sample = 0

let code = 0
while code < 128
  let bit = 0
  while bit < 7
    let level = high * (floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1)))
    alter vt$&bit dc = $&level
    let bit = bit + 1
  end
* a point counts only with the op amp in regulation and the source current matching
* the load. newton can stop early at tight reltol, so a point that fails is solved
* once more at reltol 1e-4 and must then pass the same checks.
  let attempt = 0
  let good = 0
  while attempt < 2
    if attempt = 1
      option reltol=1e-4
    end
    let sample = -1
    let device = 0
    let regulation = 1
    op
    let sample = i(vmeas)
    let device = @m.xload.msky130_fd_pr__nfet_01v8[id]
    let regulation = abs(v(xbias.src) - v(xbias.sel))
    if attempt = 1
      option reltol=1e-5
    end
    let good = 1
    if sample <= 0
      let good = 0
    else
      if abs(sample - device) > 1e-5 * sample
        let good = 0
      end
      if regulation > 5e-3
        let good = 0
      end
    end
    if good = 1
      let attempt = 2
    else
      let attempt = attempt + 1
      if attempt < 2
        destroy $curplot
      end
    end
  end
  if good = 0
    let failed = failed + 1
  end
  let current[code] = sample
  if code = 64
    let reference = v(vr)
  end
  destroy $curplot
  let code = code + 1
end

if failed > 0
  echo "error: $&failed codes without a valid operating point"
  quit 1
end

let middle = current[64]
let trim_low_pct = 100 * (current[0] / middle - 1)
let trim_high_pct = 100 * (current[127] / middle - 1)
let steps = abs(current[1,127] - current[0,126])
let trim_step_pct = 100 * vecmax(steps) / middle
let iref_ua = 1e6 * middle
let vr_v = reference
echo "trim_low_pct = $&trim_low_pct"
echo "trim_high_pct = $&trim_high_pct"
echo "trim_step_pct = $&trim_step_pct"
echo "iref_ua = $&iref_ua"
echo "vr_v = $&vr_v"
rusage time
quit 0
.endc
.end
