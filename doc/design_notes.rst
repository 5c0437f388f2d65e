Design notes
============

Each entry is a failure met while designing, with its cause and the fix now
in the circuit. Figures come from plain ngspice runs of the schematic unless
an entry says otherwise.

Loop
----

The loop was first closed with every block behavioural
(benches/behavioural, ``make behavioural``), to prove the polarities and the
sign of the feedback before any transistor was placed. The blocks were then
swapped for their transistor circuits, the dividers, non-overlap generator and
buffer first.

Behavioural dividers never toggled
   The XSPICE toggle flip-flops had their set and reset pins tied to the
   logic-high node, so both were asserted and the state stayed unknown. The
   stand-ins now tie both to a pull-down and start from a known state.

Start offset read too small
   The first converter period was taken as the start frequency, but the first
   sample pulse can come within 30 ns of the start, and the period then mixes
   the preset with the first correction (9% read for a 13% preset). The bench
   now takes the start from the first few output periods, before any sample.

Transistor loop railed at the start
   The first whole transistor run at tt (3 us, 1247 s of CPU) drove vc to the
   supply within 0.7 us and was still 10% off at the end. The operating
   point holds the phases still, so the converter's regulation starts idle
   (x near 0.88 V, its pfet off) and Icnv stays near zero until its
   integrator has slewed, while Iref charges Cc. The bench now runs the
   converter and its non-overlap generator alone at the preset rate for 80
   converter periods first, and starts the loop with the converter's slow
   nodes (x, the integrator and the pfet gate) at their running values.

No start point at ss
   The bench first picked the band nearest mid-window and asked for a start
   14% below the target. At ss that band (band 3, 266 to 367 MHz over the
   window) reaches neither 18% below nor 18% above, and at ss the final
   frequency itself lies about 6% under the target, so a start 14% below
   read only 8.8% off the final one. The start is now 18% off the target,
   and the bench falls back to the next band that holds the target and
   reaches a start point (band 2 at ss).

Converter start-up too slow for the lock-time budget (open)
   From its operating point the converter needs about 5 us to reach its
   running state at tt, because the integrator capacitor slews on the
   folded cascode's 1.1 uA. The lock-time budget allows 0.3 us for the bias
   and nothing for the converter. A faster integrator path, or keeping the
   sequencer's park until the converter has settled, must come with the
   logic and the model.

Cost of the transistor loop
   The settling run (3.6 us of transient, about 17,000 time points a
   microsecond at 4.4 Newton iterations each, on about 650 MOSFETs) took the
   CPU seconds below in the CI run of ``signoff run``, with the other benches
   sharing the 8 cores. The trim tree of the bias alone is about 40% of the
   evaluation cost. KLU and device bypass are set in the loop deck; each
   cut the analysis time of a 60 ns test by 15% and 21%, tried one at a
   time. An earlier tt run with a 14% start, alone on the machine, took
   1317 s.

   ====== ============ ============
   Corner CPU seconds  settle_us
   ====== ============ ============
   tt     1757         1.78
   ss     1688         1.75
   ff     1993         2.46
   ====== ============ ============

ring
----

The ring departs from the plan in one respect. Every stage has poly
resistors (res_generic_po) from its virtual rails to the supplies, carrying
about two thirds of the stage current, and the vc-driven starving devices
carry the rest. The resistors keep the ring running at vc = 0 in every band,
which the start-up case S1 of the design review needs, and they are what
holds each band within 2:1 over the window.

What the ring reaches, in MHz at vc of 0.30 and 0.70 vdd, with div2 as its
load (ring bench deck run in plain ngspice on the schematic; the band
figures that the signoff run of the same deck prints are equal to this run's):

====== ============ ============ ============ ============
Corner band 0       band 1       band 2       band 3
====== ============ ============ ============ ============
tt     205 to 364   264 to 415   305 to 480   363 to 528
ss     149 to 250   192 to 287   223 to 332   266 to 367
ff     279 to 527   358 to 594   413 to 686   491 to 749
====== ============ ============ ============ ============

The fastest band reaches 367 MHz at ss (352 MHz needed) and the slowest
comes down to 279 MHz at ff (288 MHz needed). The inverters and the output
buffer use the minimum length for that ss figure, and the vc devices use
1.35 and 2.37 um.

Span of 2.5 to 4:1 with vc alone
   With vc-only starving the nfet threshold (about 0.65 V) sits near the
   bottom of the window, so the bottom of each band collapsed. The
   always-on resistor legs now carry most of the current.

Bands not monotonic in code
   With the band switches on the rail side, an off leg's node floated and
   acted as a charge reservoir. The switches now sit on the virtual-rail side,
   so an off leg rests at the rail through its resistor.

Wrong pfet copy ratios
   Copies scaled in W or L fall into other model bins (narrow-width and
   short-length effects), and the ratio came out wrong. Every pfet copy now
   has the size of the diode.

Slow pfet bias at low vc
   A long-L mirror took over 20 ns to settle at ss, a pole inside the loop.
   The diode and its copies are now L = 0.35 um.

Band 1 faster than band 2
   The channel capacitance of long-L vc devices on the virtual rail acted as
   a charge reservoir. The vc device was left out of the band0 leg.

Narrow overlap under 4% at ss
   The vc gain was weak at 0.4 vdd at ss. The vc nfets are now the low-Vt
   device.

Lock voltage drift larger than the threshold gap (open)
   Over -40 to 125 C and 1.71 to 1.89 V the vc that holds 320 MHz moves by
   192 mV at tt, 386 mV at ss and 115 mV at ff (ring bench, plain ngspice,
   schematic), against a narrow-to-wide gap of 0.10 vdd. Supply is the main
   cause: the resistor legs and the unstarved inverters speed up with vdd.
   A regulated ring supply or supply-independent fixed legs would fix it,
   and neither is built yet, so drift_margin stays on the pending list.

bias
----

Mirror headroom
   A regular pfet needs about 1.1 V of source-gate voltage at 5 uA, which
   left the cascoded mirror no headroom at 1.71 V. The mirror and op amp
   pfets and the pass nfet are low-Vt devices.

Op amp railed at ss, cold, code 127
   The pass nfet had 7 mV across it. The mirror pfets were widened to
   w = 64, l = 4 and the cascode-bias resistor lowered from 50 to 35 kOhm,
   which leaves 0.10 V.

Step of 0.503% at ff, hot
   The input pair entered triode at low input voltage, so the offset moved
   with code. Wider nfet loads fixed it.

Mirror ratio drifted 1.5% at ff
   The input-side cascode was in triode when hot. The cascodes are now
   w = 128, l = 2 (0.40% drift).

Upper steps 0.15% large at 125 C
   Junction leakage of the tree (about 43 pA a tap) loaded the string. The
   divider current was doubled to 5 uA.

Slow operating points
   The 0.42/0.15 nfet prints a model warning on every instance at ss and
   ff. The tree and its inverters use 0.5/0.18.

False operating point of res_xhigh_po
   The resistor's voltage law has a false solution at hundreds of volts that
   Newton can fall into. The bias bench gives the op amp loop a starting
   guess and goes to gmin stepping, a cross-check of source and load current
   catches a false convergence, and the loop bench sets a nodeset on the
   forced node.

res_xhigh_po loses its temperature coefficient in ngspice (open)
   The kit's res_xhigh_po body resistance is an expression of its terminal
   voltages, and ngspice then ignores the body model's TC1, so Rn is flat
   with temperature in simulation. R spans about 10.8% over -40 to 125 C as
   simulated, against 1.0% to 1.3% with the model's own coefficient (Rn at
   28.25% of R). The refpath bench will have to face this, and it is noted
   on the pending list.

converter
---------

Op amp gain too low
   A five-transistor op amp with a weak-inversion pair moved Ceff by 1.0%
   over supply and 1.7% over temperature, because the gate voltage that the
   regulating pfet needs follows vdd and temperature and the pair rectified
   the 50 mV sawtooth on x. The op amp is now a folded cascode with a linear
   pair and a PI network on the pfet gate.

Loop-speed error
   The op amp holds the average of x at Vr, but the charge drawn is set by x
   at the end of ph1, about 2 mV lower, and that gap followed the pfet's gm
   with temperature. res_xhigh_po source degeneration and an 8 pF Cb fixed
   it.

Triode at ss, -40 C, 1.71 V
   A w = 4 regulating pfet had 0.13 V across it and Ceff came out 0.55% low.
   It is now w = 8 with a larger cascode-bias drop.

Sizes with no valid model
   A pfet of w = 0.42, l = 20 stops ngspice at ss, and a pfet of w = 2,
   l = 0.5 gave a broken operating point at ff and -40 C. The start-up pfet
   is now l = 8 and the regulating pair l = 1.

Slow settling tail
   The PI zero leaves a tail of about 1.5 us, so 6 us runs read about 0.3%
   off. Converter characterisation runs last 12 us.

comparator
----------

Output current moved 0.42% to 0.71% over the window
   With the mirror drains at 0.19 V the l = 4 nfets were nearly in triode,
   where this kit gives only 1 to 2 MOhm. Wide weak-inversion mirrors, long
   cascodes and replica bias now hold the drains near 0.3 V (0.05% at worst).

Output switch at the top of the window at ss
   A minimum regular pfet in the output switch had a high resistance there
   and cost the pfet cascode its headroom. It is a low-Vt device now.

Slow cascode bias start
   1 uA into about 3 pF of cascode gates took 1.5 us. The bias is held high
   while en is low.

False DC solution
   The park divider's middle node floated in run mode and the solver put it
   at -1.8 V, so the first sweep point read -258 uA. Only the top of the
   divider is switched now, so the middle rests at vss.

Step on Cc at park release
   Cutting the outputs while parked collapsed the cascode sources, and Cc
   dropped 74 mV at release. The outputs are steered to the rails instead.

Leakage at ff, 125 C
   Minimum-length steering switches leaked and the output change reached
   0.12%. They are now l = 2.

Pedestal on vc
   The track-and-hold switch left 1.2 to 2 mV on vc. An nfet dummy driven one
   inverter after the switch and a pfet dummy under half size cancel it.

Park too slow at ss, -40 C, 1.71 V (open)
   From vdd, Cc and vc are still 67 mV off after 100 ns and settle in about
   200 ns, because the pull-down follower's gate slews on 2 uA. A larger
   current made the match worse and was reverted.

window
------

Bias starved
   A stacked pfet diode, resistor and nfet diode gave 0.1 uA instead of
   0.5 uA, because the pfet needs about 1.05 V at 0.2 uA. The resistor now
   feeds the nfet diode alone and a mirror leg makes the pfet bias.

Mirror ratios set by width
   A 2:1 mirror made by width gave 1.24 (pfet) and 2.3 (nfet), because the
   two widths fall in different model bins. Unit devices are repeated.

Offset and toggling
   Diode-loaded preamplifiers had a gain near 1, and the set-reset latch
   loaded the two latch outputs differently with its state, giving 3.6 mV of
   offset and toggling over 5 mV. The preamplifiers have 1.8 MOhm loads (gain
   about 5) and inverters sit between each latch and its set-reset latch.

Slow lower latch
   The pfet latch with regular-Vt cross pfets stayed metastable for 3 to
   5 ns. Low-Vt cross pfets decide in under 1.3 ns.

Decisions that differ by tolerance
   With the default tolerance, cycles with identical inputs decided
   differently within 1.5 mV of a threshold. Trip points are measured with
   reltol = 1e-5. The loop bench keeps the default, because a dither of the
   flags does not act on the loop.

div2
----

Duty cycle off at ss
   The first cut gave 50.98% on out and 48.93% on outb at ss. The slave node
   rose about 26 ps slower than it fell, because the minimum-size input pfet
   passed a high slowly and a strong keeper pull-up fought the fall. The
   slave's input pfet was widened to 0.84 um, the keeper's pull-up cut to
   0.42 um, and the outb inverter and output nfets were resized. The worst
   duty is now 49.65% (outb, ss at -40 C).

nonoverlap
----------

Gap too short at ff
   A gap cell with an l = 0.5 um receiver behind a 30 um poly resistor gave
   1.07 ns at ff, because most of the delay sat in gates that are 1.8 times
   slower at ss than at ff. The receiver is now an l = 1 um inverter whose
   gate is the delay capacitor, with the resistor set for 1.42 ns at tt.

Phase complements led the phases
   ph1b and ph2b led ph1 and ph2 by up to 68 ps at ss and -40 C, because the
   true phase has one more stage. The predriver was widened and the
   complement driver weakened, and the two now cross within 25 ps.

Gap cell spread
   A minimum-length receiver behind a 90 um resistor made the ss to ff ratio
   of the gap 1.82, because the resistor's own capacitance and the receiver
   threshold dominated. The l = 1 um receiver gate is now the capacitor.

buffer
------

Power over budget
   The first cut (a 36/15 um pin driver, taper 3.5) gave 50 ps edges and drew
   194 uW at tt, of which the 200 fF pin takes 104 uW. The stages were
   shrunk to a 16/6.5 um driver with tapers of 2.4 to 2.7, which gives edges
   of 85 to 121 ps and 148 uW, within the 150 uW budget.

div16
-----

No failure was met. The master input of each stage is a clocked inverter
driven from the stage's output, because a pass gate from the slave's storage
node would let two nodes of opposite value share charge when the clock
falls.
