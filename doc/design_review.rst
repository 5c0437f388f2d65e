Design review
=============

The plan was reviewed against the specification before any circuit was
drawn, and a second reading of the plan and the specification added the
three cases S1 to S3. Each finding below gives the failing case, its
severity, the fix now in the design (or the reason for none) and the bench
or run that covers it. "Now" means the covering check runs in CI today, and
"in part" names what is not built yet, which is on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 16 6

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - P1
     - res_high_po and res_generic_po both have a positive TC1 in the kit's
       combined models, so no mix cancels and the pair drifts about 10% over
       -40 to 125 C.
     - serious
     - Rn is res_xhigh_po. Its share was first set at 28% from the combined
       set's card and is now 41% (T2).
     - refpath own check on the primary set at every corner; temp_span
       under signoff is pending with a 'tool:' reason (T1)
     - now
   * - P2
     - A code that steps R linearly gives 0.96% steps at the low-resistance
       end.
     - serious
     - The code picks a tap of a resistor string, so the forced voltage and
       the frequency are linear in code (0.495% steps).
     - bias trim_step, trim_range_low, trim_range_high
     - now
   * - P3
     - With the bias off, the comparator output rails and the ring can stop,
       leaving the logic without a clock.
     - serious
     - Cc and vc are held at mid-window while en is low or park is high.
     - logic bench power-up case, model lock time
     - now
   * - P4
     - A plain mirror (about 5 MOhm at 5 uA) turns a 0.3 V move of vc into a
       1.2% frequency error.
     - serious
     - Cascoded mirrors in the comparator.
     - comparator bench, iout_change_pct at most 0.1%
     - now
   * - O1
     - The converter's 0.5 pC burst ripples Cc by about 40 mV, so single
       output periods swing about 2% within a conversion.
     - serious
     - A track-and-hold between Cc and the ring, sampled at the end of ph2.
     - loop period_spread_pct at most 0.5%, lock judged per converter
       period; phase margin in the model
     - now
   * - O2
     - The regulating pfet's drain follows vdd while its copy's does not,
       moving the copy ratio 0.65% to 1.3% over the supply range.
     - serious
     - The regulating pfet is cascoded with the bias of the copy's cascode.
     - refpath supply_shift at every corner
     - now
   * - O3
     - Sampling a 10 MHz reference with clk10 counts the beat, so the trim
       walks to code 0 at ss.
     - serious
     - A 1024-cycle gate on ref_clk; only the gate level crosses, with a
       watchdog for an absent reference.
     - logic bench cases at 10 MHz +/- 0.05% and with ref_clk absent
     - now
   * - L1
     - At ss the needed code lies beyond code 127, so a good part raises
       cal_error.
     - serious
     - R Cs is sized below 100 ns, now 97.3 ns (S3).
     - bias trim range, model trim row, refpath trim_code
     - now
   * - L2
     - The band search over-steps, hunts between bands or stops at a band
       edge.
     - serious
     - Park at each step, ignore three samples, search with the narrow
       window and track with the wide one, freeze the band at lock.
     - ring narrow_overlap_pct and drift_margin_mv, logic band-edge and
       drift cases
     - now
   * - L3
     - Sixteen samples are four time constants, so lock can assert up to
       5.7% off.
     - serious
     - Count 32 samples from the last park.
     - model lock_early (lock never asserted beyond 0.2%), lock_time row
     - now
   * - L4
     - After reset the sequencer parks vc, erasing the loop bench's preset.
     - moderate
     - Manual entry with the bias enabled, written so that it takes effect
       as the start count ends.
     - loop start_offset_pct and the CPU time in the loop log
     - now
   * - B1
     - Keeping the better of the last two binary-search trials leaves up to
       one step of error.
     - serious
     - Count the final code and its upper neighbour and keep the closer.
     - logic bench sweep of targets, model trim row
     - now
   * - B2
     - The temperature budget was understated (the pair alone spans up to
       1.9% at ff).
     - moderate
     - Rn's share is set for the flattest worst corner.
     - refpath own check (temp_span on the primary set)
     - now
   * - B3
     - Parking and ignoring samples lengthen the search to about 4.7 us.
     - moderate
     - Start in the band that holds 320 MHz at typical.
     - model lock_time at every corner
     - now
   * - S1
     - With vc parked near 0.9 V and the converter already drawing 0.5 pC a
       cycle, two dumps before the bias settles take vc below the starving
       threshold. The ring stops, clk10 stops, and the track-and-hold can
       never pass the recovered Cc to vc.
     - serious
     - An always-on starving leg keeps the ring running at vc = 0 in every
       band. The sequencer must also hold park until the bias and the
       converter have settled.
     - ring vc0_mhz at least 10 MHz, logic park hold over the start count;
       a transistor start from vc = 0 is not built (pending, cold_start)
     - now (in part)
   * - S2
     - Bands that overlap by 10% over the wide window can fail to overlap
       over the narrow one, so the search steps for ever, or leave too little
       room for drift once locked.
     - serious
     - Band overlap is measured over the narrow window too, and the
       narrow-to-wide gap is checked against the drift of the lock voltage
       over temperature and supply.
     - ring narrow_overlap_pct at least 4%, drift_margin_mv at least 0
     - now
   * - S3
     - With R Cs at 96 ns the fast passive corner needs code 4, which leaves
       2.5% for offsets and mismatch.
     - serious
     - R Cs sized about 2.4% below 100 ns and the step at 0.495%. The
       refpath own check trims to codes 59, 115 and 13 at tt, ss and ff.
     - bias trim range, refpath trim_code at every corner; mismatch samples
       of the trimmed code are not run (pending, trim_mismatch)
     - now (in part)

Review of the first transistor loop
-----------------------------------

The first loop on transistors was read as a netlist and run as CI runs it,
and a further independent read of the changed plan hunted faults in it.
T1 to T7 came from the circuits and the benches, R1 to R5 from that read.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 16 6

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - T1
     - In the combined model set that signoff supplies, res_xhigh_po's body
       law is an expression of its terminal voltages and ngspice drops the
       TC on its card, so Rn is flat and R spans about 10% over -40 to
       125 C. No share can meet temp_span there.
     - serious
     - temp_span and temp_span_stretch stay pending with a 'tool:' reason.
       The refpath bench on the kit's primary set, with each corner built
       from its FET file and the matching r+c files, stands in and gates CI.
     - refpath own check at every corner (``make test``)
     - now
   * - T2
     - The first share (28%) was sized to the combined card's -2.47e-3/K,
       which no simulator applies. The primary set applies -1.47e-3/K, and
       the pair then spans 4.4% against 2.5%.
     - serious
     - Rn's share reset near 40%, set on the primary-set refpath for the
       flattest worst corner.
     - refpath own check; the 28% share fails it (design notes, bias)
     - now
   * - T3
     - From its operating point the converter needs about 5 us, so lock
       from power-up took 8.2 us at tt and 9.4 us at ss.
     - serious
     - A start input on the converter, raised by the sequencer for 20 clk10
       cycles after en and never at a band-step park.
     - converter start_us at every corner, model lock_time, logic case on
       band steps; on the extracted converter start_us misses at ff
       (pending, converter_start)
     - now (in part)
   * - T4
     - The loop bench ran at hand-set trim codes, one of them outside the
       centring.
     - moderate
     - The loop bench trims on the model fitted at its corner with the
       logic's search, at 27 C and 1.8 V, and runs the transistors at that
       code.
     - loop trim_error_pct (trim_loop) at tt, model trim at every corner
     - now
   * - T5
     - Single output periods spread 0.54% within a conversion at tt,
       because vc creeps about 5 mV between samples while held.
     - moderate
     - The creep came from the loop deck's device bypass, which dropped part
       of the starving devices' gate charge onto the held vc. The deck runs
       without bypass, and the creep is 0.08 mV a period.
     - loop period_spread_pct at every corner
     - now
   * - T6
     - The vc that holds 320 MHz drifts 0.16 vdd at tt and 0.26 vdd at ss
       over temperature and supply, against a 0.10 vdd gap, so a locked
       part can cross a wide threshold.
     - serious
     - The re-search from the current band is built (R4), and the model's
       drift case reports it. The ring's second revision feeds a vc-set
       current onto the ring's own rail, so the lock voltage moves 0.05 to
       0.10 vdd and drift_margin is met at every corner (49.5, 44.1 and
       4.7 mV at tt, ss and ff, ring bench, schematic).
     - ring drift_margin_mv, model drift case at every corner
     - now
   * - T7
     - ``make loop`` on a clean clone ended in an error because signoff sim
       exits 1 while rows stand unmet, so the plot was never copied.
     - serious
     - The loop target exits 0 after a complete run that prints its figures
       and writes the plot, and fails when the run fails.
     - ``make loop`` on a clean clone
     - now
   * - R1
     - At ff only band 0 holds 320 MHz and its lock voltage lies below the
       narrow window, so two low samples ask for a band below 0.
     - serious
     - In band 0 a low reading, and in band 3 a high one, neither steps nor
       restarts the count while vc stays inside the wide window.
     - logic case with the target at 0.37 vdd in band 0, model lock_time at
       ff
     - now
   * - R2
     - A start fix tied to park or to the first dump cannot act, because
       the converter dumps before the bias starts and a park fires at every
       band step.
     - serious
     - A separate start input, as T3.
     - as T3
     - now (in part)
   * - R3
     - The trim centring must hold within a code, since the passive corners
       use nearly the whole range.
     - moderate
     - R Cs about 2.4% below 100 ns, typical code near 59.
     - refpath trim_code at every corner, model trim
     - now
   * - R4
     - Parking mid-window after a down-step runs the clock 8% to 15% fast
       while lock is low.
     - serious
     - Down-steps park at the lower narrow threshold (0.4 vdd, the
       comparator's parklow input), up-steps mid-window.
     - model drift case peak frequency, logic case on the park level of
       each step
     - now
   * - R5
     - An own check that only prints would hide a real temperature failure
       behind the 'tool:' row, and the primary set's own ss and ff entries
       load typical R and C.
     - serious
     - The own check fails CI when a figure misses its limit and is not on
       signoff/pending, and builds each corner from its FET and r+c files.
     - refpath own check; the 28% share fails it
     - now

Since the converter and its non-overlap generator were drawn, every bench
that uses them simulates their extraction (Magic, with wiring capacitance),
so the checks that cover L1, S3, T1, T2, T3, R2, R3 and R5 now run on the
extracted converter: the refpath rows and the own check on the primary set,
the converter bench's start_us and ceff_shift_pct, the model's fit and the
transistor loop. The drawn cells themselves are judged by
``signoff run signoff/converter.toml`` (DRC in the kit's KLayout deck and in
Magic, LVS with netgen, and ceff_supply on the extraction at every corner),
and a layout fault (a cascode finger of the copy wired to the wrong branch)
must fail its LVS.

Review of the ring's second revision
------------------------------------

The ring's second revision changes the plan's ring, so its netlist was read
again against the specification and the plan, with short decks at the worst
corners and the crossings (schematic, signoff's model set). V1 to V5 came
from that read, V6 from the ring's crossing runs on the kit's primary set.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 16 6

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - V1
     - The window's thresholds are fractions of vdd, but the ring bench
       took the lock voltage's spread in volts. At ff it spans 0.098 vdd,
       so the margin was about 3 mV where the bench printed 93.9 mV.
     - moderate
     - The bench takes the lock voltage as a fraction of each drift run's
       own vdd. The ring reads 49.5, 44.1 and 4.7 mV at tt, ss and ff, so
       ff holds with little room.
     - ring drift_margin_mv at every corner, tests of the figure
     - now
   * - V2
     - At fixed vc the frequency moves 3.1% to 3.7% over 1.71 to 1.89 V
       at tt and ss, over the plan's 3%. The floor resistor returns to the
       mirror's diode, which follows vdd.
     - moderate
     - None yet. drift_margin is met, and the budget miss is an open item.
     - ring drift runs (design notes, ring)
     - open (pending, ring_drift_budget)
   * - V3
     - At fixed vc the frequency spans 6.0% over temperature at ff and
       1.71 V, over the plan's 5%.
     - moderate
     - None yet, as V2.
     - ring drift runs (design notes, ring)
     - open (pending, ring_drift_budget)
   * - V4
     - At the top of band 3 at ss and 1.71 V the native follower has 12 mV
       of Vds and the gain from vc falls to about 64 MHz/V.
     - minor
     - None, because ss locks in band 2 at 0.41 to 0.48 vdd and no row
       fails.
     - ring bench band figures, loop at ss
     - now
   * - V5
     - The ring's current source adds about 14 ps over 16 output cycles at
       ss, common to all seven stages, which the stage-by-stage estimate
       does not carry as one source.
     - minor
     - None yet. The specification's 80 ps is met at ss with room.
     - jitter estimate (model)
     - open (pending, jitter_corners)
   * - V6
     - The native follower (nfet_03v3_nvt, w = 16, l = 0.8 um) is no bin
       of the kit's primary set, so every ring run on that set stopped.
     - serious
     - 38 devices of w = 0.42, l = 0.8 um in parallel, a characterised bin.
     - the ring on the primary set at the ss and ff corners (crossings)
     - now

Review of the built design
--------------------------

The whole design was read after the logic, the model, the drawn converter,
the flow, the ring's second revision and the jitter estimate had landed:
every leaf netlist and bench, the RTL with its bench and flow constraints,
the model and the jitter estimate, against a clean-clone CI run. D1 to D16
came from four independent reads, and E1 to E4 from a further read of the
plan's changes. Items marked open are on signoff/pending under the key
named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 16 6

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - D1
     - The converter's own current noise is left out of the jitter
       estimate. A static .noise of the converter at ss gives as much at
       1 kHz as the comparator's, and the ss estimate would read 78 to
       120 ps against 80 ps.
     - serious
     - The estimate counts the converter (held in each switch state, with
       a noiseless conductance f Ceff for the dump, weighted over its
       cycle), the comparator, the bias with the converter's copy of vr,
       and the poly resistors, with res_xhigh_po replaced by a plain
       resistor of equal value in the noise decks alone; the ring's supply
       source is counted once through its mean sensitivity. The
       comparator's mirrors are degenerated (its share fell from 24% to
       3%), and the converter's op amp sinks and loads have four times
       their area. With every source counted the ss estimate reads 87.7 ps,
       mostly the converter's noise (design notes, jitter estimate).
     - jitter at ss, with each source's share printed by the model bench
     - fixed in the estimate, the row open (pending, mekref:spec:jitter)
   * - D2
     - The model reports bandwidth, phase margin, overshoot and jitter in
       the band whose balance lies nearest mid-window, while the sequencer
       locks in the first band inside the narrow window (band 1 at tt,
       where the figures read 281 kHz, 64.1 deg, 5.22% and 83.1 ps).
     - serious
     - The model bench takes bandwidth, phase margin, overshoot and the
       jitter estimate in every band whose balance at the trimmed code
       lies inside the narrow window, adds the band that the RTL's
       power-up case locks in if it is not among them, prints each band's
       figures and judges the worst, naming its band in the log.
     - model bench rows (bandwidth, phase_margin, overshoot, jitter),
       tests/test_model.py
     - closed
   * - D3
     - Both window latches evaluate as clk10 rises and the flags move 0.22
       to 0.47 ns later, while the sequencer and the lock detector sample
       them on the same edge behind the clock tree. In SEARCH a step can
       reach the park flop and not the state flops, and lock then asserts
       with vc parked mid-window, about 340 MHz in band 1 at tt.
     - serious
     - above and below are captured once on the falling edge of clk10, and
       only those copies reach the sequencer and the lock detector. The
       flow's constraints give the flags a minimum input delay of 0.05 ns
       and a maximum of 5.0 ns against clk10.
     - the window bench's rows window_delay_min and window_delay_max (0.202
       to 1.587 ns over tt, ss and ff), the flow's flag hold and setup slack
       (48.53 and 45.32 ns), both in CI a478859, and the logic bench's cases with the flags
       changing up to 1 ns after the rising edge, which the slip
       flags_rising_edge fails
     - closed
   * - D4
     - The logic bench ran on parameter sets generated before the ring's
       second revision.
     - serious
     - The logic bench fits the model at tt, ss and ff in its own run
       folder, on the extracted converter, and runs every case on those
       fits. The committed parameter sets and their generator are gone.
     - logic bench rows. On its own fits the bench fails its relock case
       at tt and ff (ring 2.85% and 2.96% fast while out of lock, against
       2%, CI a478859), a finding of the ring's second revision against R4.
     - fixed, with the relock miss open (pending, mekref:spec:logic_bench)
   * - D5
     - A part 0.55% beyond the trim range reads 1018 or 1019 counts, within
       the tolerance of 5, so parts up to 0.586% off pass without
       cal_error.
     - moderate
     - Tolerance 4. The worst part inside the range (half the largest
       step, 0.36% near code 0) still reads within it.
     - the logic bench's trim_beyond cases, 0.55% beyond code 0 and beyond
       code 127 at tt, ss and ff, which must raise cal_error
     - closed
   * - D6
     - The trim sweep's targets sat halfway between codes, where a search
       without the neighbour check passes, the loss count was not checked
       and the lock count was accepted at 36 or more.
     - moderate
     - Targets a tenth of a step from a code, the lock count checked
       exactly from the last park, and a loss case of three and then four
       readings beyond the wide window.
     - the logic bench, and the slip patches in tests/slips/ (no neighbour
       check, a lock count of 30, a loss count of 3 and of 5, flags taken
       on the rising edge), each of which tests/test_logic_slips.py applies
       to a copy and the bench's cases fail on a synthetic parameter set
     - closed
   * - D7
     - The converter's start boost carries an offset of its own (its pair's
       drains differ by +297 mV slow and cold and -128 mV fast and hot),
       which the integrator must walk off at the release. This is why
       converter_start misses at ff and at five crossings.
     - serious
     - Each device of the boost pair carries a self-cascode eight times
       its width and the nfet mirror is cascoded on vbnc, so the boost's
       offset is +3.1 to -1.9 mV over comp at 0.35 to 0.95 V slow and cold
       (+30 to -12 mV before). The pair's gates are cut from gate_sense
       and comp at release by complementary switches whose kicks cancel,
       and the faded tail is held at vss (design notes, converter).
     - converter_start at tt, ss and ff on the extraction (0.331, 0.506
       and 0.438 us), the fault converter_boost_inputs, and the crossings
       (mekref.crossings), where ff with R and C high at -40 C and 1.80 V
       still reads 1.258 us
     - closed at the corners, one crossing open (pending,
       crossing_converter_start)
   * - D8
     - The benches hold start for 1.4 us, where the sequencer holds it for
       20 parked clk10 cycles (1.82, 2.32 and 1.43 us at tt, ss and ff).
     - moderate
     - The converter bench, the refpath bench (under signoff and on the
       primary set) and the model's fit each run the corner's ring and
       div2 parked in band 1 at mid-window in their own run and hold start
       for 20 of its clk10 cycles (1.77, 2.23 and 1.40 us at tt, ss and ff
       on the converter bench).
     - converter_start, the refpath bench's start_us, the fit's log
     - closed
   * - D9
     - Slow and cold with R and C high, the comparator's low park level
       starves its pull-down replica and Cc parks 22 mV above the 0.40 vdd
       tap, about 1.7% fast.
     - moderate
     - Wider nbias copies and a shorter, wider lvt pull-down replica and
       followers give the replica headroom (gate_down 120 mV in place of
       49 mV slow and cold), with the pull-up followers and the divider
       tap evened against it. Cc parks 3.4 mV above 0.40 vdd slow and cold
       on the kit's primary set (design notes, comparator). A park at
       0.35 vdd still reads 12.8 mV high there (H5).
     - the model bench's park levels at tt, ss and ff; the park levels at
       the crossings are a one-off deck run recorded in the design notes
     - closed for 0.40 vdd
   * - D10
     - band_span misses slow and cold, because the ring's floor returns to
       the mirror's diode, one lvt Vsg below vdd, and the lvt follower is
       nearly off at 0.3 vdd when cold.
     - moderate
     - None kept. It also misses at typical and fast transistors, -40 C,
       1.71 V (2.105 and 2.009). Three attempts each broke a held row or
       worsened the supply drift (design notes, corner crossings).
     - band_span at the crossings, which now include those two
     - open (pending, crossing_ring_band_span)
   * - D11
     - The ring's estimated wire loads (4 fF a node) may be optimistic; at
       10 fF a node band 1's slope falls 47%.
     - moderate
     - None yet. The ring is to be drawn and extracted.
     - ring_target_extracted on the drawn ring
     - open (pending, ring_layout)
   * - D12
     - The bias bench is loaded by an nfet diode that is not its next stage,
       and that load loses the operating point at the cold crossings.
     - moderate
     - The bias bench is loaded by the comparator in run mode, with its
       icnv input fed a copy of iref, and each code is judged by the
       comparator's balance. The cold failures came from the solve, not
       the load: five fixed gmin steps failed from code 82 up when cold,
       and ngspice's dynamic gmin steps, tried first, converge at every
       crossing (design notes, bias).
     - the bias bench's rows at tt, ss and ff, and at every crossing
       (mekref.crossings)
     - closed
   * - D13
     - The model and loop benches kept their fits in a shared folder and
       read one another's.
     - moderate
     - The cache is gone. Every bench fits the model in its own run folder
       and keeps nothing between runs.
     - each fit's log, which names the decks it ran, and
       tests/test_loop_fits.py
     - closed
   * - D14
     - The transistor loop spent about half its time on a start-up that
       the model and the converter bench cover (3316 s of CPU at ss).
     - moderate
     - The run starts at manual entry from preset node states, made by an
       oscillator run and a reference-path run in the same bench run, with
       vc 13% off the lock point. It still took 2983, 3100 and 3246 s of
       CPU at tt, ss and ff in CI a478859, and 2598, 2693 and 2916 s in CI
       84d0423 with the reference preset at a 1 ns step cap. The bench now
       runs the specification's two-run form (see E4), 1377, 1389 and
       1508 s in CI d8532fe.
     - the loop's cpu_s at each corner
     - closed
   * - D15
     - 156 flops on an ungated clk10 and a heavy clock tree took about 77%
       of the logic's 151 uW at the flow's slow corner, against 50 uW.
     - moderate
     - The trim, its reference counter and the register port are clocked
       through the kit's clock gate, the trial code is kept in the code
       register, the lock detector's count also times the sequencer and
       counts loss, and the clock tree is built of clkbuf_1 alone. The
       flow reads 76.8 uW slow and 108 uW fast with its default activity.
     - the flow's power figures
     - fixed in part, open (pending, logic_power)
   * - D16
     - The phase margin rests on a converter pole and delay fitted at
       10 MHz alone, while the regulator has a zero near 0.2 MHz.
     - moderate
     - The corner fits of the model and loop benches drive the converter
       with a three-tone modulation of the clock period (143, 286 and
       429 kHz, 0.5% deep) after its start run, and fit the pole to the
       cycle charges at the tones. The delay stays the fundamental's,
       because the tones fix the total lag but not its split. The
       regulator's peaking (the zero) is not carried, and leaves a
       residual of 16% to 30% of the charge response (design notes,
       model).
     - phase_margin, model_agreement, and tests/test_model.py on a
       synthetic run of known delay and pole
     - fixed in part, the zero open (pending, converter_zero)
   * - E1
     - A loop run that starts at manual entry still left reset with enable
       low, so the comparator parked Cc and the bias was off for three or
       four cycles and the preset was lost.
     - serious
     - The registers and the sequencer have reset-value parameters that
       give manual entry with en high out of reset, kept at the product's
       defaults. Only the loop's d_cosim wrapper sets them, to the
       trimmed code and the planned band, and the loop log says so. The
       d_cosim bridges themselves still started low for about 0.4 ns (en
       low, the trim code 0), which put about 65 fC on cc in the second
       cycle; each control input now takes its reset level from a source of
       its own until 2 ns, and the entry check reads every point from t = 0
       (design notes, two-run form).
     - the loop bench's log, its entry check and its converter_start_pct
       (first-cycle current within 0.2% of the preset's running current),
       and tests/test_loop_measure.py
     - closed
   * - E2
     - The jitter cap used 1.6 times the crossover as the noise bandwidth,
       where the model's transfer from Cc gives 2.3 to 2.6 times.
     - serious
     - The plan's cap is now near 3.5 pA/rtHz. The model bench prints each
       reference source's current noise averaged over the noise bandwidth
       of the model's transfer from Cc (399 kHz in band 2 at ss), 6.95
       pA/rtHz together at ss.
     - jitter at ss, reference_noise_pa_rthz
     - fixed in the estimate, the row open (pending, mekref:spec:jitter)
   * - E3
     - A logic bench with no corners gets only the tt header and no
       netlist, so it cannot fit ss and ff on the extracted converter.
     - moderate
     - The logic bench lists the loop's nine cells, so signoff gives it
       the netlist with the extracted converter, and it builds the ss and
       ff lines of signoff's combined set at 125 C, 1.71 V with R and C
       high and at -40 C, 1.89 V with R and C low.
     - the logic bench's log
     - closed
   * - E4
     - Starting at manual entry shortens the ss run to about 4.7 us, still
       near 30 minutes of CPU.
     - moderate
     - The run from manual entry took over 30 minutes of CPU at every
       corner (2598, 2693 and 2916 s in CI 84d0423), so the loop bench runs
       the two-run form: a settling run with the ring and dividers as a
       d_osc on the corner's fitted curve and the rest on transistors, then
       ten clk10 cycles on transistors alone from its lock with the ring
       preset 1% fast, which show the dividers' count (row lock_count) and
       a correction of the right sign (lock_correction: 89.9%, 58.8% and
       90.2% of the step at tt, ss and ff, the model 90.5%, 60.3% and
       95.0%). Each figure's log line names its run. The transistor runs
       took 1377, 1389 and 1508 s of CPU in CI d8532fe.
     - the loop's cpu_s, lock_count and lock_correction at each corner, and
       tests/test_loop_measure.py
     - closed

Review of the logic's second revision
-------------------------------------

The design was read again after the logic's second revision landed, from a
clean-clone CI run of revision 98f0e91 on an idle 8-core machine (1834 s of
wall time, 199 minutes of CPU) and three runs of the one-run loop of
revision 84d0423 side by side on the same machine. G1 to G9 came from three
independent reads (the loop bench and the model, the logic, CI's cost). A
further read of the plan's changes for the spread-spectrum mode, the park
per band step, the one-run loop and CI's budget found H1 to H5, which were
fixed in the plan before any of it was built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 16 6

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - G1
     - CI's cost was logged while other simulations shared the machine, and
       the loop's two-run form was chosen on those figures. On an idle
       machine the one-run loop of revision 84d0423 took 891, 923 and
       958 s of CPU at tt, ss and ff, under the 30 minutes a corner past
       which the specification allows two runs.
     - serious
     - The one-run loop, every block on transistors, back as the loop
       bench, with CPU figures only from idle runs. Not built yet.
     - the loop bench's cpu_s at each corner in a clean-clone CI run
     - open (pending, loop_one_run)
   * - G2
     - The model's converter delivers 0.965 to 0.986 of the dump per cycle
       in the ss settling run where the transistors deliver 0.985 to
       0.998, so the model lags more and agreement misses at ss.
     - serious
     - The converter's dynamics fitted independently (D16), then the loop
       compared again in the band it holds.
     - model_agreement, phase_margin
     - open (pending, mekref:spec:model_agreement)
   * - G3
     - The settling run stops two clk10 cycles after lock, while the ss
       hold window still rises 0.23% across its ten cycles.
     - serious
     - The run lasts until the hold window's first half and second half
       differ by under 0.05%, and every error refers to that end. Not
       built yet.
     - lock, model_agreement
     - open (pending, loop_settled_end)
   * - G4
     - lock_correction is one +1% step with a floor and no ceiling, so a
       20 nA leak on vc inside the ring reads 110% at ss and a halved ring
       gain 32.8%.
     - serious
     - Steps of both signs judged against the model's correction within
       15 points wherever a lock run remains. Not built yet.
     - the loop bench
     - open (pending, loop_one_run)
   * - G5
     - A down-step re-search parks at 0.4 vdd and runs 2.9%, 5.7% and 7.7%
       fast out of bands 1, 2 and 3 at tt (model), because neighbouring
       bands overlap by 40% to 59%.
     - serious
     - A park level set per step from the ring's band table, and the
       relock case run out of every band and judged at 1% fast. Not built
       yet.
     - the logic bench and the model's re-search case
     - open (pending, mekref:spec:logic_bench and research_overclock)
   * - G6
     - When the search keeps the lower code, the count registers still hold
       the upper neighbour's count.
     - moderate
     - Store the kept code's count, with a logic case that reads it. Not
       built yet.
     - the logic bench
     - open (pending, count_registers)
   * - G7
     - The Icarus reset test never starts a trim, never resets during a
       search and never checks the manual-entry reset values.
     - moderate
     - Unknown checks through a search, after a reset in mid-search and
       with the wrapper's reset values. Not built yet.
     - logic_reset
     - open (pending, reset_test_coverage)
   * - G8
     - The README's table marked logic_bench and model_agreement met while
       both were on the pending list.
     - moderate
     - The README's table is to carry one clean-clone CI run, each status
       as that run printed it. Not done yet.
     - reading the README against the run it names
     - open (pending, readme_table)
   * - G9
     - mekref.cpu_report sums ngspice's analysis time, which is elapsed
       time, and every fit runs drift runs that its bench never reads.
     - moderate
     - The process's CPU in the report, fits with only the drift their
       bench reads, faults aimed at short benches, each refpath
       temperature reached from the settled 27 C state. Not built yet.
     - CI's figures on an idle machine
     - open (pending, ci_time and cpu_report_elapsed)
   * - H1
     - The spread's rate row failed at ss and ff, because clk10 is itself
       swept and the ss and ff parts run at 151.8 and 165.4 MHz after trim
       under signoff's model set.
     - serious
     - The row judged after the trim at 27 C and 1.8 V, and a period of
       320 (1 - d/2) clk10 cycles.
     - spread_rate
     - fixed in the plan, the mode not built (pending, spread_mode)
   * - H2
     - The spread's jitter row could not pass at ff, and against the
       unshifted triangle the loop's lag alone reads 64 to 86 ps.
     - serious
     - The row at ss, against a triangle fitted for delay and depth.
     - spread_jitter
     - fixed in the plan, the mode not built (pending, spread_mode)
   * - H3
     - A 2% sweep moves vc 18 to 24 mV where the drift leaves 8.6 mV at ss
       and 4.7 mV at ff, so lock drops at every triangle bottom.
     - serious
     - While spread runs the lower wide threshold moves down by the
       largest swing, a loss of lock freezes the triangle, and lock is
       judged through the drift sweep.
     - spread_lock
     - fixed in the plan, the mode not built (pending, spread_mode)
   * - H4
     - The one-run loop and the drawn ring add CPU that would take a
       2-core machine past 120 minutes.
     - serious
     - The budget is paid by G9's cuts in the same change.
     - CI's figures on an idle machine
     - open (pending, ci_time)
   * - H5
     - A park at 4/11 vdd into band 1 leaves 7 mV for the park circuit,
       which parks 11.8 mV high slow and cold.
     - moderate
     - 0.35 vdd into bands 0 and 1, and headroom for the pull-down
       replica.
     - the relock case at the slow and cold crossing
     - open (pending, research_overclock)
