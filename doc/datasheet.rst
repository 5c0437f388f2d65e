Mekref datasheet
================

Mekref is a crystal-less 160 MHz clock generator for SKY130, made for the
10 MS/s SAR ADC of a mixed-signal sensor SoC. A frequency-locked loop compares
the current that a switched capacitor draws at the loop's own 10 MHz rate with
a current set by a poly resistor pair, and steers a seven-stage current-starved
ring at 320 MHz until the two are equal. A static divide-by-2 gives the 50%
160 MHz output, and a divide-by-16 gives the 10 MHz clock (clk10) of the
converter and the logic. The logic starts the loop, searches its band, reports
lock, and trims a seven-bit code once against a 10 MHz test reference, so no
reference clock is needed in the field.

The IP has two parts. The analog macro (subcircuit ``mekref``) holds the nine
blocks and the wires between them. The logic (module ``mekref_logic``) is
SystemVerilog clocked by clk10 and holds the sequencer, the lock detector, the
trim search and the registers. The SoC places both and connects them as in the
port tables below.

Block diagram
-------------

::

               +-------------- bias ---------------+
    trim[6:0]->| string DAC -> alpha*Vr  opamp  R  |--iref--+
               |            -> Vr (code 64 tap)     |        |
               +-------------------|----------------+        v
                                   Vr                   comparator --vc--+--> window (clk10, narrow) -> above, below
                                   |                 (Cc, track-hold)    |
    clk10 -> nonoverlap -> ph1,ph2 -> converter --icnv-----^             v
                          (start)    (Cs, Cb, opamp)                    ring 320 MHz <- band[1:0]
                                                                         |
                                    clk10 <- div16 <- 160 MHz <- div2 <--+
                                                         |
                                                      buffer -> clk_out (200 fF)
    logic (clk10): sequencer, lock detector, trim, registers -> en, park, parklow, start, narrow, band, trim, lock, cal_error

Principle
---------

The bias forces a fraction alpha of a reference voltage Vr across
R = Rp + Rn, so Iref = alpha Vr / R. The converter holds its switched node at
Vr and empties Cs once every clk10 cycle, so it draws Icnv = f10 Cs Vr, where
f10 is the ring frequency divided by 32. The comparator integrates
Iref - Icnv on Cc, and a track-and-hold passes Cc to the ring's control
voltage vc late in each converter cycle. Balance falls at

   f_ring = 32 alpha / (R Cs)

and Vr cancels, so its drift does not reach the frequency. R is near
100 kOhm. Rp is res_generic_po and Rn is res_xhigh_po at 41% of R, the share
that cancels their first-order temperature coefficients on the kit's primary
models. The specification names res_high_po for Rn, but the kit gives it a
positive coefficient like res_generic_po's, so no ratio of the two cancels
(design review, item P1). Cs is cap_mim_m3_1, with an effective value of
0.967 pF at tt on the extracted layout (converter bench). The trim code
selects a tap of a resistor string, so alpha, and with it the frequency, steps
by about 0.495% a code, and the typical part trims to code 59.

Ports
-----

Analog macro
~~~~~~~~~~~~

Logic levels are CMOS levels of vdd. Inputs marked clk10 change on the rising
edge of clk10, driven by the logic.

.. list-table::
   :header-rows: 1
   :widths: 14 10 20 56

   * - Name
     - Direction
     - Domain, level
     - Description
   * - vdd
     - supply
     - 1.71 to 1.89 V
     - Supply of every block.
   * - vss
     - ground
     - 0 V
     - Ground of every block.
   * - en
     - input
     - clk10
     - Enables the bias. While en is low, Cc and vc are held mid-window
       (0.5 vdd) and the ring keeps running, so clk10 is present.
   * - park
     - input
     - clk10
     - Holds Cc and vc mid-window.
   * - parklow
     - input
     - clk10
     - With park high, holds Cc and vc at 0.4 vdd (the lower narrow threshold)
       in place of mid-window.
   * - start
     - input
     - clk10
     - Start boost of the converter's integrator.
   * - narrow
     - input
     - clk10
     - High selects the narrow thresholds of the window (0.4 and 0.6 vdd),
       low the wide ones (0.3 and 0.7 vdd).
   * - band0, band1
     - input
     - clk10, static while locked
     - Ring band, band 0 the slowest and band 3 the fastest.
   * - trim0 to trim6
     - input
     - clk10, static outside a trim search
     - Trim code, trim0 the least significant bit. Selects the tap of the bias
       string.
   * - clk_out
     - output
     - 160 MHz, rail to rail
     - Clock pin. The buffer is sized for a 200 fF load.
   * - clk10
     - output
     - f_ring / 32
     - Clock of the logic. The non-overlap generator and the window run from
       the same net.
   * - above
     - output
     - clk10
     - vc was above the upper selected threshold at the last rising edge of
       clk10.
   * - below
     - output
     - clk10
     - vc was below the lower selected threshold at the last rising edge of
       clk10.

Logic
~~~~~

.. list-table::
   :header-rows: 1
   :widths: 16 10 20 54

   * - Name
     - Direction
     - Domain, level
     - Description
   * - clk10
     - input
     - from the macro
     - Clock of every flip-flop but the reference gate.
   * - rst_n
     - input
     - asynchronous, active low
     - Reset. It asserts at once and releases on the second rising edge of
       clk10 through a two-flop synchronizer.
   * - ref_clk
     - input
     - asynchronous to clk10
     - 10 MHz test reference for the trim, needed only while a search
       runs.
   * - above, below
     - input
     - clk10
     - Window readings from the macro.
   * - reg_addr[2:0]
     - input
     - clk10
     - Register address.
   * - reg_wdata[7:0]
     - input
     - clk10
     - Write data.
   * - reg_we
     - input
     - clk10
     - Write enable, taken on the rising edge of clk10.
   * - reg_rdata[7:0]
     - output
     - clk10
     - Read data of the register at reg_addr, registered, so it follows the
       address by one clk10 cycle.
   * - en, park, parklow, start, narrow
     - output
     - clk10
     - To the macro's pins of the same names.
   * - band[1:0]
     - output
     - clk10
     - To band1 and band0 of the macro.
   * - trim[6:0]
     - output
     - clk10
     - To trim6 to trim0 of the macro. It carries the code register, or the
       trial code while a search runs.
   * - lock
     - output
     - clk10
     - The loop is locked.
   * - cal_error
     - output
     - clk10
     - The last trim search failed. Cleared when a search starts and at reset.

Registers
---------

The register port is synchronous to clk10. A write takes effect on the rising
edge of clk10 at which reg_we is high. Addresses 6 and 7 read 0, and writes to
addresses 3 to 7 are ignored.

.. list-table::
   :header-rows: 1
   :widths: 8 10 8 14 10 10 40

   * - Address
     - Register
     - Bits
     - Field
     - Access
     - Reset
     - Description
   * - 0
     - control
     - 0
     - enable
     - read, write
     - 0
     - Runs the start-up sequence and the band search. Low turns the bias off.
   * - 0
     - control
     - 1
     - manual
     - read, write
     - 0
     - Manual entry. The bias is on, the band comes from register 2, and
       the sequencer raises no start or park and takes no band step. It
       takes priority over enable.
   * - 0
     - control
     - 2
     - trim start
     - write 1, read
     - 0
     - Writing 1 starts a trim search. Reads 1 while the search runs.
   * - 1
     - code
     - 6:0
     - code
     - read, write
     - 64
     - Trim code. Loaded with the result when a search ends, which wins over
       a write in the same cycle.
   * - 2
     - band
     - 1:0
     - manual band
     - read, write
     - 1
     - Band used in manual entry.
   * - 3
     - status
     - 0
     - lock
     - read
     - 0
     - Copy of the lock output.
   * - 3
     - status
     - 1
     - cal_done
     - read
     - 0
     - A search has ended since the last trim start.
   * - 3
     - status
     - 2
     - cal_error
     - read
     - 0
     - Copy of the cal_error output.
   * - 3
     - status
     - 3
     - search running
     - read
     - 0
     - The trim search is running.
   * - 3
     - status
     - 5:4
     - band
     - read
     - 1
     - Band in use.
   * - 4
     - count low
     - 7:0
     - count[7:0]
     - read
     - 0
     - clk10 cycles counted over 1024 ref_clk cycles by the last trial.
   * - 5
     - count high
     - 3:0
     - count[11:8]
     - read
     - 0
     - Upper bits of the same count.

Unused bits read 0. The status register reads 0x10 after reset. Note that
a write to address 0 sets enable and manual from the same byte as trim start,
so a search on a running loop is started by writing 0x05.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Range
   * - Supply vdd
     - 1.71 to 1.89 V (1.8 V +/-5%)
   * - Temperature
     - -40 to 125 C
   * - Load on clk_out
     - 200 fF
   * - Trim reference on ref_clk
     - 10 MHz, applied once at 27 C and 1.8 V

The rows of the specification are judged at three corners.

====== ======= ====== ======= ===================
Corner Process vdd    Temp    Resistors, MIM caps
====== ======= ====== ======= ===================
tt     tt      1.80 V 27 C    typical
ss     ss      1.71 V 125 C   high
ff     ff      1.89 V -40 C   low
====== ======= ====== ======= ===================

Absolute figures
~~~~~~~~~~~~~~~~

The run names are defined under Results.

.. list-table::
   :header-rows: 1
   :widths: 34 30 36

   * - Figure
     - Value
     - Run, source
   * - Output frequency after trim
     - 160 MHz (16 times ref_clk)
     - design target
   * - Supply power at tt, locked, 200 fF on clk_out
     - 0.394 mW
     - loop bench, spec 68a1cb7, converter extracted
   * - Trim range of the reference current, code 0 and code 127 against
       code 64
     - -31.58% and +31.12% at tt
     - bias bench, spec 68a1cb7, schematic
   * - Largest trim step
     - 0.494% at tt, 0.495% at ss, 0.494% at ff
     - bias bench, spec 68a1cb7, schematic
   * - Effective Cs
     - 0.967 pF at tt
     - converter bench, extracted layout
   * - Drawn converter
     - 215 by 214 um (46,048 um2), 924 fF of wiring capacitance
     - CI 5ad0efc, extracted layout
   * - Drawn non-overlap generator
     - 37 by 60 um (2,244 um2), 172 fF of wiring capacitance
     - CI 5ad0efc, extracted layout

The power figure covers the analog macro and its pin load. The logic runs in
d_cosim in that run and draws nothing from vdd. The logic's own power and
area need the flow, which is not built (see Open items). The other seven
blocks are not drawn, so the area of the whole IP is not known.

The ring reaches these frequencies, in MHz, over the wide window (vc from 0.3
to 0.7 vdd) with div2 as its load. They come from a plain ngspice run of the
ring bench on the schematic, and the signoff run of the same deck prints equal
band figures (design notes, ring).

====== ============ ============ ============ ============
Corner band 0       band 1       band 2       band 3
====== ============ ============ ============ ============
tt     205 to 364   264 to 415   305 to 480   363 to 528
ss     149 to 250   192 to 287   223 to 332   266 to 367
ff     279 to 527   358 to 594   413 to 686   491 to 749
====== ============ ============ ============ ============

Start-up and lock
-----------------

The ring runs as soon as vdd is up, because every stage has an always-on leg
and the comparator holds vc mid-window while en is low. clk10 therefore runs
before the bias, and rst_n can release. After reset the logic rests with en,
park, parklow, start, lock and cal_error low, narrow high, band 1 and code 64.

The sequencer (``mekref_sequencer``) runs these steps once enable is set.
Every count is in clk10 cycles. clk10 is the ring divided by 32 and runs
near 10 MHz only once the loop is locked. While parked in band 1 at ff it
runs near 13.7 MHz, where the 20-cycle start count lasts 1.46 us (design
notes, logic).

.. list-table::
   :header-rows: 1
   :widths: 14 24 62

   * - State
     - Count
     - Action
   * - OFF
     - until enable
     - en, park, parklow and start low, band 1.
   * - RELEASE
     - 20 cycles (START_CYCLES)
     - On the first edge after enable, en, park and start rise together and
       band 1 is selected with the narrow window. park holds Cc and vc
       mid-window while the bias and the converter start. At the end of the
       count park and start fall.
   * - IGNORE
     - 4 readings (IGNORE_SAMPLES = 3)
     - The reading of the park cycle and the three after it are skipped.
   * - SEARCH
     - 2 readings a step
     - Two readings in a row above the upper narrow threshold ask for an
       up-step, two below the lower one for a down-step. An up-step parks vc
       mid-window in the old band for one cycle and takes the new band as
       park falls. A down-step takes the new band at once and parks vc at
       0.4 vdd for one cycle. Either step then passes through IGNORE again.
   * - PARK
     - 1 cycle
     - The park of a band step. start is never raised here.
   * - MANUAL
     - while manual
     - en high, band from register 2, no start, park or step. The lock
       detector runs. Clearing manual with enable set goes through RELEASE.

The window compares vc with one pair of thresholds at a time. In band 0 a low
reading, and in band 3 a high one, has no band beyond it, so it is counted as
in-window and switches the window to the wide pair for the rest of that band's
search. A reading beyond the wide threshold there restarts the lock count
without a step.

The lock detector (``mekref_lock``) counts consecutive in-window readings from
the last park and asserts lock at 32 (LOCK_SAMPLES). The band is then frozen,
narrow falls, and the wide window is used. With no band step, lock comes at
the earliest 56 clk10 cycles after en rises (20 for the start count, 4 skipped
readings, 32 counted). The logic bench checks that every lock after a park
comes at least 1 + 3 + 32 cycles after it.

Lock time budget
~~~~~~~~~~~~~~~~

The lock time of the specification, at most 8 us from power-up with band
selection, was budgeted in the plan as below. The measured times are those of
the runs named.

.. list-table::
   :header-rows: 1
   :widths: 32 16 52

   * - Step
     - Budget
     - Measured
   * - Bias within 0.2% of its running current after en
     - 0.3 us
     - 0.80, 0.97 and 0.64 us at tt, ss and ff (converter bench, schematic),
       open item bias_start
   * - Converter within 1% of its running current after the bias
     - 1.0 us
     - 0.569, 0.062 and 1.189 us at tt, ss and ff (converter bench, CI
       5ad0efc, extracted layout), open item converter_start
   * - Up to two wrong bands
     - 0.6 us each
     - not measured apart
   * - 32-reading lock count from the last park
     - 3.2 us
     - 32 clk10 cycles
   * - Lock from en, band selection included
     - 5.7 us of 8 us
     - 5.46, 7.53 and 5.44 us at tt, ss and ff (model with the RTL, spec
       68a1cb7, converter extracted)

The model carries the measured start times of the bias and the converter, so
its lock time includes them.

Lock loss and re-search
~~~~~~~~~~~~~~~~~~~~~~~

Once locked, the loop tracks temperature and supply through vc alone. Four
readings in a row beyond the wide window (LOSE_SAMPLES) drop lock. The
sequencer then searches again from the current band, one step in the direction
that vc left. An up-step parks mid-window in the old band first, and a
down-step parks at 0.4 vdd in the new band. The four skipped readings and the
32-reading count follow as at start-up. In band 3 after a high loss, and in
band 0 after a low one, no step is taken and the count restarts. In manual
entry lock drops and no step is taken.

The parks are placed to keep the clock from running fast while lock is low,
since the ADC may still be converting. An up-step parks vc mid-window in the
old band and takes the new band only as park falls, so the faster band never
runs at the high vc that asked for the step. A down-step changes band at once,
because the old, faster band parked at 0.4 vdd would run fast. The model's
drift case reports the peak frequency of a re-search, and its figures are not
given here. clk_out is off its 160 MHz while lock is low.

One-point trim
--------------

The trim sets the code once, at 27 C and 1.8 V with a 10 MHz reference on
ref_clk. The logic bench runs it with the loop enabled and locked. Writing
trim start runs the search of ``mekref_trim``.

1. The trial code starts at 64, and cal_done and cal_error are cleared.
2. Each trial waits 40 clk10 cycles (SETTLE_CYCLES) after its code is set.
   It then waits for the gate to go low and counts clk10 over one whole high
   level of the gate. The gate (``mekref_gate``) is a 10-bit counter on
   ref_clk that toggles at every wrap, so each level lasts 1024 ref_clk
   cycles. Only the gate level crosses into clk10, through a two-flop
   synchronizer.
3. A count of at most 1024 keeps the trial bit, since the clock is slow or
   exact. A count above 1024 drops it. Seven trials decide bits 6 to 0, most
   significant first.
4. The final code is counted again, and then its upper neighbour unless the
   code is 127. The code whose count lies closer to 1024 is kept, because
   keeping the better of the last two binary trials would leave up to one
   step of error.
5. The kept code is loaded into register 1, cal_done is set, and the trim
   output returns to register 1. Registers 4 and 5 hold the count of the last
   trial, which is the upper neighbour's where it was counted.

A trial takes about 2,100 clk10 cycles, and a search with the neighbour check
about 19,000 (design notes, logic), about 1.9 ms at 10 MHz.

cal_error is set when the kept count lies more than 5 counts (0.49%) from
1024. That is more than half a code step plus one count, so a part trimmed in
range does not raise it. A target beyond the range ends the search at code 127
(the part is still slow there) or at code 0 (still fast there) with cal_error
set. A watchdog of 4095 cycles on each wait ends the search at code 127 with
cal_error when the gate never opens (ref_clk absent), and at code 0 when it
never closes. A count that reaches 4095 also ends it at code 0 with cal_error.

Results
-------

Every row of the specification and every row of the project's own is listed
below, with the bench that gives its figure, the source that bench simulates
and the run. The converter and the non-overlap generator are drawn, and every
bench that holds them simulates their extraction (Magic, wiring capacitance).
The other blocks are simulated from their schematics.

The runs are these.

spec 68a1cb7
   ``signoff run signoff/mekref.toml --only spec`` of revision 68a1cb7 on the
   design machine, with the converter and the non-overlap generator simulated
   from their extracted layout in every bench that holds them. It ended with
   no failing row but those on the list of open items and a stale entry for
   the row lock, which was met and has since left the list.

CI 5ad0efc
   The clean-clone CI run (``make test``) of revision 5ad0efc, which ran
   ``signoff run signoff/converter.toml`` to SIGNOFF PASS (DRC clean in
   KLayout and Magic, LVS matched, and the layout fault caught by LVS). The
   drawn converter has changed since (its two source resistors are now single
   segments).

b707232
   Runs of ``python3 -m mekref.refpath --primary-corner`` of revision
   b707232, the refpath bench on the kit's primary model set, the project's
   own check that stands in for temp_span. Cc, which that bench holds at a
   forced voltage, was 1.9 pF there and is 2.3 pF now.

The circuits, the layout and the logic are unchanged from revision 68a1cb7 to
the revision of this datasheet. A row marked "n/a" at a corner is judged at
tt only, with the reason given in the limits. "not run" marks a row whose
bench is not built, and "not recorded" a figure that the run made but that
was not kept. Stretch rows are printed and gate nothing.

.. csv-table::
   :header: "Row", "Limit", "Bench", "Source", "Run", "tt", "ss", "ff", "Status"
   :widths: 14, 10, 9, 13, 11, 10, 10, 10, 13

   "lock_typical, hold error", "at most 0.2%", "loop", "transistors, converter extracted", "spec 68a1cb7", "0.084%", "n/a", "n/a", "met"
   "lock, hold error", "at most 0.2%", "loop", "transistors, converter extracted", "spec 68a1cb7", "0.084%", "0.129%", "0.092%", "met"
   "start_offset", "at least 10%", "loop", "transistors, converter extracted", "spec 68a1cb7", "10.60%", "14.20%", "24.20%", "met"
   "lock_detect", "at least 1", "loop", "transistors, converter extracted", "spec 68a1cb7", "1", "1", "1", "met"
   "trim_loop, error at the trimmed code", "at most 0.5%", "loop", "transistors, converter extracted", "spec 68a1cb7", "0.126%", "n/a", "n/a", "met"
   "duty at the loaded pin", "48% to 52%", "loop", "transistors, converter extracted", "spec 68a1cb7", "49.94%", "49.69%", "49.64%", "met"
   "power", "at most 1.5 mW", "loop", "transistors, converter extracted", "spec 68a1cb7", "0.394 mW", "n/a", "n/a", "met"
   "model_agreement, settling time", "at most 20%", "loop and model", "converter extracted", "spec 68a1cb7", "27.1%", "9.8%", "30.1%", "pending, missed at tt and ff"
   "trim, after the search at 27 C and 1.8 V", "at most 0.5%", "model", "model with the RTL, converter extracted", "spec 68a1cb7", "0.188% (code 59)", "0.017% (code 120)", "0.062% (code 10)", "met"
   "lock_time from en", "at most 8 us", "model", "model with the RTL, converter extracted", "spec 68a1cb7", "5.46 us", "7.53 us", "5.44 us", "met"
   "bandwidth", "at most 1000 kHz", "model", "model, converter extracted", "spec 68a1cb7", "222 kHz", "147 kHz", "377 kHz", "met"
   "jitter, 16 output cycles, rms", "at most 80 ps", "model", "model estimate", "not run", "n/a", "not run", "n/a", "pending, the noise estimate is not built"
   "jitter_period, rms (stretch)", "at most 10 ps", "model", "model estimate", "not run", "n/a", "not run", "n/a", "stretch, the noise estimate is not built"
   "temp_span", "at most 2.5%", "refpath", "signoff's set, converter extracted", "spec 68a1cb7", "8.76%", "8.85%", "8.51%", "pending, tool: Rn has no TC there"
   "temp_span_stretch (stretch)", "at most 1.2%", "refpath", "signoff's set, converter extracted", "spec 68a1cb7", "8.76%", "8.85%", "8.51%", "stretch, missed, tool: Rn has no TC there"
   "supply_shift", "at most 1%", "refpath", "signoff's set, converter extracted", "spec 68a1cb7", "0.141%", "0.187%", "0.093%", "met"
   "duty_mismatch, 20 samples", "48% to 52%", "divbuf", "schematic", "spec 68a1cb7", "49.64% to 50.35%", "not recorded", "not recorded", "met"
   "band_span", "at most 2.0", "ring", "schematic", "spec 68a1cb7", "1.775", "1.675", "1.891", "met"
   "band_overlap", "at least 10%", "ring", "schematic", "spec 68a1cb7", "32.4%", "24.9%", "39.7%", "met"
   "band_target", "at least 10%", "ring", "schematic", "spec 68a1cb7", "17.7%", "14.8%", "13.0%", "met"
   "trim_range_low", "at most -30%", "bias", "schematic", "spec 68a1cb7", "-31.58%", "-31.59%", "-31.57%", "met"
   "trim_range_high", "at least 30%", "bias", "schematic", "spec 68a1cb7", "31.12%", "31.14%", "31.11%", "met"
   "trim_step", "at most 0.5%", "bias", "schematic", "spec 68a1cb7", "0.494%", "0.495%", "0.494%", "met"
   "logic_bench, failed checks", "0", "logic", "RTL around the model", "spec 68a1cb7", "0", "n/a", "n/a", "met"
   "logic_cases", "at least 6", "logic", "RTL around the model", "spec 68a1cb7", "49", "n/a", "n/a", "met"
   "logic_reset, unknown output bits", "0", "logic", "RTL in Icarus", "spec 68a1cb7", "0", "n/a", "n/a", "met"
   "flow_violations", "0", "flow", "logic layout", "not run", "not run", "n/a", "n/a", "pending, the flow script is not built"
   "flow_setup, worst slack", "at least 0 ns", "flow", "logic layout", "not run", "not run", "n/a", "n/a", "pending, the flow script is not built"
   "flow_hold, worst slack", "at least 0 ns", "flow", "logic layout", "not run", "not run", "n/a", "n/a", "pending, the flow script is not built"
   "ceff_supply, drawn converter", "at most 0.5%", "converter", "extracted layout", "CI 5ad0efc", "0.186%", "0.181%", "0.164%", "met"
   "converter_start, after the bias (own row)", "at most 1.0 us", "converter", "extracted layout", "CI 5ad0efc", "0.569 us", "0.062 us", "1.189 us", "pending, missed at ff"
   "comparator_output (own row)", "at most 0.1%", "comparator", "schematic", "spec 68a1cb7, Cc 2.3 pF", "0.028%", "0.048%", "0.026%", "met"
   "period_spread (own row)", "at most 0.5%", "loop", "transistors, converter extracted", "spec 68a1cb7", "0.417%", "0.112%", "0.477%", "met"
   "ring_start, vc = 0 (own row)", "at least 10 MHz", "ring", "schematic", "spec 68a1cb7", "198 MHz", "144 MHz", "269 MHz", "met"
   "narrow_overlap (own row)", "at least 4%", "ring", "schematic", "spec 68a1cb7", "11.5%", "6.8%", "15.1%", "met"
   "drift_margin (own row)", "at least 0 mV", "ring", "schematic", "spec 68a1cb7", "-11.7 mV", "-215 mV", "+74 mV", "pending, missed at tt and ss"
   "trim_code (own row)", "8 to 120", "refpath", "signoff's set, converter extracted", "spec 68a1cb7", "58", "120", "10", "met, ss at the row's edge"
   "phase_margin (own row)", "at least 50 deg", "model", "model, converter extracted", "spec 68a1cb7", "69.4", "72.4", "63.1", "met"
   "overshoot (own row)", "at most 10%", "model", "model, converter extracted", "spec 68a1cb7", "0.84%", "0.045%", "5.75%", "met"
   "lock_early (own row)", "0", "model", "model with the RTL, converter extracted", "spec 68a1cb7", "0", "0", "0", "met"
   "temp_span, own check", "at most 2.5%", "refpath", "primary set, converter extracted", "b707232", "1.30%", "1.35%", "1.04%", "met (own check)"
   "supply_shift, own check", "at most 1%", "refpath", "primary set, converter extracted", "b707232", "0.189%", "0.181%", "0.045%", "met (own check)"
   "trim_code, own check", "8 to 120", "refpath", "primary set, converter extracted", "b707232", "59", "115", "13", "printed by the own check"

temp_span_stretch reads the same figure as temp_span. The own check's
temperature span on the primary set (1.30%, 1.35% and 1.04%) also lies above
the stretch row's 1.2% at tt and ss.

Plots
-----

.. figure:: img/ring_tuning.png
   :width: 80%

   Ring frequency against vc in each band at tt (27 C, 1.80 V), drawn by the
   post script of the ring bench on the schematic (``make plots``). The
   dashed lines mark the wide thresholds (0.3 and 0.7 vdd), the dotted lines
   the narrow ones (0.4 and 0.6 vdd), and the horizontal line 320 MHz. The
   plot is committed with revision 673902e, and the ring's netlist has not
   changed since.

.. figure:: img/lock_transient_tt.png
   :width: 80%

   Lock in band 0 from a start 10.0% off, transistor loop at tt in manual
   entry, from ``make loop``. The plot comes from a schematic loop of an
   earlier revision, before the converter was drawn, and is committed with
   revision 2eac5c9. The upper trace is clk_out averaged over each clk10
   period against the final frequency's +/-0.2% band, the lower one vc and
   the time of manual entry.

.. figure:: img/converter_layout.png
   :width: 90%

   The drawn converter (215 by 214 um) and non-overlap generator (37 by
   60 um), drawn from the GDS by ``make layout-plot``.

.. figure:: img/phase_noise_ss.png
   :width: 80%

   Phase noise by source at ss. It is an estimate from the ring's impulse
   sensitivity function and the ``.noise`` of the blocks at ss, carried
   through the model, because ngspice has no periodic noise analysis and its
   devices are silent in transient. Until the estimate is built the plot is
   missing and no jitter figure is given (open item jitter).

Open items
----------

Each item below stands on the list of open items with its reason, shortened.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Item
     - Reason
   * - drift_margin
     - The lock voltage moves 192 mV at tt and 386 mV at ss over -40 to
       125 C and 1.71 to 1.89 V, against a 0.10 vdd gap (margin -11.7 and
       -215 mV, ring bench, schematic). The ring's resistor legs and
       inverters speed up with vdd, and the ring's revision that holds its
       frequency at fixed vc is not built yet.
   * - converter_start
     - The extracted converter reaches 1% of its running current 1.189 us
       after the bias at ff (0.569 us at tt and 0.062 us at ss, CI run of
       revision 5ad0efc, converter bench on the extraction; 0.33 us at ff on
       the schematic). While start is high the boost holds comp 4.7 mV above
       gate_sense, where the loop alone holds it 1.2 mV above, so at the
       release icnv swings -1.1% and +1.4% over three periods. Four attempts
       failed (a stronger boost tail, a larger bias current, a switched
       resistor in place of the transconductor, which came within 1% only
       2.1 us after en, and the boost held connected while its tail fades,
       which gave -1.7% and +3.0%). The boost's own offset at -40 C is the
       next step.
   * - converter_boost_inputs (fault)
     - Its row converter_start already misses at ff on the extracted
       converter, so the faults check finds no item that goes from pass to
       fail. The faults check of the CI run of revision 2d3533c (schematic)
       found the row failed with the boost's inputs swapped. The entry stands
       until converter_start passes.
   * - model_agreement
     - Settling time from the same start, model against transistors, differs
       by 27.1%, 9.8% and 30.1% at tt, ss and ff on the extracted converter
       started from its power-up state (transistors 2.17, 3.62 and 1.95 us,
       model 1.58, 3.27 and 1.37 us, spec 68a1cb7), and by 16.6%, 7.1% and
       32.9% on the schematic. The model settles faster at every corner,
       most where it starts far from the balance, and the cause is not found
       yet.
   * - jitter
     - The noise estimate (impulse sensitivity function and ``.noise``
       carried through the model) is not built yet.
   * - temp_span
     - tool: in the combined model set that signoff loads, ngspice drops
       res_xhigh_po's temperature coefficient, because its body law is an
       expression of the terminal voltages, so Rn is flat. temp_span reads
       8.76%, 8.85% and 8.51% at tt, ss and ff (refpath under signoff,
       converter extracted, spec 68a1cb7 and the CI runs of a66bfb9 and
       7b06791), and 8.70%, 8.98% and 8.56% on the schematic. The own check
       on the kit's primary set stands in and gates CI (1.30%, 1.35% and
       1.04% with the converter extracted, b707232; 1.18%, 1.16% and 1.00%
       on the schematic).
   * - flow_violations, flow_setup, flow_hold
     - The logic's OpenROAD flow script is not built yet.
   * - flow
     - The bench is not built. It is the stock OpenROAD flow on sky130hd for
       the logic, at slow and fast corners with a 5% derate.
   * - jitter_estimate
     - This part of the model bench is not built. It takes the ring's
       impulse sensitivity function from charge kicks at ss and ``.noise`` at
       the cycle's bias points, carried through the model (jitter_acc_ps and
       the stretch row's jitter_period_ps).
   * - loop_two_run
     - The one-run transistor loop took 2860, 4255 and 2984 s of CPU at tt,
       ss and ff on the extracted converter (spec 68a1cb7, 82 minutes for the
       spec check). Its ss run took 4620 s and ended 94 minutes after the
       start of the spec check in the clean-clone CI run of a66bfb9 (6120 s in
       all), and 3754 s in the CI run of 7b06791 (4689 s in all), so it is
       the longest run of CI. The specification's two-run form is not built.
       A first attempt, with the reference path on transistors in the
       settling run, used over 25 minutes of CPU at tt in each of three step
       settings where the one-run loop takes 48, and at a 1 ns step the
       extracted non-overlap generator's delay node ran away.
   * - cold_start
     - The run is not built. It is a short transistor start of the whole
       loop from vc at 0 V through the sequencer. The converter reaches 1% of its running
       current 0.80, 1.14 and 0.97 us after en from its power-up state at tt,
       ss and ff (converter bench, schematic).
   * - bias_start
     - The bias reaches 0.2% of its running current 0.80, 0.97 and 0.64 us
       after en at tt, ss and ff (converter bench, schematic), against the
       0.3 us that the lock-time budget allots it. The model carries the
       measured time.
   * - bias_cold_supply
     - On the kit's primary set at ff, -40 C and 1.80 V, Iref at code 64
       reads 4.93 uA against 5.74 uA at 27 C with the op amp in regulation,
       so the loss lies past the pass device, likely in the mirror. It does
       not occur at 1.89 V. The crossings of the corners are not run yet.
   * - trim_mismatch
     - The trimmed code under mismatch at both passive corners is not run.
       Each refpath sample costs 20 to 24 minutes of CPU, too long for CI,
       and no make target runs it yet.

Integration notes
-----------------

Supply
   The macro has one vdd and one vss, shared by the ring, the dividers, the
   buffer and the reference path. The benches drive vdd from an ideal
   voltage source, and the supply rows are static shifts over 1.71 to
   1.89 V. No supply ripple, supply step or decoupling case has been run, so
   no decoupling requirement is given here. Note that supply is the main cause of the
   lock-voltage drift (drift_margin), and that after a supply step the
   converter current jumps by about 0.4% for one clock period roughly every
   0.8 us for a while (design notes, converter). Supply noise and steps reach
   the frequency through both, and neither has been characterised.

Clock pin
   The buffer is sized for 200 fF on clk_out, and the duty and power figures
   hold at that load. No other load has been run. clk10 is loaded in the
   divbuf bench with 29 fF for its wire and fan-out, the logic's clock root
   taken as a clkbuf_16 until the flow gives its figure.

Reset and clocking of the logic
   The logic needs clk10 to leave reset, and clk10 runs as soon as vdd is up,
   before en. rst_n may assert at any time and releases on the second clk10
   edge. The register port must be driven synchronously to clk10 (the logic
   bench drives it from the falling edge of clk10). ref_clk is asynchronous
   and is needed only during a trim search.

Start from a stored code
   The SoC stores the trimmed code and writes it back at every start. The
   code is written to register 1 first and enable set after it, as the logic
   bench does, so the band search runs at the trimmed reference. The
   sequencer starts in band 1 whatever the code. clk_out and clk10 run off
   frequency until lock is asserted, so a consumer of clk_out should wait
   for lock.

Trim
   The search is started at 27 C and 1.8 V, with the loop enabled and locked
   and a 10 MHz reference on ref_clk, by writing 0x05 to address 0. Status is
   polled until cal_done is set and search running is clear, and the code is
   then read from register 1 and stored. The logic bench waits for lock again
   after the search before it measures the output.

On cal_error
   cal_error means that the kept code leaves clk10 more than 5 counts
   (0.49%) from the reference, or that the gate never opened or never closed.
   Registers 4 and 5 hold the count of the last trial that counted, which
   tells a fast clock (above 1024) from a slow one. A search that ends at
   code 127 with that count below 1024, or at code 0 with it above 1024,
   found the target beyond the trim range. A search that ends on a watchdog
   writes no count, so the registers keep an earlier one (0 after reset), and
   one that ends at code 127 that way points to a missing ref_clk. The
   specification's trim row cannot be met by a part whose target lies beyond
   the range.

Lock loss
   A locked loop loses lock after four readings beyond the wide window and
   searches again from its band, as described under Lock loss and re-search.
   With drift_margin open, a part locked at one end of the temperature and
   supply range can cross a wide threshold at the other end at tt and ss, so
   the SoC should expect lock to fall and rise again in the field and treat
   clk_out as off frequency while lock is low.
