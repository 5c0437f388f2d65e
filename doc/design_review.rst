Design review
=============

The plan was reviewed against the specification before any circuit was
drawn, and a second reading of the plan and the specification added the
three cases S1 to S3. Each finding below gives the failing case, its
severity, the fix now in the design (or the reason for none) and the bench
or run that covers it. "Now" means the covering check runs in CI today;
"to come" means the part that carries it is not built yet and the item is on
signoff/pending.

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
     - Rn is res_xhigh_po (TC1 near -2.47e-3/K), about 27% to 28% of R.
     - refpath temp_span at every corner
     - to come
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
     - to come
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
     - now (model part to come)
   * - O2
     - The regulating pfet's drain follows vdd while its copy's does not,
       moving the copy ratio 0.65% to 1.3% over the supply range.
     - serious
     - The regulating pfet is cascoded with the bias of the copy's cascode.
     - refpath supply_shift at every corner
     - to come
   * - O3
     - Sampling a 10 MHz reference with clk10 counts the beat, so the trim
       walks to code 0 at ss.
     - serious
     - A 1024-cycle gate on ref_clk; only the gate level crosses, with a
       watchdog for an absent reference.
     - logic bench cases at 10 MHz +/- 0.05% and with ref_clk absent
     - to come
   * - L1
     - At ss the needed code lies beyond code 127, so a good part raises
       cal_error.
     - serious
     - R Cs is sized below 100 ns, now 97.3 ns (S3).
     - bias trim range now; model trim row and refpath trimmed code to come
     - now (in part)
   * - L2
     - The band search over-steps, hunts between bands or stops at a band
       edge.
     - serious
     - Park at each step, ignore three samples, search with the narrow
       window and track with the wide one, freeze the band at lock.
     - ring narrow_overlap_pct and drift_margin_mv now; logic band-edge and
       drift cases to come
     - now (in part)
   * - L3
     - Sixteen samples are four time constants, so lock can assert up to
       5.7% off.
     - serious
     - Count 32 samples from the last park.
     - model check that lock never asserts beyond 0.2%, lock_time row
     - to come
   * - L4
     - After reset the sequencer parks vc, erasing the loop bench's preset.
     - moderate
     - Manual entry with the bias enabled. Until the logic exists the loop
       bench drives band, code and en directly.
     - loop start_offset_pct and the CPU time in the loop log
     - now
   * - B1
     - Keeping the better of the last two binary-search trials leaves up to
       one step of error.
     - serious
     - Count the final code and its upper neighbour and keep the closer.
     - logic bench sweep of targets, model trim row
     - to come
   * - B2
     - The temperature budget was understated (the pair alone spans up to
       1.9% at ff).
     - moderate
     - Rn's share is set for the flattest worst corner.
     - refpath temp_span and temp_span_stretch
     - to come
   * - B3
     - Parking and ignoring samples lengthen the search to about 4.7 us.
     - moderate
     - Start in the band that holds 320 MHz at typical.
     - model lock_time at every corner
     - to come
   * - S1
     - With vc parked near 0.9 V and the converter already drawing 0.5 pC a
       cycle, two dumps before the bias settles take vc below the starving
       threshold. The ring stops, clk10 stops, and the track-and-hold can
       never pass the recovered Cc to vc.
     - serious
     - An always-on starving leg keeps the ring running at vc = 0 in every
       band. The sequencer must also hold park until the bias and the
       converter have settled.
     - ring vc0_mhz at least 10 MHz now; logic park hold and a transistor
       start from vc = 0 to come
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
     - R Cs sized at 97.3 ns and the step at 0.495%, so ff needs about code 7
       and ss about code 120.
     - bias trim range now; refpath trimmed code with mismatch samples at
       both passive corners to come
     - now (in part)
