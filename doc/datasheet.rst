Mekref datasheet
================

Mekref is a crystal-less 160 MHz clock generator for SKY130, made for the
10 MS/s SAR ADC of a mixed-signal sensor SoC. A frequency-locked loop compares
the current that a switched capacitor draws at the loop's own 10 MHz rate with
a current set by a poly resistor pair, and steers a seven-stage ring at
320 MHz until the two are equal. The ring runs on its own rail, fed by a
current that the control voltage sets, so at a fixed control voltage its
frequency follows that current rather than the supply. A static divide-by-2
gives the 50% 160 MHz output, and a divide-by-16 gives the 10 MHz clock
(clk10) of the converter and the logic. The logic starts the loop, searches
its band, reports lock, and trims a seven-bit code once against a 10 MHz test
reference, so no reference clock is needed in the field.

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
selects a tap of a resistor string through a tree of two-way nfet pass cells
nested in seven levels, so alpha, and with it the frequency, steps by about
0.495% a code, and the typical part trims to code 58 or 59, which lie almost
equally far from the target (code 58 in CI 84d0423 and d8532fe).

The ring is seven lvt inverters on a rail of their own (vr), which a pfet
mirror feeds from vdd. The current of the mirror's diode is set by vc
through two followers, each over a res_high_po resistor. A native nfet
(nfet_03v3_nvt, 38 devices of w = 0.42, l = 0.8 um in parallel, a bin of
the kit's primary model set) follows vc from about 0.1 V up, and an lvt nfet
turns on near 0.45 V and is steeper in vc. A res_xhigh_po from the diode to
the native's source gives a floor current while the native is off, so the
ring runs with vc at 0 V and the bottom of each band stays up. Three mirror
units feed the rail always, band0 adds one and band1 two, so the bands run
on 3, 4, 5 and 6 units. An inverter on the rail drives a rail-swing level
shifter (an nfet whose pull-up is two mirror units), and two inverters on
vdd bring the clock to vdd swing for div2. vc sees only the followers'
gates. The ring runs slower when hot at a fixed current, and the lvt
follower's falling threshold and the resistors' small temperature
coefficient raise the current when hot to offset it.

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
     - Window readings from the macro. They settle 0.2 to 1.6 ns after the
       rising edge of clk10 (window bench at ff and ss, schematic, CI a478859), and the logic
       captures each once on the falling edge. The flow's constraints give
       them a minimum input delay of 0.05 ns and a maximum of 5.0 ns.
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
     - Read data of the register at reg_addr, decoded without a register,
       so it follows the address within the same clk10 cycle.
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
     - To trim6 to trim0 of the macro. It carries the code register, which
       holds the trial code while a search runs.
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
     - 2:0
     - count[10:8]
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
   * - Supply power of the analog macro, locked, 200 fF on clk_out
     - 0.420 mW at tt (0.379 mW at ss, 0.469 mW at ff)
     - loop bench, CI d656277, transistors, converter and non-overlap
       generator extracted
   * - Power of the logic
     - 151 uW at the slow corner (ss, 100 C, 1.60 V), 212 uW at the fast
       corner (ff, -40 C, 1.95 V)
     - flow bench, CI d656277, routed logic
   * - Die of the logic
     - 160.4 um square at 35% core utilisation, 156 flip-flops, 3577
       instances with 2293 fill cells
     - flow bench, CI d656277 (die), and revision 02fc30f (counts), routed
       logic
   * - Accumulated jitter, 16 output cycles, rms
     - 67.9 ps at ss (74.7 ps at tt, 89.3 ps at ff)
     - model bench, CI d656277, model estimate
   * - Period jitter, one output period, rms
     - 5.56 ps at ss (6.27 ps at tt, 7.20 ps at ff)
     - model bench, CI d656277, model estimate
   * - Trim range of the reference current, code 0 and code 127 against
       code 64
     - -31.58% and +31.12% at tt
     - bias bench, CI d656277, schematic
   * - Largest trim step
     - 0.494% at tt, 0.495% at ss, 0.494% at ff
     - bias bench, CI d656277, schematic
   * - Effective Cs
     - 0.967 pF at tt
     - converter bench, CI d656277, extracted layout
   * - Drawn converter
     - 215 by 214 um (46,048 um2), 919 fF of wiring capacitance
     - CI d656277, extracted layout
   * - Drawn non-overlap generator
     - 37 by 60 um (2,244 um2), 172 fF of wiring capacitance
     - CI d656277, extracted layout

The analog power comes from the loop bench's lock run, every block on
transistors over ten clk10 cycles with the ring started 1% fast, and covers
the analog macro and its pin load. The logic runs in d_cosim in that run and draws
nothing from vdd, so the figure excludes the logic. The specification's
power row is judged at tt; the ss and ff figures are printed by the same
loop bench.

The logic's power and die come from the stock OpenROAD flow on sky130hd,
which closes timing at the slow and fast corners of the kit's Liberty with a
5% derate, and are read from its final report with the flow's own extraction
(OpenRCX). The power uses the flow's default switching activity, not
activity from the logic bench, and counts the ref_clk domain as running,
which it does only during the trim. The trim's registers, its reference
counter and the register port run on clk10 through the kit's clock gate
(sky130_fd_sc_hd__dlclkp), but the flow's power estimate derives each gated
clock's activity from the estimated duty of its enable, not from how rarely
a search runs. The flow therefore also prints the power with those three
gates held off, as they are outside a search and a register write. Both figures lie above the 50 uW that Mekref
architecture (Budgets) allots the logic at typical, and the excess stands
on the list of open items (logic_power). No run
gives the power of the whole IP at one corner. The macro's 0.420 mW at tt
and the logic's 212 uW at the fast corner add up to 0.63 mW, under the
1.5 mW of the specification. The other seven analog blocks are not drawn,
so the area of the whole IP is not known.

The jitter figures are estimates from the ring's impulse sensitivity
function and the ``.noise`` of the ring, the bias and the comparator,
carried through the model's loop, because ngspice has no periodic noise
analysis and its devices are silent in transient. The specification judges
the accumulated figure at ss alone. The reference path gives most of it,
and the estimate leaves out the converter's own noise, Rn's noise and the
ring's current source as one source common to its seven stages (open item
jitter_corners).

The ring reaches these frequencies, in MHz, at vc of 0.30 and 0.70 vdd
(the wide thresholds), loaded as the top level loads it. They come from the
ring bench on the schematic (``signoff sim signoff/mekref.toml ring``,
revision 1393e01), the ring's second revision.

====== ============ ============ ============ ============
Corner band 0       band 1       band 2       band 3
====== ============ ============ ============ ============
tt     207 to 385   251 to 454   290 to 506   325 to 547
ss     173 to 299   208 to 343   239 to 374   267 to 397
ff     257 to 495   312 to 586   363 to 662   408 to 725
====== ============ ============ ============ ============

In the same run, at the vc that holds 320 MHz, the gain from vc is 338,
246 and 360 MHz/V at tt, ss and ff, and the ring draws 53.3, 58.8 and
53.3 uA from vdd. At that fixed vc the frequency moves 3.1% to 3.5%, 3.4%
to 3.9% and 2.7% to 3.4% over 1.71 to 1.89 V, and 2.5% to 2.7%, 1.4% to
1.9% and 4.9% to 5.3% over -40 to 125 C, and the loop takes the moves up
through vc.

The bands hold 2:1 at the signoff corners but not when cold at 1.71 V.
With typical transistors and nominal R and C at -40 C and 1.71 V band 0
runs 176 to 371 MHz (span 2.105) and band 1 214 to 442 MHz (2.061), and
band 0 spans 2.009 with fast transistors there, 2.267 slow and cold and
2.194 with slow transistors and low R and C (ring bench at the crossings,
combined model set, revision 1393e01, open item crossing_ring_band_span).
Every band still overlaps its neighbours and a band holds 320 MHz with
over 20% of margin there. The project's row band_span_cold runs the ring
bench at -40 C and 1.71 V at the tt and ff corners in every signoff run
(open item band_span_cold).

Start-up and lock
-----------------

The ring runs as soon as vdd is up, because the floor resistor feeds the
mirror with vc at 0 V, and the comparator holds vc mid-window while en is
low. In the slowest band with vc at 0 V the ring runs 178, 146 and 223 MHz at
tt, ss and ff (ring bench, schematic, revision 1393e01). clk10 therefore runs
before the bias, and rst_n can release. After reset the logic rests with en,
park, parklow, start, lock and cal_error low, narrow high, band 1 and code 64.

The sequencer (``mekref_sequencer``) runs these steps once enable is set.
Every count is in clk10 cycles. clk10 is the ring divided by 32 and runs
near 10 MHz only once the loop is locked. The start count was sized on the
first ring, whose band 1 parked at ff ran clk10 near 13.7 MHz, where the 20
cycles last 1.46 us (design notes, logic). The present ring's band 1 at ff
runs 312 to 586 MHz over the wide window, and its clk10 at the park level is
not recorded.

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
comes exactly 1 + 3 + 32 cycles after it where no reading broke the count.
The window's flags are captured on the falling edge of clk10, so each
reading describes vc at the rising edge before it.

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
     - 0.562, 0.063 and 1.190 us at tt, ss and ff (converter bench, CI
       d656277, extracted layout), open item converter_start
   * - Up to two wrong bands
     - 0.6 us each
     - not measured apart
   * - 32-reading lock count from the last park
     - 3.2 us
     - 32 clk10 cycles
   * - Lock from en, band selection included
     - 5.7 us of 8 us
     - 5.33, 6.08 and 5.66 us at tt, ss and ff (model with the RTL, model
       bench, CI a478859, converter extracted)

The model carries the measured start times of the bias and the converter, so
its lock time includes them. lock_time is counted from the rise of en. The
specification's 8 us from power-up holds when the SoC releases rst_n, writes
the code and sets enable within 1.9 us of vdd reaching 1.71 V (8 us less the
6.08 us at ss).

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
because the old, faster band parked at 0.4 vdd would run fast. On the
present ring the band below still runs 2.85% (tt) and 2.96% (ff) fast of
the balance at that park while lock is low, against the 2% that the logic
bench allows (open item logic_bench). The model's
drift case sweeps the trimmed part over temperature at each corner. In the
model bench of CI d656277 it took no band step at tt, ss or ff, and vc
stayed at least 235, 260 and 248 mV inside the wide thresholds. clk_out is
off its 160 MHz while lock is low.

One-point trim
--------------

The trim sets the code once, at 27 C and 1.8 V with a 10 MHz reference on
ref_clk. The logic bench runs it with the loop enabled and locked. Writing
trim start runs the search of ``mekref_trim``.

1. The trial code starts at 64 in the code register, and cal_done and
   cal_error are cleared. Writes to register 1 are ignored while the search
   runs, because the search keeps its trial code there.
2. Each trial waits 40 clk10 cycles (SETTLE_CYCLES) after its code is set.
   It then waits for the gate to go low and counts clk10 over one whole high
   level of the gate. The gate (``mekref_gate``) is a 10-bit counter on
   ref_clk that toggles at every wrap, so each level lasts 1024 ref_clk
   cycles. The counter is held at zero outside a search, so the first trial
   waits about one more gate level. Only the gate level crosses into clk10,
   through a two-flop synchronizer.
3. A count of at most 1024 keeps the trial bit, since the clock is slow or
   exact. A count above 1024 drops it. Seven trials decide bits 6 to 0, most
   significant first.
4. The final code is counted again, and then its upper neighbour unless the
   code is 127. The code whose count lies closer to 1024 is kept, because
   keeping the better of the last two binary trials would leave up to one
   step of error. The neighbour runs faster, so it is the closer exactly when
   the two counts add up to less than 2048.
5. The kept code stays in register 1 and cal_done is set. Registers 4 and 5
   hold the count of the last trial, which is the upper neighbour's where it
   was counted.

A trial takes about 2,100 clk10 cycles, and a search with the neighbour check
about 20,000, about 2 ms at 10 MHz.

cal_error is set when the kept count lies more than 4 counts (0.39%) from
1024. Half the largest code step (0.36%, near code 0) stays within that, so a
part trimmed in range does not raise it, and a part 0.55% beyond either end
of the range reads 5 counts or more off and raises it. A target beyond the
range ends the search at code 127 (the part is still slow there) or at code 0
(still fast there) with cal_error set. A watchdog of 2047 cycles on each wait
ends the search at code 127 with cal_error when the gate never opens (ref_clk
absent), and at code 0 when it never closes. A count that reaches 2047 also
ends it at code 0 with cal_error.

Results
-------

Every row of the specification and every row of the project's own is listed
below, with the bench that gives its figure, the source that bench simulates
and the run. The converter and the non-overlap generator are drawn, and every
bench that holds them simulates their extraction (Magic, wiring capacitance).
The other blocks are simulated from their schematics. signoff's own table
marks the rows of ``signoff/mekref.toml`` "on the schematic", though the
cell netlists of the run hold the converter and the non-overlap generator
as extracted by Magic.

The runs are these.

CI d656277
   The clean-clone run of ``.ci/run`` of revision d656277 on the design
   machine (8 cores, empty HOME), which ran ``make test`` in 4473 s: the
   Python tests, ``signoff run`` of both configurations and the refpath
   own check on the kit's primary set, side by side. Both configurations
   ended SIGNOFF OPEN, so every failing item is on the list of open items.
   ``signoff/converter.toml`` passed DRC in KLayout and Magic, LVS and the
   extraction, and its layout fault was caught by LVS. The figures of the
   table not named under CI a478859, CI 84d0423 or CI d8532fe come from this run.

CI a478859
   The clean-clone run of ``.ci/run`` of revision a478859 on the same
   machine, after the logic's second revision, the loop from manual entry
   and the removal of kept fits. The rows of the logic bench and the flow
   come from it.

CI 84d0423
   The clean-clone run of ``.ci/run`` of revision 84d0423 on the same
   machine, after the cheaper fits and converter bench. The rows of the
   model bench (trim, lock_time, bandwidth, jitter and jitter_period) come
   from it. Its logic bench again read 2 failed checks in 58 cases with no
   unknown output. The table's other rows were not updated from it.

CI d8532fe
   The clean-clone run of ``.ci/run`` of revision d8532fe on the same
   machine, with the loop bench in the specification's two-run form. The
   rows of the loop bench come from it, each from the run that the bench's
   log names: the settling run (bias, comparator, window, converter and
   non-overlap generator on transistors, the ring and dividers as a
   behavioural oscillator on the corner's fitted curve, the logic in
   d_cosim) or the lock run (ten clk10 cycles with every block on
   transistors, from the settling run's lock with the ring 1% fast). Its
   model bench printed the model rows of CI 84d0423 to the digits shown,
   and its logic bench the same 2 failed checks in 58 cases.

a83d127
   ``make plots`` of revision a83d127, the ring bench at tt that drew the
   tuning curves. Its ring is that of CI d656277.

1393e01
   The ring bench of revision 1393e01, with the ring loaded as the top level
   loads it, read for the band table, the ring's frequency shift at a fixed
   vc and its crossings. Its ring is that of CI d656277.

A row marked "n/a" at a corner is judged at tt or at ss only, with the
reason given in the limits. duty_mismatch names no corners in the limits,
but signoff drew its 20 mismatch samples at tt alone in that run, so its ss
and ff cells read "not run"; a figure in brackets is printed by the same
run at a corner where the row is not judged. Stretch rows are printed and
gate nothing. The flow bench runs once, under tt, and its figure is the
worse of the flow's own slow corner (ss, 100 C, 1.60 V) and fast corner
(ff, -40 C, 1.95 V).

.. csv-table::
   :header: "Row", "Limit", "Bench", "Source", "tt", "ss", "ff", "Status"
   :widths: 16, 10, 9, 15, 11, 11, 11, 17

   "lock_typical, hold error", "at most 0.2%", "loop", "settling run: ring and dividers behavioural, the rest transistors, converter extracted", "0.029%", "n/a", "n/a", "met"
   "lock, hold error", "at most 0.2%", "loop", "settling run", "0.029%", "0.131%", "0.024%", "met"
   "start_offset", "at least 10%", "loop", "settling run", "11.73%", "12.37%", "11.59%", "met"
   "lock_detect", "at least 1", "loop", "settling run, the logic in d_cosim", "1", "1", "1", "met"
   "trim_loop, error at the trimmed code", "at most 0.5%", "loop", "settling run", "0.249% (code 58)", "n/a", "n/a", "met"
   "duty at the loaded pin", "48% to 52%", "loop", "lock run: every block on transistors, converter extracted", "49.94%", "49.68%", "49.70%", "met"
   "power", "at most 1.5 mW", "loop", "lock run", "0.420 mW", "(0.389 mW)", "(0.470 mW)", "met"
   "model_agreement, settling time", "at most 20%", "loop and model", "settling run and model", "6.60%", "32.90%", "11.42%", "missed at ss (open)"
   "lock_count (own row)", "0", "loop", "lock run", "0", "0", "0", "met"
   "lock_correction (own row)", "at least 10%", "loop", "lock run (the model's share in brackets)", "89.9% (90.5%)", "58.8% (60.3%)", "90.2% (95.0%)", "met"
   "trim, after the search at 27 C and 1.8 V", "at most 0.5%", "model", "model with the RTL, converter extracted", "0.280% (code 58)", "0.022% (code 120)", "0.085% (code 10)", "met"
   "lock_time from en", "at most 8 us", "model", "model with the RTL, converter extracted", "5.32 us", "6.08 us", "5.65 us", "met"
   "bandwidth", "at most 1000 kHz", "model", "model, converter extracted", "233 kHz", "200 kHz", "326 kHz", "met"
   "jitter, 16 output cycles, rms", "at most 80 ps", "model", "model estimate from the ISF and .noise", "(74.8 ps)", "67.9 ps", "(89.4 ps)", "met at ss; tt and ff on the open item jitter_corners"
   "jitter_period, rms (stretch)", "at most 10 ps", "model", "model estimate from the ISF and .noise", "(6.28 ps)", "5.55 ps", "(7.23 ps)", "met at ss"
   "temp_span", "at most 2.5%", "refpath", "signoff's set, converter extracted", "8.76%", "8.85%", "8.51%", "pending, tool: Rn has no TC there"
   "temp_span_stretch (stretch)", "at most 1.2%", "refpath", "signoff's set, converter extracted", "8.76%", "8.85%", "8.51%", "stretch, missed, tool: Rn has no TC there"
   "supply_shift", "at most 1%", "refpath", "signoff's set, converter extracted", "0.141%", "0.187%", "0.093%", "met"
   "duty_mismatch, 20 samples", "48% to 52%", "divbuf", "schematic", "49.64% to 50.35%", "not run", "not run", "met at tt"
   "band_span", "at most 2.0", "ring", "schematic", "1.860", "1.726", "1.923", "met"
   "band_overlap", "at least 10%", "ring", "schematic", "53.4%", "40.3%", "58.7%", "met"
   "band_target", "at least 10%", "ring", "schematic", "21.5%", "16.9%", "19.6%", "met"
   "trim_range_low", "at most -30%", "bias", "schematic", "-31.58%", "-31.59%", "-31.57%", "met"
   "trim_range_high", "at least 30%", "bias", "schematic", "31.12%", "31.14%", "31.11%", "met"
   "trim_step", "at most 0.5%", "bias", "schematic", "0.494%", "0.495%", "0.494%", "met"
   "logic_bench, failed checks", "0", "logic", "RTL around the model", "2", "n/a", "n/a", "missed (open)"
   "logic_cases", "at least 6", "logic", "RTL around the model", "58", "n/a", "n/a", "met"
   "logic_reset, unknown output bits", "0", "logic", "RTL in Icarus", "0", "n/a", "n/a", "met"
   "flow_violations", "0", "flow", "routed logic", "0", "n/a", "n/a", "met"
   "flow_setup, worst slack", "at least 0 ns", "flow", "routed logic, OpenRCX", "45.32 ns", "n/a", "n/a", "met"
   "flow_hold, worst slack", "at least 0 ns", "flow", "routed logic, OpenRCX", "0.112 ns", "n/a", "n/a", "met"
   "ceff_supply, drawn converter", "at most 0.5%", "converter", "extracted layout", "0.186%", "0.181%", "0.164%", "met"
   "converter_start, after the bias (own row)", "at most 1.0 us", "converter", "extracted layout", "0.562 us", "0.063 us", "1.190 us", "pending, missed at ff"
   "comparator_output (own row)", "at most 0.1%", "comparator", "schematic", "0.028%", "0.048%", "0.026%", "met"
   "period_spread (own row)", "at most 0.5%", "loop", "lock run", "0.496%", "0.176%", "0.208%", "met"
   "ring_start, vc = 0 (own row)", "at least 10 MHz", "ring", "schematic", "178 MHz", "146 MHz", "223 MHz", "met"
   "narrow_overlap (own row)", "at least 4%", "ring", "schematic", "16.6%", "12.3%", "18.2%", "met"
   "drift_margin (own row)", "at least 0 mV", "ring", "schematic", "49.5 mV", "44.1 mV", "4.7 mV", "met"
   "trim_code (own row)", "8 to 120", "refpath", "signoff's set, converter extracted", "58", "120", "10", "met, ss at the row's edge"
   "phase_margin (own row)", "at least 50 deg", "model", "model, converter extracted", "68.4", "66.3", "66.6", "met"
   "overshoot (own row)", "at most 10%", "model", "model, converter extracted", "1.41%", "3.40%", "2.31%", "met"
   "lock_early (own row)", "0", "model", "model with the RTL, converter extracted", "0", "0", "0", "met"
   "temp_span, own check", "at most 2.5%", "refpath", "primary set, converter extracted", "1.299%", "1.359%", "1.043%", "met (own check)"
   "supply_shift, own check", "at most 1%", "refpath", "primary set, converter extracted", "0.189%", "0.172%", "0.046%", "met (own check)"
   "trim_code, own check", "8 to 120", "refpath", "primary set, converter extracted", "59", "115", "13", "printed by the own check"

temp_span_stretch reads the same figure as temp_span. The own check's
temperature span on the primary set (1.299%, 1.359% and 1.043%) also lies
above the stretch row's 1.2% at tt and ss. drift_margin is read in
fractions of each run's vdd, because the window's thresholds are
ratiometric.

The one-run transistor loop took 2598, 2693 and 2916 s of CPU at tt, ss
and ff beside the other runs of CI 84d0423, over the 30 minutes a corner
past which the specification asks for its two-run form. In CI d8532fe the
two-run form's transistor runs took 1377, 1389 and 1508 s: 542, 571 and
656 s in the settling run with its reference preset, and 836, 818 and
852 s in the lock run with its oscillator run. The lock run counts 32 ring
and 16 pin cycles in each of its ten clk10 cycles at every corner.
lock_correction is the share of the 1% step that the ten cycles remove; a
correction of the wrong sign reads below zero. period_spread at tt (0.496%)
is read while the step is being corrected, whose trend adds to the
periods' own alternation.

``signoff/mekref.toml`` holds three planted faults (logic_lock_count,
model_cc_area and comparator_cascode_bias), each a patch applied to a copy
of the sources, and its faults check expects each to fail its row. In CI
d656277 every one was caught: logic_lock_count by logic_bench (15 failed
checks), model_cc_area by phase_margin (21.3 to 26.7 deg over the three
corners), and comparator_cascode_bias by comparator_output at every corner
(2.33% to 3.38% of Iref over the window, against 0.026% to 0.048% without
it). The fault comparator_cascode_bias straps the nfet cascode replica's
gate to its source, a diode-connected device turned the wrong way. In
``signoff/converter.toml`` the layout fault converter_layout_cascode was
caught by LVS, and converter_boost_inputs stands open because its row
converter_start misses at ff without it.

Plots
-----

.. figure:: img/ring_tuning.png
   :width: 80%

   Ring frequency against vc in each band at tt (27 C, 1.80 V), the ring's
   second revision, drawn by the post script of the ring bench on the
   schematic (``make plots``, ring bench of revision a83d127, whose ring is
   that of CI d656277). The dashed lines mark the wide thresholds
   (0.3 and 0.7 vdd), the dotted lines the narrow ones (0.4 and 0.6 vdd),
   and the horizontal line 320 MHz.

.. figure:: img/lock_transient_tt.png
   :width: 80%

   Lock in band 1 from a start 11.7% off at the trimmed code 58, the loop
   bench's settling run at tt: bias, comparator, window, converter and
   non-overlap generator on transistors (the converter and the non-overlap
   generator extracted), the ring and dividers as a behavioural oscillator
   on the corner's fitted curve, the logic in d_cosim, started at manual
   entry from preset node states. Drawn by the loop bench of CI d8532fe
   and copied from its run folder. ``make loop`` on a clean clone of
   revision b3342d3, whose loop code differs only by unused names removed,
   exited 0 after 43 minutes, printed the same figures and drew the same
   plot byte for byte. The upper trace is clk_out averaged
   over each clk10 period (16 over the clk10 period) against the final
   frequency's +/-0.2% band, the lower one vc and the time of manual entry.

.. figure:: img/converter_layout.png
   :width: 90%

   The drawn converter (215 by 214 um) and non-overlap generator (37 by
   60 um), drawn from the GDS by ``make layout-plot``.

.. figure:: img/phase_noise_ss.png
   :width: 80%

   Phase noise of clk_out by source at ss (the ring's white and flicker
   noise, the reference path, the hold's sampling and their total), drawn by
   ``mekref/jitter.py`` in the model bench at ss of CI d656277 and copied
   from its run folder (``make phase-noise`` draws the same plot). It is a
   model estimate from the ring's impulse sensitivity function and the
   ``.noise`` of the blocks, carried through the model's loop, because
   ngspice has no periodic noise analysis and its devices are silent in
   transient. Of the accumulated variance over 16 output cycles (67.9 ps
   rms), the reference path gives 93.3%, the ring's white noise 5.0%, the
   hold's sampling 1.6% and the ring's flicker noise 0.2%.

Open items
----------

Each item below stands on the list of open items with its reason, shortened.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Item
     - Reason
   * - temp_span
     - tool: in the combined model set that signoff loads, ngspice drops
       res_xhigh_po's temperature coefficient, because its body law is an
       expression of the terminal voltages, so Rn is flat. temp_span reads
       8.76%, 8.85% and 8.51% at tt, ss and ff (refpath under signoff,
       converter extracted, spec 68a1cb7, the CI runs of a66bfb9 and
       7b06791, and CI d656277), and 8.70%, 8.98% and 8.56% on the
       schematic. The own check on the kit's primary set stands in and gates
       CI (1.299%, 1.359% and 1.043% with the converter extracted, CI
       d656277; 1.18%, 1.16% and 1.00%
       on the schematic).
   * - cold_start
     - The run is not built. It is a short transistor start of the whole
       loop from vc at 0 V through the sequencer. The converter reaches 1% of
       its running current 0.80, 1.14 and 0.97 us after en from its power-up
       state at tt, ss and ff (converter bench, schematic).
   * - bias_start
     - The bias reaches 0.2% of its running current 0.80, 0.97 and 0.64 us
       after en at tt, ss and ff (converter bench, schematic), against the
       0.3 us that the lock-time budget allots it. The model carries the
       measured time.
   * - bias_cold_supply
     - The model's fit at ff, -40 C and 1.80 V on the kit's primary set read
       Iref at code 64 as 4.93 uA against 5.74 uA at 27 C. At the crossings
       the bias bench with a 150 kOhm resistor load in place of its nfet
       load reads 5.656 uA there, the 1.80/1.89 supply ratio of its 5.939 uA
       at 1.89 V, so the block shows no loss. The fit's own point has not
       been run again, so the entry stays open.
   * - trim_mismatch
     - The trimmed code under mismatch at both passive corners is not run.
       Each refpath sample costs 20 to 24 minutes of CPU, too long for CI,
       and no make target runs it yet.
   * - jitter_corners
     - The accumulated-jitter estimate at tt and ff, where the row is not
       judged, is printed by the model bench at each corner and stands here
       until it is met (design notes, jitter estimate).
   * - crossing_converter_start
     - The extracted converter misses converter_start at one crossing on the
       kit's primary set, 1.258 us at ff with R and C high, -40 C and 1.80 V,
       and the crossings were not run again on the final pull-down of the
       boost's tail.
   * - crossing_not_run
     - Not run at the crossings: the refpath's five-point temperature sweep
       (temp_span), the divider's 20 mismatch samples (duty_mismatch, of
       which only the nominal duty was run, 49.49% to 50.16%), the converter
       and refpath at ff with -40 C and 1.80 V, and the loop, model and logic
       benches. The window comparator has no bench of its own.
   * - ring_drift_budget
     - At fixed vc the second-revision ring moves 3.1% to 3.5%, 3.4% to
       3.9% and 2.7% to 3.4% over 1.71 to 1.89 V, and 2.5% to 2.7%, 1.4% to
       1.9% and 4.9% to 5.3% over -40 to 125 C at tt, ss and ff (ring bench
       drift runs, revision 1393e01), against the plan's 3% and 5%.
       drift_margin is met (48.9, 44.1 and 4.7 mV). Three recorded attempts
       (followers' resistors in res_generic_po, in res_high_po, and a
       switched floor) did not bring the supply share under 3%. Its cause is
       the floor resistor's return to the mirror's diode and the followers'
       drains.
   * - band_span_cold
     - The project's row at -40 C and 1.71 V reads 2.1046 at tt (band 0)
       against 2.0, and 1.9913 at ff (CI run of revision f69f21a). Three
       recorded attempts did not mend it (design notes, corner crossings).
   * - crossing_ring_band_span
     - Beside band_span_cold, band_span misses in band 0 at three crossings
       on signoff's model set, each at -40 C and 1.71 V: 2.267 with slow
       transistors and high R and C, 2.194 with slow transistors and low R
       and C, and 2.009 with fast transistors and nominal R and C (ring bench
       at the crossings, revision 1393e01). Typical transistors with nominal
       R and C fail there too (2.105, the row's case). It reads 2.028 on the
       kit's primary set at the ff corner (revision 6b61c44).
   * - crossing_ring_drift_margin
     - drift_margin misses at two crossings on signoff's model set, -59.0 mV
       at ff with R and C high, -40 C and 1.80 V, and -22.2 mV at ff with
       nominal R and C, -40 C and 1.71 V (ring bench at the crossings,
       revision 1393e01). Band 0 holds 320 MHz there at a higher vc than
       at the ff corner, and its lock voltage moves more than the 0.10 vdd
       gap over temperature and supply. Not mended.
   * - logic_power
     - The routed logic draws 76.8 uW at the flow's slow corner (ss, 100 C,
       1.60 V) and 108 uW at its fast corner (ff, -40 C, 1.95 V) with the
       flow's default switching activity (flow bench on a branch of the
       logic's second revision, and the same in CI a478859), against the 50 uW that the plan's budget
       gives the logic. With the trim's, the reference counter's and the
       register port's clock gates held off, as they are outside a search
       and a register write, the flow reads 25.3 and 32.5 uW. The
       specification's power row holds with the analog macro's 0.420 mW
       beside it, but no run gives the whole IP's power at one corner.
   * - logic_bench
     - The relock case fails at tt and ff. After a down-step the park at
       0.4 vdd in the band below runs the ring 2.85% and 2.96% fast of the
       balance while lock is low, against the bench's 2% (CI a478859).
   * - logic_lock_count (fault)
     - The fault's row logic_bench already misses, so the faults check finds
       no item that goes from pass to fail.
   * - ci_time
     - A clean-clone CI run takes longer than 45 minutes of wall time and
       3.5 hours of CPU on 8 cores: 2781 s and 318 minutes for revision
       f69f21a, alone on the machine, whose longest path is the signoff run
       of mekref.toml (2734 s) (design notes, CI time).

   * - jitter
     - With every reference-path source counted the estimate reads 87.7 ps at
       ss (band 2) against 80 ps. The converter's op amp gives 73% of the
       variance, and its sinks and output pfets have no headroom left for
       more degeneration slow and cold.
   * - ring_layout
     - The ring is not drawn, so ring_target_extracted is not run.
   * - spread_mode
     - The spread-spectrum mode is not built, and its locked limits are in no
       configuration.
   * - loop_one_run
     - The loop bench runs the two-run form. The one-run loop on transistors
       and a lock_correction judged for steps of both signs are not back
       (design review G1, G4).
   * - loop_settled_end
     - The settling run stops two clk10 cycles after lock, before the hold
       window's trend is under 0.05% (design review G3).
   * - research_overclock
     - A down-step re-search parks at 0.4 vdd and runs up to 7.7% fast in the
       model. The park level per band step is not built (design review G5,
       H5).
   * - count_registers
     - The count registers keep the upper neighbour's count when the search
       keeps the lower code (design review G6).
   * - reset_test_coverage
     - The Icarus reset test runs no search, no reset in mid-search and not
       the wrapper's reset values (design review G7).
   * - cpu_report_elapsed
     - mekref.cpu_report sums ngspice's analysis time, which is elapsed time
       (design review G9).
   * - converter_zero
     - The model carries the converter as a delay and a pole fitted to a
       three-tone clock modulation. The regulator's zero is not carried and
       leaves 16% to 30% of the charge response as residual.

Integration notes
-----------------

Supply
   The macro has one vdd and one vss, shared by the ring, the dividers, the
   buffer and the reference path. The benches drive vdd from an ideal
   voltage source, and the supply rows are static shifts over 1.71 to
   1.89 V. No supply ripple, supply step or decoupling case has been run, so
   no decoupling requirement is given here. The ring's rail is fed from
   vdd through the pfet mirror, and at a fixed vc the ring still moves 3.1%
   to 3.9% over 1.71 to 1.89 V (ring bench drift runs, schematic, revision 1393e01,
   open item ring_drift_budget), which the loop takes up through vc. Note
   also that after a supply step the converter current jumps by about 0.4%
   for one clock period roughly every 0.8 us for a while (design notes,
   converter). Supply noise and steps reach the frequency through both, and
   neither has been characterised.

Clock pin
   The buffer is sized for 200 fF on clk_out, and the duty and power figures
   hold at that load. No other load has been run. clk10 is loaded in the
   divbuf bench with 29 fF for its wire and fan-out. In the routed logic
   (flow bench of revision 02fc30f) the root of the clock tree is a
   clkbuf_16, and OpenROAD's report_net on the routed database with the
   flow's extraction and the typical Liberty gives the clk10 net from the
   pin to that root 29 to 30 fF.

Reset and clocking of the logic
   The logic needs clk10 to leave reset, and clk10 runs as soon as vdd is up,
   before en. rst_n may assert at any time and releases on the second clk10
   edge. The register port must be driven synchronously to clk10 (the logic
   bench drives it from the falling edge of clk10). ref_clk is asynchronous
   and is needed only during a trim search.

Timing of the logic
   The flow constrains clk10 and ref_clk at 100 ns each, in asynchronous
   groups, because only the trim gate's level crosses into clk10 through its
   synchronizer. Inputs and outputs have 20 ns budgets against clk10,
   outputs drive 0.02 pF, and every delay is derated by 0.95 early and 1.05
   late. The final report gives clk10 a minimum period of 24.9 ns, shorter
   than the period of clk10 from the fastest band over the wide window
   (band 3 at ff, 725 MHz at 0.7 vdd). The 20 ns budgets are what the flow
   leaves to the SoC's paths to and from the logic. The flow's GDS is
   not judged by a sign-off DRC or LVS, and the flow's own LVS step is left
   out because it fails as installed.

Start from a stored code
   The SoC stores the trimmed code and writes it back at every start. The
   code is written to register 1 first and enable set after it, as the logic
   bench does, so the band search runs at the trimmed reference. The
   sequencer starts in band 1 whatever the code. clk_out and clk10 run off
   frequency until lock is asserted, so a consumer of clk_out should wait
   for lock. lock_time is counted from the rise of en. The specification's
   8 us from power-up holds when the SoC releases rst_n, writes the code and
   sets enable within 1.9 us of vdd reaching 1.71 V (8 us less the 6.08 us
   at ss).

Trim
   The search is started at 27 C and 1.8 V, with the loop enabled and locked
   and a 10 MHz reference on ref_clk, by writing 0x05 to address 0. Status is
   polled until cal_done is set and search running is clear, and the code is
   then read from register 1 and stored. The logic bench waits for lock again
   after the search before it measures the output.

On cal_error
   cal_error means that the kept code leaves clk10 more than 4 counts
   (0.39%) from the reference, or that the gate never opened or never closed.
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
   drift_margin is met with 49.5, 44.1 and 4.7 mV at tt, ss and ff (ring
   bench of CI d656277, schematic), so a part locked at one end of the
   temperature and supply range stays inside the wide thresholds at the
   other end at the signoff corners, with little room at ff. At two
   crossings of the corners, fast transistors with nominal or high R and C
   when cold, the margin is negative (-22.2 and -59.0 mV, open item
   crossing_ring_drift_margin), so a part locked cold there can cross a
   wide threshold when it warms and search again. The SoC should
   still treat clk_out as off frequency while lock is low.
