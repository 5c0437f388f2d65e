bias trim sweep into the comparator, one operating point per code

vsup vdd 0 {vdd}
ven enable 0 {vdd}
ren enable en 1k

* trim code as a swept level, each bit at full swing
vcode code 0 0
bt0 drive0 0 v=v(vdd)*(floor(v(code)+0.5) - 2*floor((v(code)+0.5)/2))
bt1 drive1 0 v=v(vdd)*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
bt2 drive2 0 v=v(vdd)*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
bt3 drive3 0 v=v(vdd)*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
bt4 drive4 0 v=v(vdd)*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
bt5 drive5 0 v=v(vdd)*(floor((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64))
bt6 drive6 0 v=v(vdd)*(floor((v(code)+0.5)/64) - 2*floor((v(code)+0.5)/128))
rt0 drive0 trim0 1k
rt1 drive1 trim1 1k
rt2 drive2 trim2 1k
rt3 drive3 trim3 1k
rt4 drive4 trim4 1k
rt5 drive5 trim5 1k
rt6 drive6 trim6 1k

xbias vdd 0 en trim0 trim1 trim2 trim3 trim4 trim5 trim6 vr iref bias

* the next stage as the load: the comparator running, its hold switch closed
* and vc forced mid-window, with icnv fed a copy of iref as at the loop's balance
vmeas iref iref_in 0
vpark park_drive 0 0
rpark park_drive park 1k
vparklow parklow_drive 0 0
rparklow parklow_drive parklow 1k
vsample sample_drive 0 {vdd}
rsample sample_drive sample 1k
ficnv vdd icnv vmeas 1
vforce force 0 {0.5*vdd}
vmeter vc force 0
xcomparator vdd 0 en park parklow sample iref_in icnv vc comparator

* tight tolerances for 0.005 % step resolution. the op amp loop gets a starting guess
* and gmin stepping straight away, because plain newton from zero can land in the
* negative-resistance branch of the res_xhigh_po voltage model (hundreds of volts).
* the stepping is first ngspice's own dynamic one: five fixed spice3 steps failed
* at codes above 82 when cold on the primary set, and ngspice then fell back on a
* transient that leaves no true solution
.options reltol=1e-5 vntol=1e-9 abstol=1e-14 noopiter
.nodeset v(xbias.src)={0.278*vdd} v(xbias.gate)={0.62*vdd} v(iref_in)={0.35*vdd} v(icnv)={0.35*vdd}

.control
set num_threads=1

* bookkeeping lives in the const plot because every op adds a plot of its own
setplot const
let current = vector(128) * 0
let reference = 0
let failed = 0
let worst = 0

* a code counts only with the op amp in regulation and the comparator balanced.
* the comparator's output is its copy of the current in its iref diode less its
* copy of the meter's, so a point that is no true solution shows there first: a
* transient operating point left 120% of iref there at tt where the solution
* leaves 0.008%, and the worst true solution 0.042%. the dynamic steps fell into
* the false branch at code 77 at ff and at code 112 at ss with low r and c at
* 125 c, so a code that fails is solved again with five fixed gmin steps, which
* found code 77. next it is solved at a gmin of 1e-11, which stays on the true
* branch but moves iref by 2e-4, and from there at the gmin of 1e-12 by the
* transient operating point alone, which found code 112. last comes reltol 1e-4
let code = 0
while code < 128
  alter vcode dc = $&code
  let attempt = 0
  let good = 0
  while attempt < 4
    if attempt = 1
      option gminsteps=5
    end
    if attempt = 2
      option gmin=1e-11
      op
      destroy $curplot
      option gmin=1e-12 noopiter=0 gminsteps=0 srcsteps=0
    end
    if attempt = 3
      option reltol=1e-4
    end
    let sample = -1
    let out = 1
    let regulation = 1
    op
    let sample = i(vmeas)
    let out = abs(i(vmeter))
    let regulation = abs(v(xbias.src) - v(xbias.sel))
    option noopiter gminsteps=1 srcsteps=1 gmin=1e-12 reltol=1e-5
    let good = 1
    if sample <= 0
      let good = 0
    else
      if out > 2e-3 * sample
        let good = 0
      end
      if regulation > 5e-3
        let good = 0
      end
    end
    if good = 1
      let attempt = 4
    else
      let attempt = attempt + 1
      if attempt < 4
        destroy $curplot
      end
    end
  end
  if good = 0
    let failed = failed + 1
  else
    if out > worst * sample
      let worst = out / sample
    end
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
let balance_pct = 100 * worst
echo "trim_low_pct = $&trim_low_pct"
echo "trim_high_pct = $&trim_high_pct"
echo "trim_step_pct = $&trim_step_pct"
echo "iref_ua = $&iref_ua"
echo "vr_v = $&vr_v"
echo "balance_pct = $&balance_pct"
rusage time
quit 0
.endc
.end
