Design notes
============

Each entry is a failure met while designing, with its cause and the fix now
in the circuit. Figures come from plain ngspice runs of the schematic unless
an entry says otherwise.

Loop
----

The loop was first closed with every block behavioural, to prove the
polarities and the sign of the feedback before any transistor was placed. The
blocks were then swapped for their transistor circuits, the dividers,
non-overlap generator and buffer first. The stand-ins were removed once the
loop bench fitted the model from the blocks' own runs, because that fit needs
the transistor blocks' inner nodes.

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

Converter start-up too slow for the lock-time budget
   From its operating point the converter needed about 5 us to reach its
   running state at tt, because the integrator capacitor slews on the
   folded cascode's 1.1 uA. The converter now has a start input, and the
   entry under converter gives its start times.

Preset erased by the start park
   The converter's start is raised together with park for the start count
   after en, and park holds Cc and vc mid-window, so a preset made with
   ``.ic`` is gone when the count ends. Manual entry keeps park low but
   raises no start. The bench therefore enables the part normally and writes
   manual entry so that it takes effect on the clk10 edge that ends the
   count. The loop then leaves the comparator's park level in the manual
   band. Where that level lies too near the balance, a few cycles of manual
   entry in another band pull vc away first. The model chooses the bands and
   the number of cycles, and a detour plan must give at least 13% both with
   the model as fitted and with the converter fully started, because the
   model's converter start after the count disagreed with the transistors
   (+16.5% predicted, -10.2% on transistors, in one tt run).

XSPICE tightened the time step
   With the logic in d_cosim, ngspice cut trtol from 7 to 1 for the whole
   circuit. A 0.3 us run took 8,550 time points and 136 s of CPU, against
   5,040 points and 92 s with ``set xtrtol=7``. The deck keeps ngspice's
   default for the analog part, and the step limit still gives 50 points a
   ring cycle.

Trim at ss asked for code 127
   The loop bench first trimmed on the model fitted at the corner's own
   conditions and carried the reference to 27 C with the primary set's
   drift. Under signoff's set Rn has no temperature coefficient, so the
   fit's reference at 125 C was about 5% low against the same set at 27 C,
   the search ended at code 127 with cal_error, and no band held a preset at
   that code, so the ss run of the CI run stopped before its transistor
   run. The bench now fits the blocks again at 27 C and 1.8 V for the trim
   wherever the corner stands elsewhere, as the model row trim is judged,
   and trims to code 121 at ss and 11 at ff.

Hold creep from device bypass
   In the first transistor loop at tt, vc rose at a steady rate through
   every hold, 2.7 to 3.6 mV per converter period averaged over the ring's
   ripple, as if 10 nA flowed into the held node. The comparator with its
   real loads (ring with div2, window clocked at 10 MHz, non-overlap
   generator from a 10 MHz source, equal input currents) moved vc by under
   0.15 mV a period at every corner, and by 1.1 to 4.5 mV once the loop
   deck's ``bypass=1`` was added. The whole loop without bypass gives
   0.08 mV a period and a period spread of 0.383% at tt (0.547% with
   bypass), 0.143% at ss and 0.298% at ff, in plain ngspice runs of the
   earlier loop deck. Bypass reuses the last evaluation of a device whose
   terminals moved less than its tolerance, so part of the gate charge that
   the starving devices return each ring cycle is lost and piles up on the
   held vc. It also moved the hold error (0.308% against 0.082%) and the
   final frequency (160.8 against 160.4 MHz). No switch leakage, gate
   coupling, dummy timing or window kickback reaches vc at that level, so
   the hold is unchanged and the loop deck runs without bypass. The loop
   bench with the logic now reads a period spread of 0.492% at tt (CI run),
   0.105% at ss and 0.343% at ff (signoff sim runs).

Converter started from an operating point
   The loop deck's operating point, with en low, left the converter's x
   near 1.4 V, while the model's fit, the converter bench and the refpath
   bench start it from its power-up state (Cb empty, comp and gate at
   vdd), which is the state the part has since its ring runs before en.
   From x near 1.4 V the dumps alone bring x down, which took up to 2 us at
   -40 C in the refpath bench, and the converter current then settled with
   a slower tail. The loop deck now starts the converter from the power-up
   state too.

Cost of the transistor loop
   The settling run (3.6 us of transient, about 17,000 time points a
   microsecond at 4.4 Newton iterations each, on about 650 MOSFETs) took the
   CPU seconds below in the CI run of ``signoff run``, with the other benches
   sharing the 8 cores. The trim tree of the bias alone is about 40% of the
   evaluation cost. KLU and device bypass were set in that loop deck; each
   cut the analysis time of a 60 ns test by 15% and 21%, tried one at a
   time. An earlier tt run with a 14% start, alone on the machine, took
   1317 s. Bypass is now off (see the hold creep above), and the run with
   the logic in d_cosim also carries the start count and the lock count, so
   a corner now costs more than 30 minutes of CPU: 2272 s at tt in the CI
   run, and 2625 s at ss and 1969 s at ff in signoff sim runs of the final
   revision. The specification's two-run form is not built, and that stands
   on the pending list.

   ====== ============ ============
   Corner CPU seconds  settle_us
   ====== ============ ============
   tt     1757         1.78
   ss     1688         1.75
   ff     1993         2.46
   ====== ============ ============

CI past its two hours
   The CI run of revision 3e3d020 ran out of its 7200 s during the faults
   check of ``signoff/mekref.toml``: the two configurations ran one after
   the other, the refpath bench at ss passed its 60 minutes, and in the
   first half hour about 23 simulations shared the 8 cores, because the
   model and loop benches each fit the blocks with two simulations at a
   time beside every other run. The configurations now run side by side,
   the refpath bench starts from the converter's power-up state (its
   first reading at tt settles in 3.3 us where it took 5.7 us), and the
   converter's bench runs in its own configuration only.

   A clean-clone CI run of revision 31f2767 then gave every run beside the
   transistor loop a lower priority (niceness 5 for the model and refpath
   benches and the converter's configuration). It was stopped after 105
   minutes, before its verdict: the three loop runs reached signoff's 90
   minutes (15 to 28 of them in the fits) and ended without a figure, the
   converter's bench runs, at about a quarter of a core each, ended in
   their third supply run when their 90 minutes ran out, and the refpath
   runs, which start only after the nine model and loop runs that the rows
   ask first, had 17 minutes of CPU each after 47. The model bench gave its
   figures (lock time 5.46, 7.53 and 5.44 us at tt, ss and ff). The
   priorities are gone again but for the refpath own check, which has no
   time-out.

   That run also showed that the same block fits ran up to three times:
   the loop and model benches at a corner, the trim fits at 27 C, and the
   model runs at 27 C read identical netlists. A fit is now kept under a
   hash of everything it reads (the netlists and headers without their
   comments, the conditions and the fit's own source) in
   ``build/fit_cache``, and a bench that asks for a fit in progress waits
   for it, so 13 fits become 5; each bench runs its corner's fit and the
   trim's fit side by side. A ``signoff sim`` of the model bench at ss with
   the cache printed the same figures as that CI run to the last digit in
   1214 s of CPU against 2646 s.

   Estimated from these runs in CPU minutes on this machine, a whole CI run
   needs about 800 (the transistor loop about 60 a corner, the refpath bench about 50 a
   corner under signoff's set and 35 on the primary set, the fits, the
   converter's bench and the faults), about 100 minutes on 8 cores however
   it is scheduled. The specification's two-run form of the loop is the
   step that brings it under the limit, and it stands on the pending list.

   The CI run of revision 68a1cb7, which has the fit cache, ended in 6659 s,
   inside its 7200 s, and failed in the spec check of
   ``signoff/mekref.toml`` (its printout kept only the end of the run). A
   ``signoff run signoff/mekref.toml --only spec`` of the same revision on
   this machine, 82 minutes, found the one failing item that
   ``signoff/pending`` did not excuse: the entry for the row lock, under
   which nothing failed any more (hold error 0.084%, 0.129% and 0.092% at
   tt, ss and ff once the loop deck starts the converter from its power-up
   state). The entry is gone. The loop runs there took 2860, 4255 and 2984 s
   of CPU, the ss run ending 81 minutes after the start, which also says that
   the ss run of that CI run, with its 90-minute time-out, most likely ended
   without a figure (its spec check took about 90 minutes).

   With that entry gone and the loop bench's time-out at 105 minutes, a
   clean-clone run of ``.ci/run`` of revision a66bfb9 on this machine ended
   SIGNOFF OPEN on both configurations in 6120 s. Its ss loop run took
   4620 s of CPU and ended 94 minutes after the start of the spec check,
   because for its first hour the loop runs had about 80% of a core each
   beside the converter's configuration and the refpath runs. The loop
   bench's time-out is now 115 minutes, and the drawn converter's
   configuration and the refpath bench under signoff run at niceness 5 (the
   model bench does not, since a loop run may wait for a fit that it
   makes). A clean-clone run of ``.ci/run`` of revision 7b06791, which has
   both, ended SIGNOFF OPEN on both configurations in 4689 s: the loop runs
   had a whole core each, the ss run took 3754 s of CPU, and the spec check
   of ``signoff/mekref.toml`` 4342 s.

Two-run form, first attempt
   The settling run was built with the ring and dividers as behavioural
   subcircuits under their own names (the ring's phase integrated from the
   tuning curves of the corner's fit, the dividers scaling it, clk10 drawn
   from it with edges of about 0.6 ns), and the lock run as ten clk10
   periods on transistors alone from the settling run's last state
   (``wrnodev``), with the logic's outputs held. At tt on the extracted
   converter (plain ngspice runs of the bench's decks, one corner):

   - with a 1 ns step limit and ``xtrtol=7``, the extracted non-overlap
     generator's delay node ran away to 288 kV within 0.4 us of en, where
     res_xhigh_po's voltage law gives a negative resistance, ph1 stuck high
     and the sample pulses stopped; the supply then took power back, and
     the power row (a maximum) would have read it as met. Both loop
     measurements now fail on a supply that delivers no power;
   - with a 1 ns step limit and the truncation tolerance that XSPICE sets
     (1), the run had used 44 minutes of CPU, nearly the whole one-run
     loop's 48, before it was stopped;
   - with a 0.5 ns step limit and ``xtrtol=7``, and with 1 ns and Gear
     integration, each run had used over 25 minutes of CPU when it was
     stopped, unfinished.

   The ring is not what costs. The 1 ns run, whose non-overlap generator
   had stopped switching, took 6,436 time points (a rerun of the same deck
   with more nodes saved) and 222 s of CPU for 6.2 us, about 34 ms a point;
   the one-run loop at tt took 95,711 points and 2860 s, about 30 ms a
   point. So the cost a point is much the same with and without the
   transistor ring, and the runs that kept switching, whose point counts
   were not read because they were stopped, spent their time on the
   reference path's own switching each converter period. The
   two-run form with the reference path on transistors would save less than
   half of the loop's time, and was not kept; the loop stayed in its one-run
   form. That estimate did not hold once the runs started from the presets
   of manual entry (see the two-run form below).


Loop run from manual entry
   The transistor run spent about 3 us of its 6.3 us at tt on the bias and
   converter start, which the model and the converter bench cover. It now
   starts at manual entry. An oscillator run at the preset vc and a
   reference-path run on an ideal clk10 of the oscillator's measured period
   give every node at one clk10 phase, cc and vc are preset 13% off the
   lock point on the side the plan picks, and the logic leaves reset in
   manual entry with en high through the reset-value parameters that only
   the d_cosim wrapper sets. A first try at this read agreement_pct 44.2%
   at tt and 39.3% at ss, because the model started from rest (bias off,
   converter not ready, its filter owing nothing) while the transistors
   started running. The model now starts from the same state
   (``Loop.preset``), and at tt the two settle in 1.559 and 1.858 us, 19.2%
   apart, with 0.64% at ff (loop bench in the clean-clone CI run of
   revision a478859). At ss the transistors settle with a slow tail of
   about 0.6 us that the model lacks, and the figure reads 33.1% in the
   same run; that is D16's converter pole, fitted at 10 MHz alone, and the
   row is on the pending list. The reference preset's operating
   point overflowed under KLU at ss (an error from a body-resistor
   expression), so that deck runs with the default solver. The d_cosim
   bridges start low for about 0.35 ns before they take the logic's reset
   levels, so the entry search ignored the first nanosecond; that start
   also reached the blocks and moved cc, and is now kept from them (see
   the two-run form). The run still
   took 2983, 3100 and 3246 s of CPU at tt, ss and ff in that CI run, the
   reference preset 396 to 480 s of it, over 30 minutes a corner.

   The reference preset now runs with a 1 ns step cap in place of 0.2 ns,
   5488, 6349 and 6043 time points at tt, ss and ff against at least
   16,800. Its running current moved by 0.06%, 0.03% and 0.01%, and the
   bias, converter and comparator nodes by under 1 mV at tt and 3.4 mV at ss
   and ff. The loop deck's 62.5 ps cap stays: at 125 ps the tt deck took
   1399 s against 2491 s but read period_spread 2.03% and hold_error
   0.115%, and at 250 ps 52% and 2.75%. Its 4.6 Newton iterations a time
   point are the same with the logic replaced by fixed sources. The run ends
   about two clk10 periods after lock, which the ss hold window needs. Even
   at 62.5 ps period_spread at tt reads mostly the solution's own error:
   successive output periods alternate by about 20 ps, and crossings found
   by cubic interpolation give the same figure.

Two-run form
   The one-run loop above took 2598, 2693 and 2916 s of CPU at tt, ss and
   ff in the clean-clone CI run of revision 84d0423, past the 30 minutes a
   corner at which the specification asks for its two-run form. The loop
   bench now runs that form (``mekref.loop``):

   - the settling run: the IP's top with the ring, div2, div16 and the
     buffer replaced by one XSPICE ``d_osc`` at clk10, whose table is the
     corner's fitted ring curve of the held band divided by 32, with the
     ring's fitted input capacitance on vc; bias, comparator, window,
     converter and non-overlap generator on transistors, the logic in
     d_cosim; from the reference preset 13% off until lock and the hold
     window, under a 1 ns step cap. It gives start_offset_pct,
     hold_error_pct, settle_us, final_mhz, lock_flag, trim_error_pct,
     converter_start_pct and agreement_pct;
   - the lock run: ten clk10 cycles with every block on transistors under
     the 62.5 ps cap, the reference path preset from the settling run's
     node voltages 0.3 of a cycle before its last clk10 rising edge (in
     lock), the ring, dividers and buffer from an oscillator run at the vc
     where the transistor ring runs 1% fast of the settling run's final
     frequency (one correction by the model's slope where it lands outside
     0.5% to 1.5%), and cc and vc at that vc. It gives count_error (ring and
     pin cycles in each clk10 cycle off 32 and 16), correction_pct (the share
     of the step that the ten cycles remove, negative for a correction of
     the wrong sign), period_spread_pct, duty_pct and power_mw. The ring
     runs 1% fast so that the power figure is, if anything, high.

   The log names the run of each figure. Plain runs of the two decks on the
   fits of that CI run gave, against its one-run figures: at tt settle_us
   1.567 against 1.567, final 159.558 against 159.594 MHz, hold_error
   0.037% against 0.017%; at ss 2.631 against 2.631 us and 151.448 against
   151.422 MHz; the settling run's vc followed the one-run's to 1 mV over
   the first eight samples at tt. Its cost was 135 s of CPU at tt against
   about 2400 s for the one-run deck.

   Two faults showed in those runs and are mended:

   - the lock run at tt read +0.49% in its first cycle and -2.43% in its
     second from a 0.91% step, and the same drop of about 28 mV on vc in
     the second cycle came in a behavioural run preset with every node of
     the settling run's locked state, comparator and window included. With
     the logic's outputs replaced by fixed sources at the same levels, that
     run held lock within 0.06%. The d_cosim bridges start low and take the
     logic's reset levels only after its 300 ps delay and their 100 ps edge,
     so for about 0.4 ns en was low and the trim code 0, and about 65 fC
     reached cc (the supply drew 0.18 pC more in each of the next two
     cycles); which input moved it was not isolated. Every loop run before
     carried it, the one-run form too. Each control input now takes its
     reset level from a source of its own until 2 ns, when the bridges hold
     the logic's levels, and the entry check reads every point from t = 0.
     From the same locked state the loop then read -0.2% in its first cycle,
     where the window goes from its wide to its narrow levels, and held
     within 0.05% after;
   - at ff the settling run under ngspice's truncation tolerance 7 (which
     the one-run deck sets back after XSPICE cuts it to 1) read
     hold_error_pct 0.195% against 0.017%: vc stepped by 1 to 2 mV in some
     cycles and came back in the next, where the sample switch shares cc
     with the hold capacitor. Read as hold_error_pct over the same ten
     cycles, a 0.5 ns and a 0.25 ns cap at that tolerance gave 0.108% and
     0.105%, a tolerance of 3 gave 0.035%, and 1 gave 0.017%; Gear
     integration gave 0.035% at 7 and 0.025% at 1 for more CPU. The
     settling run keeps XSPICE's 1. At that tolerance the tt run stopped on
     a timestep too small at the body node of the comparator's follower
     replicas, which float while it runs (at 1, 2 and 3, and with Gear at
     1); ``rshunt=1e12`` gives every node 1 pA a volt, against the
     comparator's 0.4 nA offset, and with it the hold window read 0.029% at
     tt and 0.024% at ff, whose final frequency moved by 1 kHz. The settling
     run then took about 300 s of CPU at tt and 330 s at ff.

   The lock run read correction_pct 172%, 101% and 230% at tt, ss and ff
   with the bridges' start in it, and 56.2% at ss and 94.3% at ff after
   the mend, against 60.3% and 95.0% for the model from the same step
   (``model_correction``). At ff it first stopped on a timestep too small at
   the same body node of the comparator's replicas, and a tt run without
   ``rshunt`` had used 20 minutes of CPU, against 559 s before the mend,
   when it was stopped, so the lock deck has ``rshunt=1e12`` too. In lock,
   cc runs 3.9 to 5.0 mV above vc at the preset's phase (what it has
   integrated since the last sample); the lock run starts with the same
   lead rather than with cc equal to vc.

   The loop bench in the clean-clone CI run of revision d8532fe (signoff's
   model set, converter and non-overlap generator extracted):

   ==================== ============= ============= =============
   Figure               tt            ss            ff
   ==================== ============= ============= =============
   settling run
   start_offset_pct     11.73         12.37         11.59
   hold_error_pct       0.029         0.131         0.024
   settle_us            1.751         2.622         1.596
   final_mhz            159.601       151.395       165.523
   trim_error_pct       0.249         (5.378)       (3.452)
   agreement_pct        6.60          32.90         11.42
   lock run
   count_error          0             0             0
   correction_pct       89.9 (90.5)   58.8 (60.3)   90.2 (95.0)
   period_spread_pct    0.496         0.176         0.208
   duty_pct             49.94         49.68         49.70
   power_mw             0.420         (0.389)       (0.470)
   CPU, s
   settling run, preset 542           571           656
   lock run, oscillator 836           818           852
   transistor loop      1377          1389          1508
   fits                 791           861           926
   ==================== ============= ============= =============

   The model's share of the same step stands in brackets beside
   correction_pct; a bracketed trim or power figure is printed at a corner
   where its row is not judged. The transistor runs now take 23 to 25
   minutes of CPU a corner beside the other runs of CI, against 43 to 49
   for the one-run form. Without the bridges' start the transistors
   settle later at tt and ff, where they start above the lock point and the
   start's push on cc had helped them down (1.751 against 1.567 us, and
   1.596 against 1.326 us), so agreement_pct reads 6.6% at tt (19.2%
   before) and 11.4% at ff (0.66%); ss, which starts below, still misses
   with its slow tail (32.9% against 33.1%). period_spread_pct at tt,
   0.496% against the row's 0.5%, is read while the step is being
   corrected, whose trend (up to 0.2% of the frequency a cycle) adds to the
   solution's own alternation of the periods (0.34% in the locked hold
   window of the one-run form).

ring
----

The ring runs on its own rail (vr), fed by a pfet mirror from a current
that vc sets, so at a fixed vc its frequency follows that current and not
vdd. Two followers turn vc into current, each over a res_high_po resistor:
a native nfet (nfet_03v3_nvt), whose source follows vc from about 0.1 V
up, and an lvt nfet, which turns on near 0.45 V and is steeper in vc. The
native follower is 38 devices of w = 0.42, l = 0.8 um in parallel, because
the kit characterises the native nfet at l = 0.8 um only in that width. The
lvt follower's falling threshold raises its current when hot, and the
resistors' small temperature coefficient does the same against
res_generic_po; both offset the ring, which runs slower when hot at a fixed
current. A res_xhigh_po from the mirror's diode (vbp) to the native's
source gives a floor current while the native is off, so the ring runs at
vc = 0 (start-up case S1 of the design review) and the bottom of each band
stays up, which keeps the span within 2:1 at the signoff corners but not
when cold at the low supply (see "Band span over 2:1 when cold at 1.71 V"
under Corner crossings).

The mirror's diode is two units (pfet_01v8_lvt, w = 2, l = 1). Three units
feed the rail always, band0 adds one and band1 two, so the bands run on 3,
4, 5 and 6 units. Seven lvt inverters sit on the rail, with an estimated
wire load of 4 fF on each node and 5 fF on the return to stage 1. With
them the ring runs at 0.56 to 0.58 of the same ring without them (band 1
at tt and band 2 at ss, vc of 0.3 to 0.7 vdd, plain ngspice staircase deck
of revision 540f73d), inside the 0.45 to 0.8 that extraction gives a
drawn ring. A rail-swing inverter drives an
nfet whose pull-up is two mirror units, and two inverters on vdd give out.
vc sees only the followers' gates.

========= =====================================================
Port      Function
========= =====================================================
vdd, vss  supply
vc        control voltage, held by the track-and-hold
band0     adds one mirror unit to the rail, active high
band1     adds two mirror units to the rail, active high
out       ring clock at vdd swing, into div2
========= =====================================================

What the ring reaches on the ring bench (``signoff sim signoff/mekref.toml
ring --corner X``, schematic, revision 1393e01). Frequencies are in MHz at vc
of 0.30 and 0.70 vdd. The bench loads the ring as the top level does: div2,
whose outputs carry the buffer's and div16's inputs as capacitors, and the
top level's wires on out, vc and the band inputs. The drift figures are the frequency moves at the vc
that holds 320 MHz at the corner, read from the bench's seven drift runs:
over 1.71 to 1.89 V at each of -40, 27 and 125 C, and over -40 to 125 C at
each of 1.71 and 1.89 V. The ring current is the supply current of the
ring interpolated at that vc.

===================== ================ ================ ================
Figure                tt               ss               ff
===================== ================ ================ ================
band 0                207 to 385       173 to 299       257 to 495
band 1                251 to 454       208 to 343       312 to 586
band 2                290 to 506       239 to 374       363 to 662
band 3                325 to 547       267 to 397       408 to 725
band_span             1.860            1.726            1.923
band_overlap          53.4%            40.3%            58.7%
band_target           21.5% (band 1)   16.9% (band 2)   19.6% (band 0)
narrow_overlap        16.6%            12.3%            18.2%
ring_start            178 MHz          146 MHz          223 MHz
drift_margin          48.9 mV          44.1 mV          4.7 mV
lock vc spread        52 mV            51 mV            94 mV
Kvco                  338 MHz/V        246 MHz/V        360 MHz/V
supply drift          3.1% to 3.5%     3.4% to 3.9%     2.7% to 3.4%
temperature drift     2.5% to 2.7%     1.4% to 1.9%     4.9% to 5.3%
ring current at lock  53.3 uA          58.8 uA          53.3 uA
===================== ================ ================ ================

Every ring row is met at the three corners. The supply drift stands above
the plan's ring drift budget of 3% at every corner, and the temperature
drift above its 5% at ff and 1.89 V; both are open entries below. The ring
draws about 0.1 mW at lock against 0.057 mW for the first revision at tt
(ring bench, revision c193ed7), so the power row keeps most of its margin;
the loop bench gives the figure. The ring current includes the two vdd
inverters that drive out, so the 3 fF of wire on out that the bench now
carries adds 1.5 to 2.0 uA (about C V f) to the 51.8, 57.2 and 51.3 uA that
revision 6b61c44 read with div2 alone. With that load the ring rows moved
by 0.7 mV or less in drift_margin and by 0.001 or less in band_span. Against revision 540f73d, whose native
follower was one device of w = 16, l = 0.8 um, the ring rows moved by
1.5 mV or less in drift_margin, by 0.011 or less in band_span and by 1.3
points or less in the overlap and target rows.

On the kit's primary model set (``python3 -m mekref.crossings --models
primary --jobs 2 --run ring:corner_ss ring:corner_ff``, schematic, revision
6b61c44) every device of the ring finds its model. At the ss corner (66 s of
CPU) every ring row is met, with band_span 1.698, band_overlap 37.1%,
band_target 17.1%, narrow_overlap 11.6%, drift_margin 85.5 mV, ring_start
143 MHz and Kvco 211 MHz/V, and the bands run 166 to 282, 200 to 323, 230
to 353 and 257 to 375 MHz. At the ff corner (70 s of CPU) the post stopped,
because band 3 runs 801 MHz at 0.75 vdd, faster than the bench's 25 ps step
measures, so no row is judged there. Read from the same run's files at the
window's levels, which the step does measure, the bands run 254 to 516, 311
to 617, 364 to 703 and 411 to 776 MHz. That gives band_span 2.028 (band 0),
above the limit of 2, band_overlap 66.0%, band_target 20.5%, narrow_overlap
20.9% and ring_start 219 MHz. The ring was tuned on the combined set, which
parts from the primary set at these corners (see "Model sets part at ss and
ff" under Corner crossings), so the span at ff on the primary set is
recorded and was not pursued.

The model bench with this ring (``signoff sim signoff/mekref.toml model
--corner tt,ss,ff -j 3`` with MEKREF_NGSPICE_JOBS=1, revision e7eb12e,
converter and non-overlap generator extracted) meets every row it judges
but jitter at ff. The six runs took 412 s of CPU. They read the block fits
from the cache of an earlier run of the same inputs, which took 2066 s of
CPU and stopped in the jitter estimate at tt and at the three trim points
(see "Jitter estimate stopped at the ring's output node" below). The trim
figures are at 27 C and 1.8 V at each process corner, the others at the
corner. The drift case margin is the least distance of vc from the wide
thresholds over the sweep. vc sees 0.050 pF of the ring in the fit.

===================== ================ ================ ================
Figure                tt               ss               ff
===================== ================ ================ ================
lock_time             5.33 us          6.08 us          5.66 us
trim                  0.190% (59)      0.011% (120)     0.068% (10)
bandwidth             233 kHz          200 kHz          326 kHz
phase_margin          68.4 deg         66.3 deg         66.6 deg
overshoot             1.41%            3.40%            2.31%
lock_early            0                0                0
drift case            no band change   no band change   no band change
drift case margin     235 mV           260 mV           248 mV
jitter_acc            74.7 ps          67.9 ps          89.3 ps
jitter_period         6.27 ps          5.56 ps          7.20 ps
===================== ================ ================ ================

The specification sets the jitter limits at ss, where jitter_acc (80 ps)
and jitter_period (10 ps) are met. The 89.3 ps at ff stands on the pending
list with the earlier estimate's figures. The reference path gives 93% of
it in the estimate, and the ring's white and flicker noise 4.7% and 0.6%.
Against revision 540f73d the ss run moved most (bandwidth 157 to 200 kHz,
overshoot 0.27% to 3.40%). That run was made before the merge that
brought the jitter estimate and a changed bias circuit, and the model bench
was not run again with the former native follower, so the change is not
attributed to the ring.

The drift_margin row of the table is read in fractions of each drift
run's vdd (ring bench of revision a83d127, the same ring, 3 minutes of wall
time for the three corners). The other drift figures and the lock voltage
spread are in volts at the corner's supply, as the bench's runs give them.

The transistor loop ran with this ring before the native follower was
split into its bin (``signoff sim signoff/mekref.toml loop``, revision
540f73d, converter and non-overlap generator extracted, three runs side by
side). Every loop row was met, and the model's agreement came within the
specification's 20% at every corner.

===================== ================ ================ ================
Figure                tt               ss               ff
===================== ================ ================ ================
start offset          15.10%           15.61%           16.75%
hold error            0.032%           0.010%           0.037%
period spread         0.426%           0.111%           0.258%
duty                  49.92%           49.64%           49.64%
power                 0.420 mW         0.379 mW         0.469 mW
settling time         1.82 us                           1.78 us
model agreement       6.5%             9.4%             11.2%
trim error            0.270% (59)      (120)            3.48% (10)
band                  1                2                0
CPU                   1399 s           1866 s           1427 s
===================== ================ ================ ================

The trim error is judged at tt alone (trim_loop). The ss run's settling
time and trim error were not copied before its run folder was removed.

The clean-clone CI run of revision d656277, whose ring is the present one
with the native follower in its bin, ran the same loop at every corner
beside the other runs of CI. It read start offsets of 13.93%, 16.55% and
16.32%, hold errors of 0.027%, 0.016% and 0.049%, period spreads of
0.404%, 0.097% and 0.261%, duties of 49.94%, 49.70% and 49.65%, power of
0.420, 0.379 and 0.469 mW, model agreement of 6.4%, 5.7% and 11.2% and a
trim error of 0.265% at tt (code 59), in bands 1, 2 and 0 at tt, ss and ff.
The runs took 2240, 3316 and 2301 s of CPU, longer than the three loop
runs alone above, and its model bench gave every figure of the model table
above again.

The inverters' nfets use twice the minimum length (0.3 um), for flicker.
The pfets use the lvt pfet's minimum of 0.35 um: at ss and 1.71 V the rail
reaches 1.27 V at the top of band 3, and a longer pfet needs a higher rail
than the mirror leaves room for. The output nfet, the rail-swing inverter's
nfet and the vdd inverters use the minimum length for speed.

Drift margin read in volts
   The ring bench took the spread of the lock voltage in volts against the
   0.10 vdd gap, but the window's thresholds are fractions of vdd. For the
   second revision, whose lock voltage holds in volts, that gave 127.1,
   119.5 and 93.9 mV at tt, ss and ff where the fractions give 49.5, 44.1
   and 4.7 mV. The bench now reads each drift run's lock voltage as a
   fraction of that run's vdd. Read again from the files of the CI run of
   revision 7b06791, the first revision gives -97.8, -274.8 and -13.0 mV in
   place of -11.7, -215.1 and +74.4 mV.
Deck and post can choose different drift bands
   The deck picks the band of the drift runs from two periods 6 ns after
   each vc step, the post from the mean over the step. Where two bands hold
   320 MHz within about 1% of each other (bands 0 and 1 at tt, 0.5%, and
   bands 2 and 3 at ss, 0.8%, at revision 540f73d) a small change of the
   ring can make the post stop with "swept band N, but band M holds 320
   MHz". The bench is not changed yet.
First revision, replaced
   Every stage had poly resistor legs from its virtual rails to vdd and vss
   beside vc-driven starving devices, and the inverters ran from vdd. The
   entries from "Span of 2.5 to 4:1 with vc alone" to "Narrow overlap
   under 4% at ss" concern that circuit.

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

Lock voltage drift larger than the threshold gap
   In the first revision the vc that holds 320 MHz moved by 192 mV at tt,
   386 mV at ss and 115 mV at ff over -40 to 125 C and 1.71 to 1.89 V (ring
   bench, plain ngspice, schematic), against a narrow-to-wide gap of
   0.10 vdd; drift_margin read -11.7 mV at tt (ring bench under signoff,
   revision c193ed7). At its tt lock voltage the frequency moved 8% to 16%
   over supply and 2.4% to 9.1% over temperature. The resistor legs and the
   inverters ran from vdd, so the ring sped up with vdd. The fix is the
   present ring: a vc-set current mirrored onto a ring rail, with no path
   from vdd to the ring but the mirror.

Deck and post chose different bands
   The first run of the second revision at tt (followers' resistors
   res_generic_po of 900 and 380 um) failed in the post: "ring_drift0
   swept band 1, but band 2 holds 320 MHz". The deck picks the band from
   two periods measured 6 ns after each step, the post from the mean over
   the step, and bands 1 and 2 held 320 MHz within 0.7% of each other. The
   resistors were shortened by 8% (830 and 350 um), so that band 1 holds
   clearly at tt.

Second revision, first cut: drift over the plan's budget
   With the followers' resistors in res_generic_po (ring bench under
   signoff, revision 25428ac) every ring row was met, with drift_margin
   81.0, 85.7 and 44.2 mV at tt, ss and ff, band_span 1.888, 1.733 and
   1.980, band_target 27.8%, 12.1% and 26.4%. At the lock voltage the
   frequency moved 2.5% to 2.8%, 3.3% to 3.4% and 2.5% to 3.0% over supply,
   and 5.4%, 6.0% and 8.4% to 8.9% over temperature at tt, ss and ff. The
   ring slows when hot at a fixed current: fed from a behavioural current
   source in a plain ngspice deck, it lost 13% from -40 to 125 C at ff and
   9% at ss,
   and neither longer inverters (l = 0.5 and 0.45 um) nor regular-Vt nfets
   changed that. res_generic_po rises 16% over the range, which took the
   followers' current down with it. The resistors are now res_high_po,
   which rises 9% (20.29, 20.86 and 22.10 kOhm for w = 0.35, l = 20 at
   -40, 27 and 125 C in signoff's set).

Switched floor
   A pfet in series with the floor resistor, its gate on the native's
   source, was tried so that the floor stops once the native follower
   conducts (ring bench under signoff on the first cut with that pfet,
   a 6 um floor resistor and followers' resistors of 700 and 450 um). At
   tt it gave drift_margin 122.8 mV, 1.9% to 3.1% over supply and 1.9% to
   3.0% over temperature, but band_target fell to 9.88% at ss (band 3, 211
   to 352 MHz) and band_span rose to 2.081 at ff, and the temperature drift
   was 7.2% to 7.3% at ss and 9.1% to 9.7% at ff. With the floor gone at
   the bottom of the window the bands stretch, and the smaller lvt share
   that the span then asks for loses the hot compensation. The pfet was not
   kept.

No preset for the loop bench at ff
   With the followers' resistors at 112 and 56 um and the floor at 11 um
   (revision 85a5da0) every ring row was met (drift_margin 117.7, 117.3 and
   80.0 mV at tt, ss and ff; supply drift 2.6% to 2.9%, 3.5% to 3.6% and
   2.5% to 2.6%; temperature drift 2.4% to 2.6%, 2.2% to 2.3% and 6.2% to
   6.3%), and so was every row of the model bench (``signoff sim
   signoff/mekref.toml model --corner tt,ss,ff``, converter and non-overlap
   generator extracted): lock_time 5.46, 6.22 and 6.01 us, bandwidth 266,
   196 and 303 kHz, phase_margin 65.4, 66.8 and 68.2 deg, overshoot 3.89%,
   2.98% and 1.18%, trim 0.188%, 0.017% and 0.065%, lock_early 0, and no
   band change in the drift case. The loop bench then stopped at ff before
   its transistor run: "no band and detour give code 10 a preset 11% to 30%
   off inside the lock window". Band 0 balanced at 0.880 V, 62 mV below
   the start park level, so neither the park nor a detour that keeps vc
   above the narrow threshold gave 11%, and band 1 balanced 58 mV below the
   narrow threshold. The bench's entry plan run on the model fits with the
   ring curves scaled found a preset at all three corners for a ring 5% to
   10% faster or 5% to 6% slower, and missed one corner at every other
   scale between 0.90 and 1.10 in steps of 1%. The followers' resistors are now 98 and 49 um and the floor 10 um,
   and the ring runs 7% faster.

Supply drift over 3% (open)
   At ss and 125 C the mirror's diode (vbp) stands about 0.7 V below vdd,
   and at the lock voltage the native's drain is then only 0.26 V above
   its source, so the native leaves saturation and vdd reaches vsn through
   vbp. With the ring replaced by a 1.0 V source at ss, 125 C and
   vc = 0.78 V (plain ngspice operating point of revision 85a5da0, both
   band bits high), vsn rose 34 mV and the rail current 4.2% from 1.71 to
   1.89 V. The floor, which carries 2.8 of the 5.7 uA in the native's
   resistor there, lifts vsn and takes that headroom; without it vsn rose
   10 mV and the current 2.4%, the rest being the followers' and the
   copies' drain conductance. The 7% faster ring locks at a lower vc, where
   the floor's share is larger, and its supply drift rose above 3% at every
   corner. A diode with more headroom or a floor that does not lift vsn is
   the next step. Units of twice the width, tried on the first cut in a
   plain ngspice staircase deck, slowed the start at vc = 0 at ss and did
   not lower the supply drift. drift_margin, read in fractions of each
   run's vdd, is met with 49.5, 44.1 and 4.7 mV at tt, ss and ff (ring
   bench of revision a83d127).

Temperature drift of 5.3% at ff (open)
   At ff the ring still slows when hot faster than the followers' current
   rises (the lock voltage moves 64 mV from 27 to 125 C at 1.71 V, revision
   6b61c44). The drift is 4.9% at 1.71 V and 5.3% at 1.89 V. A larger lvt
   share would offset it, but band_span at ff (1.923) leaves little room.
   drift_margin at ff is met with 4.7 mV (ring bench of revision a83d127).

Native follower outside the kit's bins
   The native follower was drawn as one nfet_03v3_nvt of w = 16, l = 0.8
   um. The kit's primary model set characterises that device only at
   (w, l) of (10, 0.5), (4, 0.5), (1, 0.5), (1, 0.6), (0.7, 0.5), (0.7,
   0.6), (0.42, 0.5), (0.42, 0.6) and (0.42, 0.8) um, so the ring's
   operating point on the primary set (plain ngspice, tt) stopped with
   "could not find a valid modelname" for it. The combined set that
   signoff loads is continuous in w and l, and accepted the device. The
   follower is now 38 devices of w = 0.42, l = 0.8 in parallel, with the
   same total width and length. The wide bins (4 and 10 um) exist only at
   l = 0.5 um, where the native's threshold is lower. In a DC sweep of
   the follower over its 98 um res_high_po (plain ngspice, combined set,
   drain at 1.1 V) four devices of w = 4, l = 0.5 put vsn 195 to 204 mV
   above the former device at tt and 27 C (vc of 0.4 and 0.8 V), and that
   gap grew by 55 mV from -40 to 125 C at vc = 0.4 V. At 27 C the 38
   narrow devices put vsn 22 to 28 mV below it at tt, 45 to 55 mV below at
   ss and within 4 mV at ff, and the gap moves by 8 mV or less over
   temperature. The resistors were left as they were. Every other
   transistor of the ring lies inside a bin of its model file at tt, ss and
   ff, read from the bins' lmin, lmax, wmin and wmax in the primary set.

Jitter estimate stopped at the ring's output node
   The jitter estimate checked the ring's netlist for node names n1 to n7
   and stopped when it found an n8, taking it for an eighth stage. The
   second revision names the rail-swing inverter's output n8, so the
   model bench stopped there at every corner ("has more than 7 stage
   nodes"). The estimate now traces the loop through each instance's drain
   and gate. Stage k must drive nk from n(k-1), and stage 1 drive n1 from
   n7, so a ring of eight stages still fails the check.

bias
----

The 128-tap trim selector is a hand-written two-way cell (sel2, two nfet
passes) built up in seven levels to sel128, where each level above sel2 holds
two instances of the one below and a sel2 that picks between them. The trim
complements come from one inverter per bit in the bias, and every inner node
of the tree carries a 1 fF wire load (3 fF on sel).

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

res_xhigh_po loses its temperature coefficient in ngspice
   In the combined model set that signoff loads, res_xhigh_po's body
   resistance is an expression of its terminal voltages, and ngspice then
   ignores the TC on its card, so Rn is flat with temperature. The refpath
   bench under signoff reads temp_span 8.70% at tt for that reason, and the
   row stands pending with a 'tool:' reason. The same bench on the kit's
   primary set, which applies -1.47e-3/K on the instance line, is the
   project's own check (``make refpath-primary``, run by ``make test``).

Rn's share sized to a coefficient no simulator applies
   The first cut sized Rn at 28% of R from the combined set's card
   (-1.47e-3 - 5e-7 x 2000 = -2.47e-3/K). On the primary set the refpath
   own check gave a temperature span of 4.49% at tt and 4.48% at ff against
   2.5% (ss at 28% did not finish), so the own check fails that cut. The
   pair's resistances at each passive corner, with the rest of the path's
   drift taken from the tt run (0.19% falling from 27 to 125 C), put the
   flattest worst corner at a share of 0.41. R was raised 0.77% at the same
   time, which moves the typical code from 57 to 59. The own check now reads
   1.18%, 1.16% and 1.00% at tt, ss and ff, with codes 59, 115 and 13.

Mirror cascodes without a model on the primary set
   The primary set's binned models end at w = 100 um, so the w = 128 mirror
   cascodes had no model there and the deck stopped. Each is now two
   w = 64 devices, which the combined set simulates the same way.

Slow start (open)
   The bias reaches 0.2% of its running current 0.80, 0.97 and 0.64 us
   after en at tt, ss and ff on the converter bench, against the 0.3 us of
   the lock-time budget. The model carries the measured times, and lock
   still comes within 8 us, but the item is on the pending list.

Current low at ff, -40 C and 1.80 V (open)
   On the primary set, Iref at code 64 reads 4.93 uA at ff, -40 C and 1.80 V
   against 5.74 uA at 27 C, with the op amp in regulation and the resistor
   pair showing its usual coefficient, so the loss lies past the pass
   device, likely in the mirror. It does not occur at 1.89 V. It showed up
   in the model's fit of the reference's drift, and is on the pending list
   until the crossings are run.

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

Start input
   From its power-up state (Cb empty, comp and gate at vdd) the first cut
   came within 1% of its running current 1.30 us after en at tt, because
   the integrator's tail (xrz and xcc, 0.75 us) follows every slew. While
   start is high a transconductor now drives comp toward the gate voltage
   and divides that tail by about four. The converter bench gives 0.80,
   1.14 and 0.97 us from en at tt, ss and ff, 0, 0.18 and 0.33 us after the
   bias has settled. From an operating point with the clocks held still the
   converter is slower (1.80 us from en at tt), because that state leaves x
   near 1.26 V and only the dumps bring it down. In the part the ring runs
   before en, so the bench and the model's fit start from the power-up
   state.

Boost release moved icnv 1.3%
   Switching the boost's tail off at once put about 3 fC from the pair's
   sources and mirror onto comp within nanoseconds. The gate follows comp
   before the loop answers, so icnv stepped 1.3% for 0.2 us. The output now
   has its own switch that opens as start falls, and the tail then fades
   over about 0.5 us behind an RC, which leaves 0.66% at most.

Boost held icnv 0.2% to 0.3% low
   Sensing the gate directly, the pair rectified the 0.1 V dump ripple, and
   the offset became a slow step when start fell. A 50 ns RC on the gate
   sense removed it. Pair devices of l = 0.5 um and a narrow mirror also
   left their drains 0.2 V apart and comp 11 mV off, so the pair is
   l = 1 um and the mirror diode sits near comp's voltage.

Current kicks and dither (open)
   After start and after a supply step, Icnv jumps about 0.4% for one clock
   period roughly every 0.8 us, then recovers over three or four periods.
   At times it also dithers by 0.4% from one period to the next for 10 us or
   more, with a steady mean. The refpath bench therefore reads 8-period
   windows and compares 16- and 32-period spans, and a reading settles
   within 1e-4 only 5 to 7 us after en. The cause is not found yet.

converter layout
----------------

The converter and its non-overlap generator are drawn by ``layout/converter.py``
as two flat leaves. Devices stand in rows over their tap strips, each
terminal rises on metal 2 into the channel above its row, and each net of a
channel has its own metal 3 track; nets that meet in several channels run
on metal 2 risers along the left edge. The regulating pfet and its copy
(and their cascodes), the op amp pair, its sinks, and the start boost's
mirror are split into two fingers each, interleaved ABBA between dummies,
and xmnb is four unit fingers around xmna. Cs is two units in the middle
column of a 3 by 4 array whose ring of ten dummies has both plates on vss.
The capacitors sit above the last channel, reached by metal 4 straps. The
switches have a row of their own under the core of Cs, so that the node
between them and Cs stays within one channel.

DRC on the first cut
   The first run of the kit's decks found mcon spacing (0.19 um, drawn at
   the licon pitch of 0.34 um), nsdm and psdm notches narrower than 0.38 um
   between devices of different width, urpm of neighbouring resistors
   0.48 um apart, tap strips that enclosed their licons by 0.085 um where
   Magic asks 0.12 um, pfet gate contacts 0.19 um from the diffusion where
   0.235 um is needed, and nwell edges 0.135 um from a long device's
   diffusion. Each row now has one implant over its devices, resistors keep
   0.9 um to their neighbours, tap strips are 0.41 um tall, gate heads start
   0.16 um above the diffusion, and wells overhang the row by 0.2 um. Later,
   units of 15.235 um put via 3 centres off the 5 nm grid, and Magic read
   0.195 um cuts; every cut is now placed from a snapped centre.

Magic counts metal 4 over capm
   With metal 4 over the whole top plate, Magic gave 55 fF from the top
   plate of Cs to its bottom plate in addition to the device, 393 fF on Cb
   and 77 fF on Cc, which is metal 4 over metal 3 at 84 aF/um2 over the
   capm area. The top plate is now reached along two edges only, an L of
   metal 4 and via 3 one micron wide, and the dummies alone keep full
   plates. The node between Cs and its switches then carries 22.7 fF of
   wiring, 2.4% of Cs.

Delay nodes slowed by their wires
   Extracted, the late clock took 19 ns instead of 6 ns at 1.71 V, and its
   3 ns change over supply moved ph1's width enough to raise ceff_shift to
   0.42%. The long-l inverter behind xr_late drove 24 fF of wire on
   ramp_out, and the gap nodes carried 29 fF. Each delay chain now has a
   row of its own with the inverter halves on either side of the well
   edge, transistors beside a taller resistor are lifted to its top, the
   ramp inverter is three times wider, and the delay resistors are shorter
   (5.9 um and 4.95 um). The late clock is then 6.25 and 5.34 ns and the
   gap 1.64 and 1.45 ns at 1.71 and 1.89 V (plain ngspice, extracted
   non-overlap generator, tt), against 5.75 and 5.17 ns and 1.28 and
   1.21 ns on the schematic.

Boost and sense coupled through long tracks
   Tracks of a channel run side by side from the risers to their pins, and
   the first extraction coupled boost_off to gate_sense by 16.6 fF along
   the way to the small capacitors at the far right. The step of boost_off
   when start rises moved the boost's reference by about 0.18 V, and the
   converter reached its running current 1.2 us after the bias at tt. The
   small capacitors now sit next to Cs, tracks are 1 um apart, and in every
   channel the quiet nodes (gate_sense, the bias lines, vr, x, icnv, gate,
   comp) take the lowest tracks, under vss and vdd, with the boost's nodes
   above. The start time at tt fell to 0.60 us.

Fingers changed the bias
   Split into fingers, xmnb, the cascode replica and the other split
   devices fall into other width bins of the kit's models than the single
   devices of the schematic, and the constant-gm bias came out 13% lower
   with vcas 90 mV higher (operating point at ff). The schematic now states
   the same fingers with m, xrb is 11.3 um instead of 12 um, and xrc is
   67.5 um instead of 63 um, which brings vcas back within 20 mV at -40 C
   and 27 C.

Cs resized for its wiring
   The extracted Ceff at tt was 0.990 pF with two units of 15.45 um, 2%
   above the schematic's 0.971 pF, which would have moved every trimmed
   code up by four and pushed ss past code 120. The units are now
   15.235 um, for 0.967 pF at tt in the converter bench on the extraction.

Singular matrix between short resistor segments
   The first CI run on the extraction stopped the refpath bench at every
   corner when a new run at another temperature began: ngspice reported a
   singular matrix at the node between the two 2 um segments of xrs1 or
   xrs2 under signoff's set (signoff run of ``signoff/mekref.toml``, refpath
   at 70 C at tt, 125 C and 1.71 V at ss, -40 C at ff). The operating points
   of those runs repeat the warning at -5 C at tt and -40 C at ff in plain
   ngspice. The two source resistors are now single segments, whose bottom
   end rises beside the body, and the same operating points then solve
   without it at every corner and temperature of the bench. In
   ``signoff sim signoff/mekref.toml refpath --corner tt,ss,ff`` of that
   layout the bench passed the steps where the CI run had stopped (70 C
   at tt, 125 C and 1.71 V at ss, -40 C at ff) and trimmed to codes 58,
   120 and 10.

Start at ff on the extraction
   On the extraction the converter reaches 1% of its running current
   0.60 us after the bias at tt and 0.28 us at ss, but 1.19 us at ff,
   against 0.33 us on the schematic (converter bench's first supply run in
   plain ngspice). Its gate leaves vdd more slowly before en, x starts to
   rise 0.3 us later, and the start-up overshoot still rings at +2.4% when
   start falls. The release then moves icnv by 1.4%, twice the schematic's
   0.7%. Neither a stronger boost tail (xrta and xrtb at half length) nor
   the bias current (xrb) moved the figure, and removing every wiring
   capacitance of the extraction leaves 0.69 us, so the finger bins share
   the cause.

   A run at ff, 1.89 V of the extracted converter alone (its bench's deck
   with more nodes saved) shows the cause of the release step: while
   start is high the boost holds comp 4.7 mV above gate_sense, where the
   loop alone holds it 1.2 mV above, so at the release comp must move
   2.5 mV and icnv swings -1.1% and then +1.4% over the next three
   periods. A third attempt put a switched resistor of Rz / 3 (xhigh_po,
   l = 50 um, behind a minimum nfet on start) in place of the
   transconductor, which has no offset to release: in the same run, on
   the extracted netlist with the boost's output switch tied off and the
   two devices added, icnv came within 1% only 2.1 us after en, because the op amp's 1.1 uA alone
   must then slew Cc from vdd, where the boost's own 6 uA tail did it
   before. It was not kept. A fourth run held the boost's output switch
   closed until its tail had faded (the switch driven from boost_off at
   1.3 V by an ideal source in the extracted netlist), so that comp would
   leave the boost's offset slowly: the offset grew as the tail faded,
   comp moved 10 mV, and icnv swung -1.7% and +3.0%. After these attempts
   the row stands on the pending list with its figure; the offset itself
   (the pair's drains and the mirror diode at -40 C) is where the next
   attempt starts. The entries below give the cause that was found and the
   fix.

Offset of the start boost
   The boost pair's diode drain sat one nfet Vgs above vss while its output
   drain sat at comp, so the pair and the mirror each copied with an error
   that followed the difference. A DC sweep of the boost alone (tail from
   vdd, comp and gate_sense tied, primary set) read about 4 mV of offset
   per 100 mV of drain difference, from +30 mV at comp = 0.35 V to -12 mV
   at 0.95 V slow and cold. Each pair device now has a self-cascode of eight
   times its width on its own gate, and the mirror is cascoded on vbnc, the
   sinks' cascode bias, so both mirror drains sit at one voltage. The same
   sweep then reads +3.1 mV to -1.9 mV slow and cold. At ff the static
   offset was not what made the release step: in the converter bench's
   first supply run of the extraction the boost still rang when start
   fell.

Gate charge of the fading boost
   With start held for 20 parked clk10 cycles (1.77 us at tt) the
   converter had settled before start fell, and the release then moved
   icnv by +1.2% at tt about 0.4 us later (extracted converter, scratch
   copy of the converter bench's first supply run). As the tail faded, the
   pair gave back its gate charge, a few fC, to gate_sense and comp, and it
   ended on Cc. With the tail held on (an edited copy of the extracted
   netlist) start_us read 0.90 us at ff, and with a five times larger
   fade capacitor 0.77 us, where the release alone had left 1.22 us. The
   pair's gates are now cut from gate_sense and comp by two switches that
   open with the output switch, so that charge stays on the cut gates.

Start edge onto comp
   The three switches put the falling edge of start onto comp and
   gate_sense: 1.5 fF of wiring to comp and 0.9 fF to gate_sense in the
   extraction, and their own overlap. That stepped comp by about 1 mV at
   the release and icnv by 1.0% at ff. Each switch now has a pfet beside it
   on off_top, which rises as start falls, and the release step fell to
   -0.8% at tt and +0.7% at ff (same runs).

Floating boost after power-up
   With the mirror's input on a cascode, nothing held the boost's nodes
   while its tail was off and the converter's bias had not started. At the
   operating point of the slow and cold crossing at 1.89 V, ngspice put
   boost_top near -1100 V, where the voltage-dependent body of xrta and
   xrtb is nearly open, and the boost never recovered: comp ran to vss
   during start and ceff read 9.5% high (mekref.crossings, primary set).
   A long nfet on boost_off now holds the faded tail at vss. At l = 4 um it
   pulled the tail down within 0.15 us, and the cascodes' gate charge on
   vbnc then moved icnv by 0.8% at the fast and hot crossing (start_us
   1.49 us); at l = 20 um the tail fades over about a microsecond (0.262 us at the
   same crossing), but one nfet of l = 20 um stopped the ring's run at
   ss at its first time point, so the pull-down is two nfets of l = 8 um
   in series.

   At the crossings (mekref.crossings, converter bench, primary set,
   extracted converter with the pull-down at l = 4 um unless said) the row
   reads 0.810 us slow and cold, 0.612 us ss with R and C low at -40 C,
   0.195 us at 125 C, 0.291 us ff with R and C high at 125 C, 0.262 us fast
   and hot at 1.71 V with the pull-down at l = 20 um, and 1.258 us ff with
   R and C high at -40 C and 1.80 V with the pull-down at l = 20 um, where
   start is held 1.70 us and the converter comes within 1% only 2.08 us
   after en, after the release; that crossing is still open. With the pull-down at l = 4 um the
   ss crossing with R and C low at 125 C read a ceff shift of 1.05%, which
   was not run again.

Output current noise
   A static .noise of the converter at ss (switches held in ph1, Cs loaded
   by a noiseless G of 92.3 kOhm, res_xhigh_po replaced by plain
   resistors of equal value because ngspice gives it no noise, icnv into a
   source at 0.6 V) read 17.5, 6.8 and 3.6 pA/rtHz at 1, 10 and 100 kHz
   and 4.7 pA/rtHz as the power average over 1 to 400 kHz. The op amp's
   sinks gave 3.0 pA/rtHz each, flicker and thermal noise in equal parts,
   because their gm was three times the pair's. The sinks and the load
   pfets now have four times their area at the same W/L, and the pair has
   four times its W/L at the same area, which doubles its gm. Cc is
   doubled to 3.2 pF, which keeps the integral gain and halves the kick of
   every charge onto comp, and the boost's tail and devices are doubled so
   that its slew onto Cc is kept. Rz stays at 470 kOhm, so the zero moves
   from 0.2 to 0.1 MHz and the proportional gain doubles. Halving Rz as
   well kept both, but then the op amp's 1.1 uA output limit reached only
   half the gate-to-comp step, and the extracted converter settled at tt
   0.35 us later than with 470 kOhm (start_us 0.90 us); with 235 kOhm and
   1.6 pF it rang (-43% and +3.4%, 0.89 us).

   ======== ============================ ============================
   Corner   Before (1k, 10k, 100k, avg)  After (1k, 10k, 100k, avg)
   ======== ============================ ============================
   tt       15.0, 5.8, 3.0, 3.8          8.2, 3.1, 1.8, 2.2
   ss       17.5, 6.8, 3.6, 4.7          8.2, 3.2, 2.0, 2.5
   ff       13.2, 5.0, 2.5, 3.1          8.5, 3.1, 1.7, 2.0
   ======== ============================ ============================

   Figures are in pA/rtHz from that .noise on the schematic, with the load
   at 1/(f Ceff) of each corner's bench. At ss the sinks still give most
   of it (1.3 pA/rtHz each), then the regulating pfets and their source
   resistors. A further step is held back by headroom: slow and cold the
   fold nodes sit at 95 mV and the pfet gate at 0.36 V, so neither the
   sinks nor xrs1 and xrs2 can take more degeneration, and the sinks at
   l = 8 um fell into triode (x 1.5 mV off Vr).

Bench length
   The converter bench ran 5 us at each supply. Only the run at the
   corner's supply measures the start, and the other two need only a
   settled Ceff, so they now last 3.5 us. In ``signoff sim
   signoff/converter.toml converter --corner tt`` the 3.5 us runs read Ceff
   0.002% lower at 1.71 V and 0.011% lower at 1.89 V than the 5 us runs,
   ceff_shift went from 0.186% to 0.177%, and start_us stayed at 0.5615 us.
   The bench took 1197 s of CPU against 1348 s, with the cores shared (the
   1.89 V run 278 s against 416 s). At ff, where the converter settles
   last, a run of the former deck in plain ngspice (1479 s of CPU) read
   ceff_shift 0.164%, and its 1 us windows ending at 3.5 us read Ceff
   0.016% high at 1.71 V and 0.005% high at 1.8 V, which gives 0.149%.
   A 4 us run would read little closer, because at ff and 1.71 V the
   window still drifts by 0.011% between 4 and 5 us.

   A 0.5 ns step cap with KLU, in place of 0.2 ns and ngspice's own solver,
   cut the bench to 625 s of CPU at tt but moved start_us from 0.562 to
   0.439 us. The 1% band is crossed at a ringing peak of icnv whose
   one-period mean reads 0.99% off the running current (1.45 to 1.55 us in
   that run), so a change of 0.01% in the waveform moves the figure by about a
   clk10 period. The step stayed at 0.2 ns.

   The scatter comes from ngspice's truncation error check, not from the step
   cap itself. At the default trtol of 7 the period means of icnv scatter by
   up to 1% with 2 ns steps and 0.2% with 1 ns steps. At trtol 2, with steps
   of up to 5 ns, Ceff reads within 0.04% of the 0.2 ns runs at every corner
   and supply, and start_us reads 0.5615, 0.063 and 1.189 us at tt, ss and ff
   against 0.5615, 0.063 and 1.1895 us (``signoff sim
   signoff/converter.toml converter`` at each corner, extracted converter);
   trtol 3 brings back a 0.04% scatter. The bench now runs at trtol 2 with a
   5 ns cap, and its corner run lasts 4 us, since start is read before 2 us
   at every corner. At tt this took 19,503 time points and 566 s of ngspice
   analysis time against 63,334 and 1338 s, with the cores shared. With the
   boost's inputs swapped (the converter_boost_inputs fault, on a copy) the
   ff run still reads start_us 1.84 us and fails converter_start.

Start length from the parked ring
   The sequencer holds start for 20 clk10 cycles with the ring parked in
   band 1 at mid-window, where the bench held it for a fixed 1.4 us. The
   bench now runs the ring and div2 first on their own supply, with the
   rest of the deck and its initial conditions at 0 V, measures eight div2
   periods, and sets start from them: 1.77, 2.23 and 1.40 us at tt, ss and
   ff (parked clk10 11.30, 8.96 and 14.25 MHz). The ring's supply is then
   cut, so the converter's runs carry no 350 MHz node.
   A converter that is still outside 1% at the end of its run now reads
   the run's own bound as start_us (the start of the last ten periods
   less the bias's time), which fails the row, where the bench stopped
   without a figure. With the boost's inputs swapped the tt and ss runs
   never settle, and signoff's faults check needs a figure that goes from
   pass to fail at each corner.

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

Park too slow at ss, -40 C, 1.71 V
   From vdd, Cc and vc were still 67 mV off after 100 ns and settled in about
   200 ns, because the pull-down follower's gate slewed on 2 uA. A larger
   current made the match worse and was reverted. The park circuit was
   revised with the low park level (below), and its followers now reach
   their level within one converter period from the side a band step uses.

Forward-biased well in run mode
   The pull-down replica's drain sat at vdd through its clamp, while its own
   well, tied to mid, rested at vss through the divider. About 3 uA ran
   through that junction whenever the comparator was not parked, and mid sat
   at 0.97 V. The divider is now switched at the bottom, so mid rests at vdd
   in run mode and the junction stays off.

Low park level
   park and parklow together hold Cc and vc at 0.4 vdd, the window's lower
   narrow threshold. Two more divider units of the same size are switched in
   across the bottom half, so the level is a ratio of vdd at every supply,
   like the window's taps. The switch in that leg is half the width of the
   bottom switch, because it sits in series with twice the resistance.

Park level offset at 0.4 vdd
   With followers twice as wide as their replicas, the two fell in different
   model bins, and cc settled 7.5 mV above the tap at 0.4 vdd (2 mV at
   mid-window). Each follower is now two devices of its replica's size. The
   pfet pair's drain-voltage error then dominated at mid-window (-6.8 mV),
   and l = 0.75 in the pfet replica and followers balances it against the
   nfet's (-2.5 mV at mid-window, +3.0 mV at 0.4 vdd). The divider draws
   24 uA while parked, so the mismatch of the replica currents moves the tap
   by under 3.5 mV, and each replica runs on two copies of the 1 uA
   reference, so the follower gates slew within the park cycle.
   The sizes have since changed (see Pull-down replica starved when slow
   and cold).

Park levels reached in one converter period
   From the side that the sequencer parks from (0.4 vdd from below, after a
   low reading, and mid-window from above), the level after 100 ns lies
   within 5.4 mV of 0.4 vdd and within 8.2 mV of 0.5 vdd at every corner,
   from as far as 0.15 and 0.85 vdd. From the other side, which no band step
   uses, ss is still 14.6 mV off at 0.4 vdd and 13.2 mV off at mid-window,
   because the follower that must pull has its gate released from the rail
   and slews for about 40 ns first.

Overshoot at ff under signoff's set
   With Cc at 1.9 pF the model read 10.4% of overshoot at ff (bandwidth
   432 kHz, phase margin 59.4 deg). Trimmed at 27 C and 1.8 V, the part
   balances 3.3% fast at -40 C and 1.89 V under signoff's set, where Rn
   has no temperature coefficient, and that lock falls near the top of
   band 0, where Kvco is 426 MHz/V. Cc is now 2.3 pF (w = l = 33.6 um).
   On the fitted parameter sets of that revision's runs (signoff sim of
   the loop bench at ff, the CI model runs at tt and ss) with Cc scaled by
   1.2, the model gives 5.5% of overshoot and 63.3 deg at ff, 0.77% at tt,
   and a lock time of 7.53 us at ss against 7.39 us, under the 8 us of
   the specification. Scaled by 1.3 it gives 3.8% at ff but 7.54 us at
   ss, so 1.2 was kept. The hold capacitor stays at 0.2 pF. The model
   bench of the CI run of revision 31f2767 on the new Cc reads 5.75% and
   63.1 deg at ff, 0.84% at tt and 0.045% at ss, and lock times of 5.46,
   7.53 and 5.44 us.

Planted fault on the nfet cascode bias
   The fault comparator_cascode_bias straps the replica xmbn's gate to its
   source. The replica is then off, xrbn pulls vbn to vdd, and the sink
   cascode is in triode over most of the window, so the sink mirror alone
   sets the output resistance. The output current then moves 2.72%, 2.33%
   and 3.38% of Iref over the window at tt, ss and ff, against 0.028%,
   0.048% and 0.026% without the patch (signoff sim of the comparator bench
   on the schematic of revision c193ed7, with and without the patch).
   comparator_output catches it at every corner in a bench of a few seconds.
   With the degenerated mirrors (below) the same patch reads 3.04%, 2.61%
   and 3.83% at tt, ss and ff against 0.027%, 0.053% and 0.027% without it
   (``signoff sim signoff/mekref.toml comparator`` at each corner, schematic).

Output current noise dominated the reference path's jitter
   The mirrors' own noise at Cc was 4.65, 4.60 and 4.71 pA/rtHz averaged
   over 1 kHz to 400 kHz at tt, ss and ff (18.7, 16.4 and 21.1 at 1 kHz),
   four fifths of it from the four nfet mirror devices (nfet_01v8, w = 16,
   l = 4), whose flicker alone gave 1.4 pA/rtHz each. Every mirror device is
   now degenerated by a res_high_po. The nfets are nfet_01v8_lvt (w = 48,
   l = 1) on 27 kOhm, so about 0.13 V of degeneration still leaves iref and
   icnv at or below the plain diodes' voltage at every corner and at the
   slow and cold crossing (0.682 V against 0.683 V at ss, -40 C, 1.71 V with
   R and C high), which is what the converter's output cascode must reach.
   The pfets stay regular pfet_01v8 (w = 32, l = 2) on 9.5 kOhm, because the
   low-Vt pfets lost their output resistance at the drain voltage that the
   window top leaves, and the pfet cascode bias's foot resistor is 14%
   longer, so the pfets keep about 0.25 V across them at tt. The noise now reads 1.87, 1.95 and 1.80 pA/rtHz
   averaged (3.74, 3.63 and 3.91 at 1 kHz), and most of what is left is the
   resistors' thermal noise. These figures come from a .noise of the
   schematic on signoff's set with vc forced mid-window and the hold closed,
   where every poly resistor was replaced by a plain resistor of its
   operating-point value, because res_xhigh_po is silent in ngspice .noise.

   Degeneration lowers each mirror's transconductance, so the icnv mirror's
   pole falls from 31.7 to 25.2 MHz at tt and from 21.7 to 16.7 MHz at ss,
   and its phase lag at 330 kHz grows from 1.58 to 1.81 degrees at tt and
   from 2.36 to 2.80 degrees at ss. The icnv devices keep l = 1 for that
   reason. The iref path lies outside the loop, but the model's fit reads
   Cc from a step of Iref, so the iref path's lag enters Cc. With pfets of
   w = 64, l = 4 that path lagged 6.7 degrees at 330 kHz at tt, and the fit
   read 2.63 and 3.12 pF at tt and ss where a step of Icnv reads 2.37 and
   2.64 pF. The pfets are w = 32, l = 2 for that reason, the path now lags
   3.2 degrees (4.1 before), and the fit reads 2.375 and 2.669 pF against
   2.410 and 2.721 pF before.

Pull-down replica starved when slow and cold
   At ss, -40 C and 1.71 V with R and C high (primary set), gate_down fell to
   49 mV at the low park level, the narrow reference copies ran in triode,
   the pull-down replica carried 0.42 uA against the pull-up's 0.71 uA, and
   Cc parked 18 mV above 0.4 vdd. The pull-down replica and its followers
   are now w = 6, l = 0.4 (Vsg about 80 mV lower), and the nbias mirror is
   w = 4 so its copies stay saturated near 0.1 V. gate_down then keeps
   120 mV and Cc parks 3.4 mV high. The shorter pfet draws more current in
   its followers than in the replica, because their drains sit lower, and
   more so when hot, where the replica's own drain voltage is small, so
   mid-window parked up to 10 mvdd low at ff, 125 C, 1.71 V. Three changes
   even it out. The pull-up copies are w = 8, so both replica currents
   match under a high gate_up. The pull-up replica and followers are w = 3,
   l = 0.25, so their current gains with drain voltage as the pull-down's
   does. The divider's top unit is 3% shorter, with the low leg shortened
   to keep 0.4 vdd, which puts the mid tap 7.5 mvdd high to centre what is
   left. The short devices' mismatch is not simulated here.

   Both park levels were read 380 ns after park on the primary set, with Cc
   started at 0.15 vdd for the low level and 0.85 vdd for mid-window:

   ====================  ===============  ===============
   condition             0.4 vdd          0.5 vdd
   ====================  ===============  ===============
   tt, 27 C, 1.8 V       -0.4 mvdd        +1.0 mvdd
   ss, 125 C, 1.71 V     -2.0 mvdd        -2.3 mvdd
   ff, -40 C, 1.89 V     +0.8 mvdd        +2.7 mvdd
   ss, -40 C, 1.71 V     +2.0 mvdd        +3.0 mvdd
   ff, 125 C, 1.71 V     -3.1 mvdd        -3.7 mvdd
   ====================  ===============  ===============

   With the low leg set for 0.35 vdd, Cc parks 7.5 mvdd (12.8 mV) high at
   ss, -40 C, 1.71 V, with gate_down at 47 mV, inside the 27 mV that such a
   park tolerates but not within 5 mV. At tt and at ff, 125 C it reads
   +2.4 and -0.3 mvdd.

False DC solution at ff from floating divider feet
   With the shorter pull-down replica, the model bench's two-step sweep of
   the output at ff read a conductance of 0.92 mS, and a sweep in steps of
   0.05 vdd lost the operating point at 0.4 vdd: the divider's feet, which
   float behind their off switches in run mode, settled near 180 V and mid
   near -1.2 V. A minimum pfet now holds each foot at vdd in run mode, where
   no current flows because mid rests at vdd too. The same sweep then reads
   1.64 nS at ff, and the sweeps at tt, ss, ff and both crossings read 0.027%
   to 0.053%.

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

divbuf bench
------------

Window edges paired wrongly
   The first cut of the divider-and-buffer bench searched every edge from
   the window's first rising edge. ngspice's meas does not count a crossing
   that lies exactly at td, so the rising edges came from the next period
   while the falling edges did not. Each falling edge is now searched from
   its own rising edge, and the rising edges from the end of the 30 ns
   settling time.

Time step
   The time step is capped at 10 ps. At tt this reads the duty within
   0.002% of a 5 ps run, while a 20 ps cap reads 0.016% low.

Duty cycle under mismatch
   The bench drives div2 from a copy of the ring's output stage and loads
   clk10 with its wire and fan-out (29 fF, the logic's clock root taken as a
   clkbuf_16 until the flow gives its figure). In the signoff sim runs of
   the bench the duty at the 200 fF pin is 49.98%, 49.78% and 49.89% at tt,
   ss and ff, and over 20 mismatch samples it spans 49.64 to 50.35% at tt,
   49.29 to 50.36% at ss and 49.64 to 50.13% at ff, so no device was
   resized.

refpath bench
-------------

Converter idle at -40 C
   The bench started each run from an operating point with en low, which
   leaves x near 1.4 V, and at -40 C the extracted converter then drew
   nothing for up to 1.9 us while the dumps brought x down to vr. A
   first fix began the readings at the first period with current, but in
   the CI run of revision 3e3d020 the own check at tt failed at -40 C:
   the first period held 5 nA and later ones a few nA of either sign. The
   bench now starts every run from the converter's power-up state, as
   its own bench does (Cb empty, comp and gate at vdd), and any period
   without current fails the reading. In a run at tt, -40 C on the
   primary set the converter then draws its current from 0.6 us, and the
   first reading at 27 C settles in 3.3 us where it took 5.7 us.

Period averages lost a time step
   Averaging over the samples inside each clock period drops up to one step
   at each end, which gives the dump too much weight, and the trim readings
   moved by 0.1%. Periods are now integrated to their exact bounds.

Saved vectors lost on pause
   The bench steps codes and supplies by pausing and resuming one ngspice
   session, and ngspice's ``delete all`` also removes the ``save`` list, so
   runs kept every node. Two ss runs reached 15 GB and were stopped by the
   system. The save list is now issued again at every run, and each run is
   held to 4 GB so that it fails on its own.

Cost
   A corner costs 1100 to 1450 s of CPU, because the converter needs 5 to
   7 us after en to settle within 1e-4 (see the converter's kicks and
   dither) and each simulated microsecond costs 12 to 20 s. The mismatch
   samples of the trimmed code at the passive corners would cost about 2.4
   hours and are not run. On the extracted converter a corner of the own
   check took 1960, 2020 and 2630 s of CPU at tt, ss and ff (runs of the
   power-up start beside five other simulations), about 45 s a simulated
   microsecond: the drawn converter brings its fingers, its dummies and 35
   resistor segments as separate devices, where the schematic had 52
   lines. A maximum step of 1 or 2 ns in place of 0.5 ns saved only 27%
   and 36% at tt, -40 C, moved the balance by 0.009% and 0.021%, and let
   one-period kicks of 0.2% into the readings, so the step stays.

Trim trials
   A search that placed each trial on the line through the two readings
   nearest the target read codes 64, 58 and 59 at tt where the binary
   search reads eight. It found code 120 at ss, as the binary search does,
   but kept code 59 at tt, where the binary search keeps 58. The target lies
   almost halfway between them: code 58 read -0.255%, and code 59 read
   +0.257% after the binary search's trials and +0.252% after the shorter
   search's, a difference below the 1e-4 to which a reading settles. At
   code 59 the -40 C run stopped 150 ns after its start with a time step too
   small at the body node of the comparator's xmpdn, so the bench keeps the
   logic's binary search.

   The chosen code was read a second time after the search. The bench now
   keeps the search's own reading of it. In ``signoff sim
   signoff/mekref.toml refpath`` this cut the simulated time from 49.05 to
   45.75 us at ss, but only from 45.6 to 45.48 us at tt, because there the
   first supply reading then settles from the code step and the supply step
   together. trim_code stayed 58 and 120, supply_shift read 0.1458% against
   0.1412% at tt and 0.1870% against 0.1875% at ss, and temp_span moved by
   under 0.003 points.

   KLU stopped the bench at the start of the 125 C run at tt with a
   singular matrix at a node of the extracted non-overlap generator, so the
   bench keeps ngspice's own solver.

   The converter bench's trtol 2 with a 5 ns step cap (see the converter's
   bench length) does not carry over. On the first reading at tt (27 C,
   code 64) a 2 ns cap at trtol 2 read a balance 2.8e-4 low and a 5 ns cap
   2.5e-4 low, more than ten times the gap between codes 58 and 59, for
   about the same CPU as the 0.5 ns step. A 0.25 ns step moves it by 1.8e-5,
   so the bench keeps 0.5 ns. About half of a corner's time is its five
   power-up runs of 4 to 10 us.

model
-----

Converter output is no single pole
   The current rises for about 40 ns after each dump and decays over about
   100 ns. The fit takes the fundamental at 10 MHz against the mean and
   fits a delay plus a pole (20 ns and 129 ns at tt).

Trim at ss asked for code 127 on the extraction
   The model bench found its trimmed code from the corner's own fit carried
   to 27 C with the primary set's drift, the way the loop bench did before
   (see the loop's entry). On the extracted converter that gave code 127,
   a 3.17% trim error and a 9.33 us lock at ss in the CI run. The model
   bench now takes the code from a fit at 27 C and 1.8 V where the corner
   stands elsewhere, as the loop bench does, and runs the power-up and
   drift cases at that code: code 120 (0.017%) at ss and code 10 (0.062%)
   at ff in ``signoff sim signoff/mekref.toml model --corner ss,ff``.

Converter tail read as a supply shift
   The slow tail of the PI zero leaves about 0.3% at 3.5 us. Comparing
   3.5 us drift runs with a 5 us nominal run read as a 0.5% reference shift
   at both supply ends. Every drift ratio now comes from runs of one length.

False bias operating point in the fit
   At ss, code 32 fell into res_xhigh_po's false solution (3.5 pA). Each
   bias operating point now checks that src is within 5 mV of sel, and
   solves again at reltol 1e-4 a point that is not.

Park levels taken from a transient
   With park high, the low-park divider's nodes float behind an off switch.
   Newton from scratch then overflowed res_xhigh_po's law at ss ("out of
   range for ^"). The conductance now comes from a sweep started from one
   operating point, and the park levels from a transient.

Ring start when cold
   At ss, -40 C and 1.71 V the ring was not yet at full swing 8 ns after its
   operating point, and band 0 read 157 MHz at 0.3 vdd but 143 MHz at
   0.4 vdd. The staircase now starts after a 20 ns lead-in.

Converter start state
   The first fit started the converter from its operating point with the
   clock held still, which gave 2.2 to 2.4 us from en, and the logic bench
   then failed at ff. The fit now starts it from the power-up state, as the
   converter bench does, because the ring runs before en.

Fit cost
   Every bench that uses the model makes its own fits, so the fit's cost is
   paid about two dozen times in a CI run. The converter runs held a 0.2 or
   0.5 ns step cap. They now leave the step to ngspice's error control at
   trtol 2 under a 5 ns cap, which at tt took the four converter decks from
   79,610 to 25,649 time points and from 508 to 203 s of analysis time with
   the cores shared. The 0.2 ns cap was not needed: against a 0.1 ns run
   (Ceff 0.96700 pF) caps of 0.2 to 5 ns all read within 3.5e-4. At the
   default trtol the free run at ff, 27 C and 1.8 V scattered enough that
   it never came within its 1% band, so trtol 2 is set, as on the converter
   bench; that run now settles in 1.827 us against 1.83 us before. The
   cycle means had skipped the piece of each cycle next to its dump, which
   read Ceff 0.04% high at 0.2 ns and 0.15% at 5 ns; they now place each
   dump on the samples. The drift runs read their current over 3.0 to
   3.5 us in place of 2.5 to 3.5 us, because the settling after start is
   released at 2.1 us had moved the drift ratios by up to 1.2e-3 at ss and
   ff. At tt Ceff moved from 0.96742 to 0.96728 pF, and the model's trim
   then picks code 58 (0.299% in that run, 0.280% in CI 84d0423) in place of
   59 (0.192%): 320 MHz lies almost
   halfway between them, and code 59 came from the 0.04% high bias.

   The ring's drift conditions run in a second deck for each band, whose
   step and dwells come from the band's run at the fit's own condition (50
   steps a cycle at 1.25 times the fastest step there, and each dwell 8 ns
   plus three periods at 0.75 of that frequency). The window, hold and bias
   transients take caps of 5, 1 and 2 ns. The hold's slopes are fitted on
   an even time grid, because a fit over ngspice's uneven steps moved Cc by
   up to 0.24%. At tt these decks and the jitter estimate's two kick runs
   went from 620 to 309 s of analysis time, the drift curves moved by at
   most 0.17%, and lock_us, trim, bandwidth, phase margin, overshoot, kvco
   and the drift figures read the same to four or five digits.

   The fit for the factory trim, at 27 C and 1.8 V where the corner stands
   elsewhere, now leaves out the drift runs (the ring at the other
   temperatures and supplies, the bias and converter runs over temperature
   on the primary set and over supply), which a model at 27 C and 1.8 V
   never reads. Its fit file holds one drift point at factor 1 on each axis,
   and a model asked for another temperature or supply stops with an error
   rather than extrapolate. At ss the trim fit alone took 375 s, and
   trim_code and trim_error_pct stayed 120 and 0.0141%. In ``signoff sim
   signoff/mekref.toml model --corner ff`` on the merged revision the bench
   took 800 s of CPU at ff and 684 s at 27 C, against 2054 and 1160 s in
   the CI run of revision a478859, with trim code 10 and lock_us 5.654 us
   against 5.656 us.


Converter pole read at 10 MHz
   The converter's delay and pole came from the 10 MHz fundamental of the
   fit's start run (255.5 ns after 31.3 ns at ss). The regulator's zero near
   0.2 MHz acts well below that, so the pole overstated the converter's lag
   at the loop's crossover, where it gave about 20 of the 24 degrees past 90
   (phase margin 66.3 degrees at ss, 200 kHz). The corner's fit of the model
   and loop benches now runs its start run on under a modulated clock: a
   pwl source with 200 ps edges through 1 kOhm drives the non-overlap
   generator, with three tones of 0.5% of the period that run 1, 2 and 3
   times over a record of 70 cycles (143, 286 and 429 kHz), led by the
   record's own last 20 cycles. The cycle charges are read between ph1
   edges, and the model's own cycle charges for the same cycle lengths are
   fitted to them at the tones. A tone under ten times the residual's other
   bins, a fit that does not converge or ends at its range, or a fitted
   transfer more than 5% from the measured one at a tone stops the fit. The
   trim's fit and the logic bench's fits read no loop dynamics and keep the
   fundamental's pole.

   In ``signoff sim signoff/mekref.toml model --corner ss`` and then
   ``--corner tt,ff`` (``-j 1``, MEKREF_NGSPICE_JOBS=1, revision 30b3a33,
   converter and non-overlap generator extracted), with the figures of the
   committed run in parentheses:

   ===================== ================ ================ ================
   Figure                tt               ss               ff
   ===================== ================ ================ ================
   delay                 29.08 ns         31.41 ns         26.94 ns
   pole, fundamental     186.7 ns         255.2 ns         131.1 ns
   pole, modulation      46.06 ns         58.29 ns         35.93 ns
   transfer within       4.21%            3.98%            4.04%
   phase_margin          80.6 (68.4) deg  80.3 (66.3) deg  79.0 (66.6) deg
   bandwidth             240 (233) kHz    209 (200) kHz    336 (326) kHz
   overshoot             0 (1.41)%        0 (3.40)%        0 (2.31)%
   lock_time             5.31 (5.33) us   6.09 (6.08) us   5.57 (5.66) us
   jitter_acc            69.1 (74.7) ps   61.7 (67.9) ps   82.4 (89.3) ps
   ===================== ================ ================ ================

   The loop bench at ss (``signoff sim signoff/mekref.toml loop --corner
   ss``, same revision) settles in 2.546 us on transistors against 2.646 us
   in the model, an agreement of 3.94% against 32.9% before.

Delay and pole not separable at the tones
   Trial fits of both at ss ran to a delay of 0.85 to 0.94 of a cycle behind
   a pole of 1.4 to 4.5 ns. There the model's split of each dump between
   two cycles turns strongly nonlinear in the cycle length, and its own
   products at bins 4 to 6 reached 0.6 of the first tone. The tones fix the
   converter's lag (its transfer lags 4.0, 8.0 and 12.4 degrees at the
   three tones at ss, about 78 ns) but hardly its split, so the delay is
   held at the fundamental's and the pole alone is fitted.

Modulation read from its onset
   The first trials read the record from the start of the modulation, on a
   steady clock before it. The regulator's slow settling from the onset
   leaked into the tone bins, a record with Schroeder phases began with a
   2% step of the period, and the fits missed by 7 to 9% with responses
   that moved with the phases. The record's last 20 cycles now run ahead
   of it, so it is read in its periodic state, where the residual's other
   bins lie 150 to 1200 times under the tones.

Residual of the pole fit
   The charge response passes 90 degrees at 286 and 429 kHz at tt and ff
   (91.7 and 94.9 degrees at tt, 97.6 and 100.6 at ff), so the converter's
   transfer peaks 1 to 2% above one there, and at 143 kHz at ss a slow part
   adds about 1.6% in phase. A delay and pole give neither, which is the
   residual of 16% (ss), 22% (tt) and 30% (ff) of the charge response. As a
   transfer it stays within 4.5% at every tone. Carrying the regulator's
   zero takes a third state in the model's open loop.

Start held 20 nominal cycles
   The fit's start run held start for 2.0 us, 20 cycles of a 10 MHz clock,
   where the sequencer holds it 20 cycles of the parked ring's clk10 (the
   design review's D8). Each fit now holds it 20 cycles of the clk10 that
   its own ring gives in band 1 at the park level: 1.774 us at tt, 2.242 us
   at ss and 1.407 us at ff (2.092 and 1.508 us for the trim's fits at ss
   and ff), and the run stops 1.9 us after start falls.

Cost of the modulation
   The modulation begins 0.5 us after start falls, where the run without
   it goes on for 1.9 us, and the record's mean charge gives Ceff (1.08352
   against 1.08347 pF at ss). At ss the start run took 55.5 s of CPU, about
   42 s of it in the modulation, against 18 s before, and the model bench's
   two fits 279 s (199.6 s and 79.4 s, each deck's own CPU) against 233 s
   (159 s and 74 s, each deck's wall time with one other deck of the bench
   running beside it). The loop bench's corner fit now leaves out the drift runs,
   since the transistor loop reads the model at the corner's own condition
   alone, and its two fits took 187.8 s of CPU at ss (fit_cpu_s). Each deck
   of a fit now logs its ngspice process's own CPU.

jitter estimate
---------------

ngspice has no periodic noise analysis and its devices make no noise in a
transient, so the model bench estimates random jitter from simulated
sensitivities and device noise (``mekref/jitter.py``). No figure comes from a
noisy transient, and the bench prints a note line that says so beside
``jitter_acc_ps`` and ``jitter_period_ps``.

The estimate is made in every band whose balance at the trimmed code lies
inside the window that the lock count takes (the narrow window, and the wide
one past an end band's outer threshold), because the band that the loop
settles in depends on where the search starts. The band in which the RTL's
power-up search locks is added if it is not among them. Each band gets its
own bandwidth, phase margin, overshoot and jitter (``band1_jitter_acc_ps``
and so on), and the rows read the worst of each over the bands, with the
band named in the log. The ring is simulated at the loop's balance vc in each
band, loaded by div2 and fed through 1 kOhm and 0.2 pF as on the ring bench.
The bias, the converter and the resistor check do not depend on the band and
run once. The ring runs at the loop's balance frequency in every band, on
nearly the same supply voltage, so its impulse sensitivity and stage noise
run once for bands whose balance lies within 0.5% in frequency, and only
its supply's source and sensitivity run in each band. Note that at ss the
trimmed code balances at 303.5 MHz, mostly because signoff's model set
gives Rn no temperature coefficient (see res_xhigh_po above). The ring's loop of seven stages is checked in its
netlist through each instance's drain and gate.

Impulse sensitivity
   A 28-cycle run in each band first measures the ring's period over cycles
   7 to 14, and the kicks are spaced by it, because a fitted frequency off by 0.3%
   bunched the phases of the kicks into half of the cycle at tt. The same
   run steps 0.5 uA into the ring's own supply (vr) after cycle 14 and reads
   the frequency again over cycles 21 to 28. Two transients of about 120
   cycles at 200 points a cycle follow. One has 20 current pulses of about
   0.2 fC (2 ps rise, 8 ps flat, 2 ps fall, against a stage delay near
   220 ps) into n1, the first stage's output, and the other has the same
   source at zero, so that both share their breakpoints. The kicks are
   5 1/20 periods apart, so their phases step by 1/20 of a cycle. A kick's
   delay is the mean shift of the output edges from three periods after it
   to the next kick, less the same shift before it. Then
   Gamma = -2 pi dt / T x qmax / dq, with qmax = C vdd and C read from the
   step that the kicks landing at a rail leave on n1. The stages are equal
   by symmetry, but for the seventh, which carries the longer return wire
   and the output buffer, so n1 stands for all seven. Gamma_rms and
   Gamma_dc are taken over the cycle from the 20 points, resampled on a
   uniform phase grid.

Stage noise
   Sixteen points of one cycle of the unkicked run give the bias. At each,
   a .noise holds n7 (stage 1's input), n1 and vr at their transient
   voltages, and reads the noise current into n1 through a zero-volt source
   and a current-controlled voltage source, from 1 kHz to 1 GHz. Holding vr
   keeps the supply's common source out of the stage noise. Each spectrum
   is fitted as W + F / f. The noise is cyclostationary, so the white part
   is weighted by Gamma^2 and the flicker part by Gamma sqrt(F) at its own
   bias point, and the sum is taken seven times, once a stage.

The ring's supply source
   The pfet mirror, the followers and their resistors feed vr, which the
   seven stages share, so their noise is one source and not seven. A .noise
   holds vr at its mean over the cycle, and the drain and gate of every
   device that vr feeds (the stages and the output's first inverter) at the
   same level, which leaves those devices off, and reads the current into
   vr. The step of current into vr gives df/dI, the supply's mean
   sensitivity (Gamma_dc of vr is 2 pi qmax df/dI against a stage's qmax,
   ``ring_supply_gamma_dc``), and the source's phase noise is
   (df/dI)^2 S_I / f^2, counted once.

Reference path
   Each block's current noise comes from a .noise at its operating point,
   from 100 Hz to 100 MHz, split by device with ngspice's output for each
   noise generator. Noise of the testbench's own devices is left out, and
   the log gives its share where it exceeds 1%.

   * The bias drives a copy of the comparator's input device at the trimmed
     code. The converter's dump follows vr, so the output is
     Iref - f Ceff v(vr), formed by a noiseless B source, and the part of
     the string's noise that moves Iref and vr alike cancels as it does at
     Cc. The vr path is taken flat, although in the loop it also passes the
     converter's pole.
   * The extracted converter is held with ph1 high and with ph2 high, with
     vr from an ideal source and the average dump drawn from x by a G element of f Ceff,
     which is noiseless and lets the regulator carry its running current.
     The two spectra are weighted by the states' shares of the cycle, read
     from one clock cycle of the non-overlap generator driving the converter,
     and the gap in which both phases are low counts with ph2 (45% and 55%
     at ss). The sampling of Cs, which .noise cannot see,
     adds 4kT f Ceff, white.
   * The comparator's output current flows into vc held at each band's
     balance, with both inputs from ideal current sources.
   * The poly resistors of the three blocks are counted as one source of
     their own.

   In signoff's model set res_xhigh_po's body is a resistor whose value is
   an expression of its terminal voltages, which ngspice makes a noiseless
   source. A check deck at the start of every estimate gives each poly
   resistor kind 1 uA and compares its .noise with 4kTR (at ss res_xhigh_po
   gives 0.24%, from its heads, and res_high_po and res_generic_po 100%).
   In the noise decks alone, each instance of a silent kind in the blocks'
   included netlists (the extraction, for the converter) becomes a plain
   resistor of its resistance at the deck's own operating point. That value
   is read from copies of the kit device held at the voltages that the
   instance sees in an op of the unchanged deck, with 1 mV across where the
   instance carries no current.

Through the loop
   The ring's phase noise, ``S = 7 / (qmax^2 w^2) (mean(Gamma^2 W) +
   mean(Gamma sqrt(F))^2 / f)`` in rad^2/Hz single-sided (Hajimiri and Lee,
   A general theory of phase noise in electrical oscillators), and the
   supply source's are shaped by ``|1 / (1 + L)|^2`` from the model's
   sampled loop gain. The reference sources are carried to the ring's
   frequency by the model's closed-loop transfer T from a current at Cc.
   The hold adds kT/C: each opening leaves a thermal charge between Cc and
   the hold side, kT Cc / (Ch (Cc + Ch)) in vc, held for one cycle. Above
   half the converter rate the loop is taken as open. The accumulated
   jitter is sigma^2(tau) = 4 int S_x(f) sin^2(pi f tau) df, with
   S_x = S / (2 pi f_ring)^2, from 1 kHz to ten times the ring frequency
   and a 1/f^2 tail beyond, at tau = 100 ns (16 output cycles) and 6.25 ns
   (one output period). Wander slower than 1 kHz is taken as frequency
   error, which the accuracy rows hold. Each reference source is also
   given as its current noise averaged over T's noise bandwidth B_n
   (rms weighted by |T|^2 from 1 kHz, ``converter_noise_pa_rthz`` and so
   on), the measure of the plan's cap near 3.5 pA/rtHz at 5 uA.

Results from the model, with its block runs on the schematic ring, bias and
comparator and the extracted converter and non-overlap generator
(``signoff sim -j 1 signoff/mekref.toml model --corner ss``, and tt and ff,
at revision 535a493). The bands are those that can hold lock at the trimmed
code, the worst first. Shares are of the accumulated variance and the
averaged current noise is over the noise bandwidth, both in the worst band.
The row is judged at ss alone.

================================ ===================== ===================== ============
Figure                           ss                    tt                    ff
================================ ===================== ===================== ============
trimmed code, Iref (uA)          120, 4.88             59, 4.85              10, 4.65
band of the RTL's power-up lock  1                     1                     0
jitter_acc_ps by band            133.7 (2) / 113.8 (1) 144.7 (1) / 122.4 (0) 139.3 (0)
jitter_period_ps by band         9.85 / 8.56           10.63 / 9.17          10.34
bandwidth (kHz) by band          200 / 165             281 / 233             326
phase margin (deg) by band       66.3 / 70.3           64.1 / 68.4           66.7
overshoot (%) by band            3.38 / 0.61           5.21 / 1.40           2.30
noise bandwidth B_n (kHz)        493                   724                   791
converter share (%), pA/rtHz     66.1, 7.56            65.0, 7.07            61.4, 6.32
comparator share (%), pA/rtHz    24.3, 4.42            25.4, 4.23            28.1, 4.04
bias share (%), pA/rtHz          4.6, 1.92             4.6, 1.80             5.3, 1.74
resistors share (%), pA/rtHz     1.8, 1.24             1.9, 1.20             2.1, 1.14
reference path together, pA/rtHz 9.05                  8.51                  7.78
ring white, flicker share (%)    1.1, 0.00             1.1, 0.01             1.2, 0.03
ring supply source share (%)     1.6                   1.5                   1.4
hold kT/C share (%)              0.5                   0.5                   0.5
Gamma_rms, Gamma_dc of n1        0.525, 0.327          0.785, 0.527          0.962, 0.664
Gamma_dc of the supply           0.633                 0.989                 1.219
CPU of the estimate (s)          48                    48                    44
================================ ===================== ===================== ============

With every reference source counted the jitter row misses at ss, where
both bands that can hold lock read well above 80 ps, and the estimate is
above 80 ps at tt and ff as well. Before the converter, the bias's vr, the
poly resistors and the ring's supply source were counted, the estimate read
74.7, 67.9 and 89.3 ps at tt, ss and ff (model bench of the CI run of
revision d656277). The converter gives about two thirds of the variance at
every corner and the comparator about a quarter. The per-device output of
the ss run shows where the noise comes from: in the converter the op amp's
folded-cascode sinks (xms1 and xms2) give about 80% of its output noise at
1 kHz, 100 kHz and 1 MHz, in the comparator its four nfet input mirrors
(xmnr, xmnc, xmnv and xmns) about 90%, and in the bias the op amp's nfet
load mirror 85% at 1 kHz, with the pfet output mirror ahead above 100 kHz.
The reference path's current noise averaged over B_n is two to three times
the plan's cap near 3.5 pA/rtHz at 5 uA, so its noise power must fall about
five- to seven-fold, or the bandwidth with it. The ring's own share, with
its supply source counted once, stays under 3%. The period row, a stretch
row, sits near its 10 ps in the worst band at every corner.

Converter held with both switches open
   The first estimate held the converter in three states, the gap between
   the phases among them. With both switches open Cs's top floats, and at
   ff the op of that state put src2 at -45.8 kV, res_xhigh_po's false
   solution, which the copy of the device reported as a negative
   resistance. x sees Cs through neither switch in the gap and in ph2, whose
   spectra agreed within one part in a million at ss and tt, so the gap now
   joins ph2, and a resistor op that puts a node beyond the rails fails by
   name.

The phase noise of clk_out by source at ss is in
``doc/img/phase_noise_ss.png``, drawn in the worst band by the model bench
at ss of the run above, with each source's share in its legend.
``mekref/jitter.py`` draws it in the run folder, and ``make phase-noise``
runs the bench at ss and copies it.

.. image:: img/phase_noise_ss.png


Limits of the estimate:

* The converter's states are held and their spectra weighted by time,
  which stands for a periodic noise analysis only where the noise changes
  slowly against the 10 MHz cycle. The regulator's noise near its own
  crossover (1 to 2 MHz, where the held spectra peak) is the least certain
  part.
* The bias's vr reaches Cc through the converter's pole in the loop but is
  taken flat, which overstates it above about 0.6 MHz.
* div2 and the output buffer add jitter of their own, which is not included.
* Below 1 kHz the reference's flicker noise adds to the accumulated figure
  without bound (see ``from 100 Hz`` in the log).
* The sensitivity rests on one kick size, about 1.3% of qmax. Delays read
  four periods after the kicks differ from those read three after by under
  3% rms.
* C is read from the few kicks that land at a rail, so it moves by a few
  percent when the kicks' phases move. Gamma scales with C, but the jitter
  does not, since the noise is divided by qmax^2.
* The supply's sensitivity is read from one step of 0.5 uA, which moves
  the ring by about 1%.

On the merged revision 25e0672, with the comparator's degenerated mirrors and the
converter's larger op amp sinks and loads, the model bench at ss
(``signoff sim -j 1 signoff/mekref.toml model --corner ss``, converter
extracted) reads 87.7 ps in band 2 and 73.9 ps in band 1 over 16 output
cycles, and 7.62 ps over one output period. The reference path's current
noise averaged over the noise bandwidth is 6.26 pA/rtHz from the converter,
1.94 from the bias, 2.02 from the poly resistors and 1.14 from the
comparator, 6.95 pA/rtHz together. The converter gives 72.6% of the
variance, the resistors 8.8%, the bias 8.5%, the ring's supply source 3.6%,
the comparator 2.9%, the ring's stages 2.6% and the hold 1.1%. The row
misses, and the next step is the converter's op amp, whose sinks and output
pfets have no headroom left for more degeneration slow and cold.

Modulation run at tt
   In the loop bench of revision 25e0672 the tt fit stopped, because the first
   tone stood 9.81 times above the cycle charges' scatter, under the fit's
   10. The scatter came from the step grid beating with the cycle under the
   5 ns cap: the same run read 213 times at 2.5 ns and 17 times at 1 ns,
   and 117 and 45 times at ss and ff at 2.5 ns, with the pole within 0.2%
   of the 5 ns value (33.6 ns at tt). The modulation run now has a 2.5 ns
   cap, about 66 s of CPU against 75 s.

logic
-----

Window reading one cycle late
   The window latches on the same clk10 edge at which the logic samples it,
   so each reading reaches the logic one cycle after the cycle it describes.
   The sequencer keeps its narrow select delayed by one flop, to know which
   pair of thresholds each reading used. It skips the park cycle's own
   reading as well as the three after it.

End bands with one pair of thresholds
   The window compares against one pair of thresholds at a time, so the
   logic cannot see the wide threshold while the narrow pair is selected. In
   band 0 the first low reading (in band 3 the first high one) is counted
   in-window and switches the window to the wide pair for the rest of that
   band's search. A reading beyond the wide threshold there restarts the
   count without a step.

Up-step ran the faster band at the old vc
   The model runs each cycle at the vc held from the cycle before. An
   up-step that changed band and parked on the same edge therefore ran one
   cycle in the faster band at the high vc that asked for the step, 14% fast
   on a trial parameter set at tt. An up-step now parks mid-window in the
   old band and takes the new band as park is released. A down-step still
   changes band on its park edge, because the old, faster band parked at
   0.4 vdd would run fast.

Start count too short at ff
   With 14 cycles the start count lasted 1.02 us at ff, where the parked
   ring in band 1 runs near 440 MHz and clk10 near 13.7 MHz, so the
   converter was still starting when the count ended and two cases failed
   at ff (a lock 14 samples early, and a search that stepped up first). The
   count is now 20 cycles, 1.46 us at that clock.

Trim count and error flag
   Each trial counts clk10 over one whole high level of the gate, so it
   first waits for a low level, and a trial takes about 2100 cycles and a
   search with the neighbour check about 20,000. A watchdog of 2047 cycles
   on each wait ends the search at code 127 with cal_error when the gate
   never opens, and at code 0 when it never closes. cal_error is also set
   when the kept count is more than 4 counts (0.39%) from 1024. The
   tolerance was 5 counts at first, and a part 0.55% beyond code 127 read
   1018 or 1019 counts and passed, so parts up to 0.586% off the range went
   unflagged. At 4 counts half the largest code step (0.36%) still passes.

Lock count check
   The bench first accepted any lock 1 + 3 + 32 cycles or more after the
   last park, and a search without the neighbour check passed its sweep,
   whose targets sat halfway between two codes. The bench now checks the
   lock count exactly from the last park, counts the readings beyond the
   wide window that drop lock (three keep it, four drop it), and sets each
   sweep target a tenth of a step from a code. Each of these slips, and
   flags taken on the rising edge, is a patch in tests/slips/ that
   tests/test_logic_slips.py applies to a copy and runs the bench's cases
   against on a parameter set it writes itself.

Flags sampled on their own launch edge
   Both window latches evaluate as clk10 rises and above and below move a
   fraction of a nanosecond later, while the sequencer and the lock detector
   sampled them on that same edge. In SEARCH a step could reach the park
   flop and not the state flops, and lock then asserted with vc parked
   mid-window. The logic now captures each flag once on the falling edge of
   clk10, and the flow's constraints hold the flags to a minimum input
   delay of 0.05 ns and a maximum of 5.0 ns, which the window bench's rows
   check at each corner. In Icarus the race shows as band steps taken on a
   single reading rather than as a false lock, since the order in which
   writes of one time step apply decides it.

Ring fast after a down-step (open)
   On fits made from the present ring the relock case fails at tt and ff.
   After a down-step the sequencer parks Cc at 0.4 vdd in the band below,
   and there the ring runs 2.85% (tt) and 2.96% (ff) fast of the balance
   while lock is low, against the bench's 2%. The park level was set for
   the first ring's band table, where it ran between 9% slow and 1% fast.
   The bench ran on parameter sets of that ring until it made its own fits.
   On a branch the same case read 2.72% and 3.23%, and 1.49% at ss, on fits
   made there. Figures of the logic bench in the clean-clone CI run of
   revision a478859 unless named otherwise (schematic blocks with the
   extracted converter, 58 cases, 2874 s of CPU).

Logic power
   156 flops on an ungated clk10 took 151 uW at the flow's slow corner. The
   trim, its reference counter and the register port now run through the
   kit's clock gate (sky130_fd_sc_hd__dlclkp), the trial code lives in the
   code register, the lock detector's count also times the sequencer's
   release and counts loss, the reference counter is held outside a search,
   and the clock tree is built of clkbuf_1 alone, which cut the clock
   group's power by about a quarter. The flow then reads 76.8 uW slow and
   108 uW fast (flow bench of the clean-clone CI run of revision a478859). Its estimate takes each gated clock's activity from the
   estimated duty of its enable (0.5 to 0.78 here), so gating shows little
   there, and with the three gates held off the flow reads 25.3 and 32.5 uW.
   Turning off one-hot state encoding and a core utilisation of 55% both
   raised the figure.


logic flow
----------

The logic is placed and routed by the kit's stock OpenROAD flow on sky130hd.
``python3 -m mekref.flow`` runs the flow from synthesis under
``$FLOW_HOME`` with flow/config.mk as its design configuration and
build/flow as its work folder, then reads the flow's reports and prints the
figures. Yosys reads the SystemVerilog through its slang frontend and maps to
the typical Liberty. Placement, clock tree, repair and the final report run
at two corners of the kit's Liberty, and the hold repair aims 0.1 ns past
zero (HOLD_SLACK_MARGIN).

====== ============================== ======= =========== ======
Corner Liberty                        Process Temperature Supply
====== ============================== ======= =========== ======
slow   sky130_fd_sc_hd__ss_100C_1v60  ss      100 C       1.60 V
fast   sky130_fd_sc_hd__ff_n40C_1v95  ff      -40 C       1.95 V
====== ============================== ======= =========== ======

flow/constraint.sdc gives clk10 and ref_clk a 100 ns period each, in
asynchronous groups, because only the trim gate's level crosses into clk10
through its synchroniser. Inputs and outputs have 20 ns budgets against
clk10, outputs drive 0.02 pF, and every delay is derated by 0.95 early and
1.05 late. The final report gives clk10 a minimum period of 24.9 ns, so
the faster clk10 of a parked ring (near 13.7 MHz at ff) is covered. The
flow's final step writes the worst setup and hold slack of
each corner to reports/.../6_corners.rpt (flow/corners.tcl). The script
fails, with no figure, when a report is missing or a line can't be read.

The floorplan is sized from a core utilisation of 35% with a placement
density of 0.6, which gives a die 160.4 um square. The design holds 156
flip-flops and 3577 instances with 2293 fill cells. The detailed router
left 435 violations after its first pass and none after its eighth.

Figures of the signoff sim run of the flow bench at revision 02fc30f, from
the routed layout with the flow's own extraction (OpenRCX):

============================== ========== ==========
Figure                         slow       fast
============================== ========== ==========
setup slack, ns                75.10      78.39
hold slack, ns                 0.155      0.098
total power, uW                151        212
============================== ========== ==========

The bench prints violations 0 (routing DRC 0, antenna 0, max slew,
capacitance and fanout 0), setup_slack_ns 75.1033 and hold_slack_ns 0.0983.
The worst hold slack is a removal check at the ref_clk flip-flops that the
gate's reset synchroniser releases. The run took 254 s and 302 s of CPU on
two cores. A first run of the same files, started
with make outside signoff, gave the same figures.
OpenROAD's report_net on that run's routed database and extraction, with
the typical Liberty, gives the clk10 net from the pin to the clock tree's
root (a clkbuf_16) 29 to 30 fF, where the divbuf bench takes 29 fF.

The violations figure is the router's DRC and antenna counts and the final
report's slew, capacitance and fanout counts. The GDS of this run is not
judged by a sign-off DRC or LVS, and the flow's own ``make lvs`` is left
out because it fails as installed.

Logic power over budget (open)
   The flow reports 151 uW at the slow corner (1.60 V) and 212 uW at the
   fast corner (1.95 V) against the 50 uW that Mekref architecture
   (Budgets) allots the logic at typical. The flip-flops and the clock tree take 79%
   of it at the slow corner. The figures use the flow's default switching
   activity, not activity from the logic bench, and the ref_clk domain is
   counted as running, which it does only during the factory trim. No
   power-saving change is made yet, and the item stands on the list of open
   items (logic_power).

Flow stopped under a parent make -j
   In the clean-clone CI run of revision 551c6f5 the flow bench printed no
   figure: the flow's make stopped with "No rule to make target
   .../2_1_floorplan.sdc". CI starts signoff from ``make -j``, and the
   parent's MAKEFLAGS (job server and -j) reached the flow's own make, which
   then ran its floorplan steps out of order. The same failure came back
   with the script run from ``make -j 4`` here. The script now removes
   MAKEFLAGS, MFLAGS, MAKELEVEL and MAKEOVERRIDES from the flow's
   environment, and from ``make -j 4`` it gave the figures above (239 s).

Corner crossings
----------------

The signoff corners pair slow transistors with high R and C at 125 C, and
fast ones with low R and C at -40 C. The specification's ranges allow the
other pairings too, so each block's shortest bench was run once, outside CI,
at the crossings below. ``python3 -m mekref.crossings --run BENCH:CROSSING``
makes one run (``make crossings`` makes every bench at every crossing). A
crossing pairs a FET corner file of the kit's primary model set with an r+c
pair, as the refpath own check builds its corners, and ``--models combined``
builds it from the combined set that signoff loads instead. On the primary set
res_xhigh_po keeps its -1.47e-3/K, on the combined set it has none. The
converter and the non-overlap generator are extracted from their layout, and
every other block is its schematic. Circuits, benches and layout are those of
revision c193ed7; the runs were made from revisions 02a8079 to e38b4d2, which
add only the crossings script and its test.

=============== ==== ======= ====== ====== ==================================================
Crossing        FETs R and C Temp   Supply Reason
=============== ==== ======= ====== ====== ==================================================
slow_cold       ss   high    -40 C  1.71 V slow and cold
fast_hot        ff   low     125 C  1.71 V fast and hot at low supply
ss_rc_low       ss   low     -40 C  1.71 V slow FETs carry the larger currents of low R
ff_rc_high      ff   high    125 C  1.89 V fast FETs carry the small currents of high R
ss_rc_low_hot   ss   low     125 C  1.71 V the other temperature
ff_rc_high_cold ff   high    -40 C  1.80 V the other temperature
ff_cold_mid     ff   low     -40 C  1.80 V where the model's fit read Iref low
tt_cold_low     tt   typical -40 C  1.71 V typical transistors, cold at the low supply
ff_cold_low     ff   typical -40 C  1.71 V fast transistors, cold at the low supply
corner_ss       ss   high    125 C  1.71 V the ss signoff corner on the same set
corner_ff       ff   low     -40 C  1.89 V the ff signoff corner on the same set
=============== ==== ======= ====== ====== ==================================================

For slow FETs with low R and C the worse end is -40 C and 1.71 V, because
the larger currents of low R then meet the highest thresholds with the least
supply. For fast FETs with high R and C it is 125 C and 1.89 V, where the
small currents of high R meet the most leakage and the ring runs fastest.
Every bench was also run at the other temperature. ff_rc_high_cold sits at
1.80 V, the supply at which the model's fit read Iref low at ff.

The refpath bench runs in a short form: the trim search at 27 C and 1.8 V,
then a start at the crossing's temperature and supply, and the other two
supplies. At slow_cold and fast_hot the trim sees exactly the models of the ss
and ff corners, so it is not repeated, and the code comes from the own check
(115 and 13, CI run of revision 7b06791). One temperature gives no
temp_span, so the table gives the shift of the balance from the trimmed one
instead, and that row is not judged at the crossings.

Every run, with its CPU seconds (one ngspice thread each, the cores shared
with other work). Rows are the bench's rows of ``signoff/mekref.limits.toml``,
``signoff/mekref.toml`` and ``signoff/converter.limits.toml``; ring figures
are span (band_span), overlap (band_overlap), target (band_target), narrow
(narrow_overlap), drift (drift_margin) and vc0 (ring_start). "Bands only"
means that the post stopped and the band figures were read from the same
run's files with ``mekref.crossings.ring_bands``. The duty_mismatch row asks
for 20 mismatch samples, and only the nominal duty was run.

========== =============== ======== ===== ==================================== ===========================================================
Bench      Crossing        Set      CPU s Rows                                 Figures
========== =============== ======== ===== ==================================== ===========================================================
ring       slow_cold       primary     71 band_target missed                   post stopped: 320 MHz outside band 3 (202 to 300 MHz over the window, 315 at 0.8 vdd); bands only: span 1.77, overlap 36.7%, target -6.2%, narrow 17.3%, vc0 120 MHz
ring       slow_cold       combined    74 band_target, drift_margin missed     span 1.90, overlap 43.9%, target 8.7%, narrow 21.8%, drift -215 mV, vc0 129 MHz
ring       fast_hot        primary     70 met                                  span 1.71, overlap 26.6%, target 10.9%, narrow 5.4%, drift 46 mV, vc0 268 MHz
ring       fast_hot        combined    79 met                                  span 1.59, overlap 20.8%, target 19.1%, narrow 4.1%, drift 56 mV, vc0 246 MHz
ring       ss_rc_low       primary     64 band_target missed                   post stopped in drift run 3; bands only: span 1.52, overlap 22.2%, target 5.2%, narrow 8.0%, vc0 160 MHz
ring       ss_rc_low       combined    89 drift_margin unmeasured              post stopped in drift run 3 (27 C, 1.89 V: band 3 runs 330 to 490 MHz, above 320 MHz); bands only: span 1.68, overlap 31.5%, target 16.9%, narrow 15.0%, vc0 159 MHz
ring       ff_rc_high      primary     71 not judged                           post stopped: band 3 runs 801 MHz at 0.8 vdd, over what the 25 ps step measures
ring       ff_rc_high      combined    81 met                                  span 1.87, overlap 34.0%, target 28.0%, narrow 9.2%, drift 95 mV, vc0 212 MHz
ring       ss_rc_low_hot   primary     64 band_target, narrow_overlap missed   post stopped in drift run 3; bands only: span 1.36, overlap 10.1%, target 8.3%, narrow -1.7%, vc0 178 MHz
ring       ss_rc_low_hot   combined    76 narrow_overlap, drift_margin missed  span 1.51, overlap 17.0%, target 12.3%, narrow 3.0%, drift -172 mV, vc0 177 MHz
ring       ff_rc_high_cold primary     75 not judged                           post stopped: band 3 over 800 MHz at 0.75 vdd
ring       ff_rc_high_cold combined    77 band_span missed                     span 2.11, overlap 51.9%, target 34.2%, narrow 21.5%, drift 86 mV, vc0 204 MHz
ring       corner_ss       primary     73 band_target, narrow_overlap missed   post stopped in drift run 0 (as slow_cold); bands only: span 1.54, overlap 18.8%, target -1.2%, narrow 3.6%, vc0 135 MHz
ring       corner_ss       combined    74 drift_margin missed, as signoff's ss span 1.67, overlap 24.9%, target 14.8%, narrow 6.8%, drift -215 mV, vc0 144 MHz
ring       corner_ff       primary     83 not judged                           post stopped: band 3 over 800 MHz at 0.6 vdd
ring       corner_ff       combined    78 met, as signoff's ff                 span 1.89, overlap 39.7%, target 13.0%, narrow 15.1%, drift 74 mV, vc0 269 MHz
bias       slow_cold       primary     98 not judged                           stopped: no valid operating point at 44 codes (first at 82)
bias       slow_cold       combined    11 met                                  low -31.63%, high 31.16%, step 0.495%, Iref 4.179 uA
bias       fast_hot        primary      8 met                                  low -31.56%, high 31.17%, step 0.496%, Iref 5.395 uA
bias       ss_rc_low       primary    154 not judged                           stopped: no valid operating point at 67 codes
bias       ss_rc_low       combined    13 met                                  low -31.64%, high 31.17%, step 0.495%, Iref 5.573 uA
bias       ff_rc_high      primary      8 met                                  low -31.59%, high 31.25%, step 0.497%, Iref 4.544 uA
bias       ss_rc_low_hot   primary      7 met                                  low -31.61%, high 31.15%, step 0.495%, Iref 5.373 uA
bias       ff_rc_high_cold primary    266 not judged                           stopped: no valid operating point at any code
bias       ff_rc_high_cold combined    11 met                                  low -31.57%, high 31.11%, step 0.494%, Iref 4.523 uA
bias       ff_cold_mid     primary    248 not judged                           stopped: no valid operating point at any code
bias       corner_ss       primary      7 met                                  low -31.62%, high 31.16%, step 0.495%, Iref 4.089 uA
bias       corner_ff       primary    244 not judged                           stopped: no valid operating point at any code
comparator slow_cold       primary      8 met                                  change 0.038%
comparator slow_cold       combined     5 met                                  change 0.039%
comparator fast_hot        primary      4 met                                  change 0.035%
comparator fast_hot        combined     3 met                                  change 0.043%
comparator ss_rc_low       primary      5 met                                  change 0.036%
comparator ss_rc_low       combined     2 met                                  change 0.037%
comparator ff_rc_high      primary      5 met                                  change 0.029%
comparator ff_rc_high      combined     3 met                                  change 0.035%
comparator ss_rc_low_hot   primary      3 met                                  change 0.042%
comparator ff_rc_high_cold primary      6 met                                  change 0.023%
divbuf     slow_cold       primary     13 met (nominal only)                   duty 49.49%
divbuf     slow_cold       combined    13 met (nominal only)                   duty 49.81%
divbuf     fast_hot        primary     12 met (nominal only)                   duty 50.16%
divbuf     fast_hot        combined    12 met (nominal only)                   duty 50.11%
divbuf     ss_rc_low       primary     14 met (nominal only)                   duty 49.49%
divbuf     ss_rc_low       combined    14 met (nominal only)                   duty 49.81%
divbuf     ff_rc_high      primary     12 met (nominal only)                   duty 50.16%
divbuf     ff_rc_high      combined    13 met (nominal only)                   duty 50.07%
divbuf     ss_rc_low_hot   primary     13 met (nominal only)                   duty 49.59%
divbuf     ff_rc_high_cold primary     13 met (nominal only)                   duty 50.11%
converter  slow_cold       primary    374 converter_start missed               start 1.298 us, bias 1.14 us, ceff shift 0.318%, Icnv 5.15 uA
converter  fast_hot        primary    398 converter_start missed               start 1.138 us, bias 0.68 us, ceff shift 0.044%, Icnv 4.07 uA
converter  ss_rc_low       primary    432 converter_start missed               start 1.268 us, bias 0.85 us, ceff shift 0.273%, Icnv 4.04 uA
converter  ff_rc_high      primary    408 met                                  start 0.318 us, bias 0.81 us, ceff shift 0.082%, Icnv 5.73 uA
converter  slow_cold       combined   571 converter_start missed               start 1.216 us, bias 1.07 us, ceff shift 0.275%, Icnv 5.15 uA
converter  corner_ss       primary    402 met                                  start 0.244 us, bias 0.96 us, ceff shift 0.178%, Icnv 5.15 uA
converter  ss_rc_low_hot   primary    351 converter_start missed               start 1.041 us, bias 0.76 us, ceff shift 0.069%, Icnv 4.05 uA
converter  corner_ff       primary    422 met                                  start 0.984 us, bias 0.66 us, ceff shift 0.150%, Icnv 4.49 uA
converter  ff_rc_high_cold primary    444 converter_start missed               start 1.213 us, bias 0.87 us, ceff shift 0.161%, Icnv 5.45 uA
refpath    slow_cold       primary    136 met                                  code 115, supply 0.306%, balance 9.9002, 9.8823 and 9.8700 MHz at 1.71, 1.80 and 1.89 V, -1.11% from the trimmed 10.011 MHz
refpath    fast_hot        primary    168 met                                  code 13, supply 0.042%, balance 9.9372, 9.9360 and 9.9331 MHz, -0.76% from the trimmed 10.0135 MHz
refpath    ss_rc_low       primary    436 met                                  code 13, supply 0.179%, balance 9.9278, 9.9165 and 9.9101 MHz, -0.99% from the trimmed 10.0267 MHz
refpath    ff_rc_high      primary    488 met                                  code 116, supply 0.028%, balance 9.9847, 9.9823 and 9.9818 MHz, -0.28% from the trimmed 10.0133 MHz
refpath    ss_rc_low_hot   primary    332 met                                  code 13, supply 0.076%, balance 9.9268, 9.9344 and 9.9280 MHz, -1.00% from the trimmed 10.0267 MHz
refpath    ff_rc_high_cold primary    548 met                                  code 116, supply 0.149%, balance 9.8990, 9.8911 and 9.8842 MHz, -1.22% from the trimmed 10.0133 MHz at 1.80 V
========== =============== ======== ===== ==================================== ===========================================================

Diagnostic runs of the bias on the primary set, made where its bench stops
(the settled runs with ``--bias-settled 0 64 127``, the resistor load as
bench ``bias_rload``):

=============== =============================== ===== ===============================================================
Crossing        Run                             CPU s Figures
=============== =============================== ===== ===============================================================
slow_cold       settled from power-up, 0/64/127    16 2.781, 4.069 and 5.337 uA (-31.65% and +31.17%), src within 0.21 mV of sel
ss_rc_low       settled from power-up, 0/64/127    15 3.668, 5.367 and 7.040 uA (-31.65% and +31.17%), src within 0.21 mV of sel
ff_rc_high_cold settled from power-up, 0/64/127    11 stopped at 50 ps, time step too small at the load's meter
slow_cold       bias_rload                         51 stopped: no valid operating point at one code
ss_rc_low       bias_rload                         79 low -31.56%, high 31.11%, step 0.495%, Iref 5.367 uA
ff_rc_high_cold bias_rload                        137 low -31.45%, high 31.03%, step 0.493%, Iref 4.290 uA
ff_cold_mid     bias_rload                        129 low -31.44%, high 31.04%, step 0.493%, Iref 5.656 uA
corner_ff       bias_rload                        129 low -31.45%, high 31.04%, step 0.493%, Iref 5.939 uA
=============== =============================== ===== ===============================================================

Model sets part at ss and ff
   The ring bench at the ss and ff corners on the combined set prints the
   same figures as signoff's runs of revision 7b06791 to the last digit,
   so the crossings script builds the combined set as signoff does. On the
   primary set the same corners part much further: at ss band 3 spans 240
   to 316 MHz over the window against 266 to 367 MHz, and at ff band 3
   passes 800 MHz at 0.6 vdd. The corners were closed on the combined set,
   so the ring's crossings are judged there, and its primary-set runs are
   kept only as the record of that spread.

Ring short of the target at slow_cold (open)
   At ss, -40 C, 1.71 V with R and C high the fastest band runs 222 to
   348 MHz over the window on the combined set, so 320 MHz lies 8.7% inside
   its top against the 10% of band_target. The other band rows are met
   there. At 1.71 V the ring is about 5% slower at -40 C than at 125 C
   (band 3 at 0.7 vdd, 348 against 367 MHz). Band 3 needs about 1.2% more
   at slow_cold (352 MHz at 0.7 vdd) while band 0 at ff must stay at or
   under 288 MHz at 0.3 vdd. The case is listed.

Narrow overlap at ss with low R and C when hot (open)
   At ss, 125 C, 1.71 V with R and C low the narrow window's overlap
   between neighbouring bands falls to 3.0% against 4% (combined set, band
   figures 182 to 275, 229 to 315, 263 to 359 and 307 to 396 MHz). The cause
   was not analysed, and the case is listed.

Band span at ff with high R and C when cold (open)
   At ff, -40 C, 1.80 V with R and C high band 0 runs 211 to 444 MHz over
   the window, a span of 2.11 against 2.0 (combined set). The resistor
   legs, which hold each band within 2:1, carry less of the current when R
   is high, which may explain it, but this was not analysed. The case is
   listed.

Ring drift runs at ss with low R and C
   At ss_rc_low the band chosen at the crossing (band 3) runs 330 to
   490 MHz at 27 C and 1.89 V, so 320 MHz lies below it and the post
   cannot place the lock voltage there. drift_margin, already on the
   pending list, has no value at that crossing.

Bias bench without operating points when cold (open)
   On the primary set the bias bench stops at every cold point: 44 codes
   without a valid operating point at slow_cold, 67 at ss_rc_low, and all
   128 at ff_rc_high_cold, ff_cold_mid and the ff corner. Gmin and source
   stepping fail, and the transient operating point that ngspice falls
   back on leaves the meter's current away from the load nfet's drain
   current, or lands on the 2.6 pA false solution, and the bench rejects
   both. A copy of the bench deck that echoes every point (slow_cold, and
   codes 0, 63 and 126 at ff_rc_high_cold, plain ngspice, not kept) showed
   the first rejected code at 82 at slow_cold and gaps of 5% to 86%. The bias itself regulates
   at slow_cold and ss_rc_low: from power-up it settles at codes 0, 64 and
   127 with src within 0.21 mV of sel. With a 150 kOhm resistor in place
   of the nfet load the operating points converge at ss_rc_low,
   ff_rc_high_cold, ff_cold_mid and the ff corner (trim_step 0.493% to
   0.495%), and one code still fails at slow_cold. The unchanged bench
   passes at slow_cold, ss_rc_low and ff_rc_high_cold on the combined set.
   So the failure lies mostly in the solve with the bench's nfet load
   (w = 2, l = 2) on the primary set's cold models, not in the bias's
   regulation. trim_step is therefore not judged on the primary set when
   cold, and the bench is listed.

Reference current at ff, -40 C and 1.80 V
   At ff_cold_mid, the point where the model's fit read 4.93 uA at code 64,
   the bias with the resistor load reads 5.656 uA, which is 0.9523 of its
   5.939 uA at 1.89 V, the ratio of the supplies, as vr follows vdd. So no
   loss is seen in the block there. The bench with its nfet load finds no
   operating point at that point, and the fit's own reading was not rerun.

Converter start at the crossings (open)
   converter_start misses at slow_cold (1.30 us), fast_hot (1.14 us),
   ss_rc_low (1.27 us), ss_rc_low_hot (1.04 us) and ff_rc_high_cold
   (1.21 us) on the extraction and the primary set, and is met at
   ff_rc_high (0.32 us). At slow_cold the combined set reads 1.22 us, so
   the miss does not come from the model set. The signoff corners on the
   primary set read 0.24 us at ss and 0.98 us at ff, where signoff's own
   run on the combined set read 1.19 us (CI run of revision 5ad0efc). The
   converter's supply figure ceff_shift is met everywhere (0.318% at
   most). The converter is drawn, so a change to its start reaches the
   layout too, and the row's entry at ff already holds the attempts made
   on the boost. The cases are listed with that entry.

Reference path at the crossings
   The trim lands on codes 13 with low R and C and 115 or 116 with high R
   and C, inside 8 to 120, so each leaves 4 to 5 codes at one end, as the
   ff and ss corners do. supply_shift is 0.306% at most. At the crossing's
   temperature the balance lies 0.28% to 1.22% below the trimmed one. With
   low R and C and slow FETs it lies 0.99% below at -40 C and 1.00% below
   at 125 C (at 1.71 V), and with high R and C and fast FETs 0.28% below
   at 125 C (1.89 V) and 1.22% below at -40 C (1.80 V). The five-point
   sweep of temp_span was not run. At ff_rc_high_cold the refpath bench,
   whose load is the comparator in a transient, reads Iref 5.390 uA at
   code 116 and 1.80 V with the bias in regulation.

Not run at the crossings: the refpath's five-point temperature sweep
(temp_span), the divider's 20 mismatch samples, the refpath on the combined
set (which has no coefficient for res_xhigh_po), the converter and refpath
at ff_cold_mid, and the loop, model and logic benches, which are no block's
shortest bench. The window comparator has no bench of its own, and is run
only inside the loop and model benches.

Ring, second revision
~~~~~~~~~~~~~~~~~~~~~

The ring's second revision turns vc into a current through a native and an
lvt follower over poly resistors, and mirrors that current into the ring on
its own rail. Its bench was run once at every crossing with
``python3 -m mekref.crossings --models combined --bench ring`` (circuits and
benches of revision 1393e01, seven runs at a time), with the ring's bench load
described under ring. The figures come from the schematic. drift_margin is read
in fractions of each drift run's vdd. tt_cold_low and ff_cold_low pair
typical and fast transistors with nominal R and C at -40 C and 1.71 V.

=============== ========= ============ =========== ============== ============ ========= ===========================
Crossing        band_span band_overlap band_target narrow_overlap drift_margin vc0       Rows
=============== ========= ============ =========== ============== ============ ========= ===========================
slow_cold       2.267     82.1%        31.9%       27.4%          44.1 mV      128.1 MHz band_span missed
fast_hot        1.664     36.6%        21.5%       9.6%           4.3 mV       194.0 MHz met
ss_rc_low       2.194     73.4%        33.4%       26.4%          41.0 mV      155.7 MHz band_span missed
ff_rc_high      1.679     38.5%        16.3%       9.4%           16.0 mV      180.8 MHz met
ss_rc_low_hot   1.653     30.9%        16.7%       10.5%          41.0 mV      172.5 MHz met
ff_rc_high_cold 1.998     63.3%        24.5%       20.0%          -59.0 mV     174.9 MHz drift_margin missed
ff_cold_mid     1.956     61.2%        25.3%       19.8%          4.5 mV       210.8 MHz met
tt_cold_low     2.105     73.2%        33.0%       23.6%          46.4 mV      159.7 MHz band_span missed
ff_cold_low     2.009     65.5%        26.2%       20.5%          -22.2 mV     179.2 MHz band_span, drift_margin missed
corner_ss       1.726     40.3%        16.9%       12.3%          44.1 mV      146.4 MHz met, as signoff's ss
corner_ff       1.923     58.7%        19.6%       18.2%          4.7 mV       222.9 MHz met, as signoff's ff
=============== ========= ============ =========== ============== ============ ========= ===========================

The drift runs sweep -40 to 125 C and 1.71 to 1.89 V whatever the
crossing, so crossings with the same FETs and R and C read the same
drift_margin where they pick the same band. At ff_cold_low and
ff_rc_high_cold band 0 holds 320 MHz best, as at the ff corner, but with R
nominal or high it runs slower, so it holds 320 MHz at 0.524 and 0.571 vdd
at -40 C and 1.71 V, where the ff corner holds it at 0.473 vdd, and at 125 C
the lock voltage rises to 0.571 and 0.636 vdd. The spread passes the
0.10 vdd gap (pending, crossing_ring_drift_margin).

Band span over 2:1 when cold at 1.71 V (open)
   With typical transistors at -40 C and 1.71 V band 0 runs 176.4 to
   371.2 MHz over the window, a span of 2.105, and band 1 214.3 to
   441.6 MHz (2.061). Fast transistors there read 2.009, slow and cold
   2.267 and ss with R and C low 2.194, all in band 0. Against tt at 27 C
   and 1.8 V the bottom of band 0 falls 15% and its top 3.6%, and the
   ring's supply current falls 22% at 0.3 vdd and 12% at 0.7 vdd, while the
   ring's frequency per unit of current rises 9% to 10% at both ends. At
   0.3 vdd the native follower is off, because the floor holds its source
   at 0.62 V (operating point at tt, vc at 0.54 V), so the bottom of each
   band is the floor current, vbp over the floor and native resistors, plus
   the lvt follower's share. Cold and at 1.71 V vbp falls 14% (vdd and the
   diode's rising Vsg) and the lvt follower's source voltage at 0.3 vdd
   halves. At 0.7 vdd the native runs in triode with its source 14 mV
   under vbp, so the top also follows vbp, but without the lvt follower's
   loss. Three attempts were run on the ring bench, with div16 and the
   buffer then on transistors, at the three corners and at eight of the
   crossings above:

   - The lvt follower as a regular-Vt nfet_01v8 of the same size, so that
     it carries less at 0.3 vdd: every bottom fell, band_span read 1.948 at
     tt and 2.141 at tt_cold_low, and drift_margin -2.1 mV at ff.
   - The floor resistor at 6 um in place of 10 um: every span came within
     2.0 (1.998 slow and cold, 1.903 at tt_cold_low), but Kvco fell to
     268 MHz/V at tt and drift_margin read -10.9 mV at tt and -36.6 mV at
     ff.
   - The floor in n diffusion (res_generic_nd, +1.42e-3/K), which raises
     the floor when cold, at 220, 235 and 250 um. At 250 um every ring row
     that held still held, drift_margin at ff rose to 13.5 mV, the model at
     ss (jitter 87.5 ps), the loop at ff and the logic bench met what they
     met before, and the spans fell to 2.035 at tt_cold_low, 1.998 at
     ff_cold_low, 2.099 slow and cold and 2.075 at ss_rc_low. The larger
     floor share when cold puts more of the lock current on vbp, so at tt
     and -40 C the frequency at the lock voltage moved 4.12% over 1.71 to
     1.89 V against 3.53%, a listed miss (ring_drift_budget) worse by more
     than a tenth, and the resistor was not kept. At 220 and 235 um the tt
     corner holds 320 MHz best in band 0, whose drift_margin read -10.1
     and -8.8 mV.

   The project's row band_span_cold judges the ring bench at -40 C and
   1.71 V at the tt and ff corners in every signoff run, which adds two
   ring runs to CI, each about 90 s of CPU (the crossings' ring runs, seven
   at a time on 8 cores). It reads 2.1046 at tt and 1.9913 at ff (low R and
   C there) in the CI run of revision f69f21a, and stands on the pending
   list with the crossings. What is left is a floor whose rise when cold does not ride on vbp, or an
   lvt share that does not vanish at 0.3 vdd without lowering the bottom.

No ring run on the primary set (closed)
   Every primary-set run of revision 540f73d stops before its first analysis, because ngspice
   finds no model for the native follower (nfet_03v3_nvt, w = 16, l = 0.8).
   The kit's primary set holds that device in nine discrete bins, of widths
   0.42, 0.7, 1, 4 and 10 um, so w = 16 falls in none of them. The combined
   set covers it. Each run took about 2 s of CPU. The ring is judged on the
   combined set, so these runs only lose the record of the spread between the
   two sets. The follower is now 38 devices of a characterised bin, and the
   ring runs on the primary set at the ss and ff corners (see Native
   follower outside the kit's bins under ring).

CI time
-------

CI is to finish in under 45 minutes of wall time and 3.5 hours of CPU on 8
cores. It does not yet. The clean-clone run of revision f69f21a, alone on
the machine with an empty HOME, took 2781 s of wall time and 318 minutes of
CPU, and ended SIGNOFF PASS on converter.toml (1761 s) and SIGNOFF OPEN on
mekref.toml (2734 s), with the refpath own check on the primary set at
2501 s beside them. The figures below come from earlier runs made while
other simulations shared the machine. The clean-clone run of ``.ci/run`` of revision
d8532fe on this machine (8 cores, empty HOME) took 5305 s of wall time and
562 minutes of CPU (user and system time of the run's processes), against
5088 s and 608 minutes for revision 84d0423 and 7124 s and 890 minutes for
a478859, and ended SIGNOFF OPEN on both configurations. Each
configuration's wall time and each bench run's CPU seconds are printed by
the run (``mekref.cpu_report`` reads them from the run logs; deck benches
without a ``rusage`` line print none). CPU seconds rise with the load as
well as with the work, and the machine ran at a load of 6 to 23 for most of
the run.

Where the CPU of the three runs went, in seconds:

============================================ ================== ================== ==================
Runs                                         a478859            84d0423            d8532fe
============================================ ================== ================== ==================
transistor loop, tt, ss and ff               2983, 3100, 3246   2598, 2693, 2916   1377, 1389, 1508
the loop bench's own fits, tt, ss and ff     964, 1744, 1888    695, 703, 813      791, 861, 926
model bench at tt, ss and ff                 1116, 1888, 2054   746, 838, 899      873, 956, 1040
model bench at 27 C and 1.8 V, tt, ss, ff    1091, 1073, 1160   784, 743, 814      884, 844, 890
logic bench with its three fits              2874               1773               1564
refpath bench under signoff, tt, ss and ff   2092, 2297, 2219   1993, 1946, 2001   1866, 1829, 1804
refpath on the primary set, tt, ss and ff    1620, 1665, 1955   1601, 1645, 1944   1463, 1528, 2011
converter bench, tt, ss and ff               4301, 4325, 4339   1836, 1722, 1836   2385, 2359, 2384
converter fault rerun, tt, ss and ff         1503, 1635, 1602   1022, 990, 991     559, 528, 558
model fault rerun (model_cc_area)            947, 1564, 1611    599, 637, 606      707, 714, 913
logic fault rerun (logic_lock_count)         2183               1417               1795
============================================ ================== ================== ==================

In d8532fe the loop bench runs the specification's two-run form (see the
two-run form), and its transistor runs took about half the CPU of the
one-run loop. The converter bench and the fault reruns ran the same decks
as in 84d0423 at a different load, which moved their CPU seconds by up to
a third either way. Before that, the converter bench and the fits gave
most of the saving from a478859 (see the converter's bench length and the
model's fit cost): their converter runs take ngspice's own step at trtol 2
under a 5 ns cap, the ring's drift conditions run on a step and dwells
sized from the fit's own condition, and the fit for the factory trim leaves
out the drift runs that a model at 27 C and 1.8 V never reads.

The loop is no longer the longest path. In d8532fe the loop runs ended
41 to 44 minutes after the spec check of ``signoff/mekref.toml`` began; the
refpath runs under signoff, which signoff starts after the model runs that
the rows ask first, began 18 minutes in at niceness 5 and ended after 47
to 49 minutes of wall time each (1804 to 1866 s of CPU), so the spec check
took 4054 s. The faults check after it took 1149 s, most of it the logic
bench's rerun with its three fits (1144 s of wall time), and the refpath
own check on the primary set, at niceness 10 beside both, took 4774 s. The
refpath bench keeps its 0.5 ns step and the logic's binary search, because
every faster setting tried moved its readings by more than the gap between
codes 58 and 59 at tt or stopped a run (see the refpath bench's trim
trials), and each of its corners powers the reference path up five times,
once a temperature. A cheaper reach of each temperature from the 27 C
run's state, and a logic bench whose fault rerun, which makes its three
fits again, takes less, are what remain; on 2 cores this run's 562 minutes of CPU would take over
4.5 hours. No row, corner, fault or sample was dropped.
