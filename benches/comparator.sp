comparator output current over the control window
.options method=trap

vdd vdd 0 {vdd}

* control inputs: enabled, not parked, hold switch held closed so vc follows cc
ven en_drive 0 {vdd}
ren en_drive en 1k
vpark park_drive 0 0
rpark park_drive park 1k
vsample sample_drive 0 {vdd}
rsample sample_drive sample 1k

* equal input currents sourced into the ports
iiref vdd iref 5u
iicnv vdd icnv 5u

* vc forced through a meter, which reads the current out of the block
vforce force 0 {0.5*vdd}
vmeter vc force 0

xcomparator vdd 0 en park 0 sample iref icnv vc comparator

.control
set num_threads=1
op
let lo = 0.3*v(vdd)
let hi = 0.7*v(vdd)
let step = 0.005*v(vdd)
dc vforce $&lo $&hi $&step

* every check below must pass, since an error alone leaves ngspice exiting 0
let ok = 0
let iref_a = 5e-6
let iout = i(vmeter)
let swept = v(force)
let mid = 0.5*v(vdd)[0]
if length(iout) lt 81
  echo "error: sweep ended early"
  quit 1
end
if abs(swept[40] - mid) gt 1e-6
  echo "error: sweep misses mid-window"
  quit 1
end
let iout_change_pct = 100*(vecmax(iout) - vecmin(iout))/iref_a
let iout_offset_pct = 100*iout[40]/iref_a
let ok = (iout_change_pct ge 0)*(abs(iout_offset_pct) lt 100)
if ok lt 1
  echo "error: figures not computed"
  quit 1
end
print iout_change_pct
print iout_offset_pct
quit 0
.endc

.end
