# Mekref

Mekref is a crystal-less 160 MHz clock generator for the 10 MS/s SAR ADC of a
mixed-signal sensor SoC on SKY130. A frequency-locked loop compares the
current that a switched capacitor draws at the loop's own 10 MHz rate with a
current set by a poly resistor pair, and steers a seven-stage ring at 320 MHz
until the two are equal. The ring runs on its own rail, fed by a current
that the control voltage sets, so its frequency at a fixed control voltage
barely follows the supply. A static divide-by-2 gives the 50%
160 MHz output, and a divide-by-16 gives the 10 MHz clock of the converter and
the logic. The logic starts the loop, searches its band, reports lock and
trims a seven-bit code once against a 10 MHz test reference, so no reference
clock is needed in the field.

```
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
```

Balance falls at f_ring = 32 alpha / (R Cs), with R = Rp + Rn near 100 kOhm
(res_generic_po and res_xhigh_po, Rn at 41% of R, the share that cancels
their first-order temperature coefficients on the kit's primary models) and
an effective Cs of 0.967 pF at tt on the extracted layout (cap_mim_m3_1). The trim code selects a tap of a
resistor string, so alpha and the frequency step by 0.495% per code, and the
typical part trims to code 58 or 59, which lie almost equally far from the
target (code 58 in CI 84d0423 and d8532fe).

## Results

Every figure of the table comes from one run, "CI d656277": the clean-clone run of
`.ci/run` of revision d656277 on this machine (8 cores, empty HOME), which
ran `make test` in 4473 s and ended SIGNOFF OPEN on both configurations, so
every failing item is on `signoff/pending`. The converter and the
non-overlap generator are drawn, and every bench that holds them simulates
their extraction (Magic, wiring capacitance); the other blocks are
simulated from their schematics. signoff's own table marks the rows of
`signoff/mekref.toml` "on the schematic", though the cell netlists of that
run hold the converter and the non-overlap generator as extracted by
Magic. The Source column
says which bench gave each figure and what it simulates: transistors (the
whole loop at transistor level), model (the fitted loop model), schematic,
extracted layout, or the routed logic. The table was not updated after
d656277; the datasheet's results table carries the loop, model, logic and
flow rows of the later clean-clone runs a478859, 84d0423 and d8532fe, the
last with the loop in the specification's two-run form. Rows marked pending are on
`signoff/pending`; stretch rows are printed and gate nothing.

The table predates the reference path's second revision. With every
reference-path source counted and the comparator and converter quieter, the
model bench at ss (`signoff sim -j 1 signoff/mekref.toml model --corner ss`,
revision 25e0672, converter extracted) reads jitter
87.7 ps in band 2 against 80 ps, so the row is pending, and phase margin
82.3 deg, bandwidth 213 kHz and overshoot 0% with the converter's pole
fitted to a clock modulation. The converter bench on the extraction reads
converter_start 0.331, 0.506 and 0.438 us at tt, ss and ff (`signoff run
signoff/converter.toml` of revision 2d4e43a), and the loop bench of revision
25e0672 reads model_agreement 8.06% at ss and 0.07% at ff; its tt run stopped
on the modulation fit's tone check, mended since by a 2.5 ns step cap on the
modulation run (design notes, model).

| Row | Limit | Source | tt | ss | ff | Status |
|---|---|---|---|---|---|---|
| lock_typical and lock, hold error | at most 0.2% | loop, transistors, converter extracted | 0.027% | 0.016% | 0.049% | met |
| start_offset | at least 10% | loop, transistors, converter extracted | 13.93% | 16.55% | 16.32% | met |
| lock_detect | at least 1 | loop, transistors with the logic in d_cosim | 1 | 1 | 1 | met |
| trim_loop, error at the trimmed code | at most 0.5% | loop, transistors, converter extracted | 0.265% (code 59) | | | met |
| duty at the loaded pin | 48% to 52% | loop, transistors, converter extracted | 49.94% | 49.70% | 49.65% | met |
| power, analog macro with its pin load | at most 1.5 mW | loop, transistors, converter extracted | 0.420 mW | | | met |
| model_agreement, settling time | at most 20% | loop and model, converter extracted | 6.38% | 5.73% | 11.17% | met |
| period_spread (own row) | at most 0.5% | loop, transistors, converter extracted | 0.404% | 0.097% | 0.261% | met |
| trim, after the search at 27 C and 1.8 V | at most 0.5% | model with the RTL, converter extracted | 0.190% (code 59) | 0.011% (code 120) | 0.068% (code 10) | met |
| lock_time from en | at most 8 us | model with the RTL, converter extracted | 5.33 us | 6.08 us | 5.66 us | met |
| bandwidth | at most 1000 kHz | model, converter extracted | 233 kHz | 200 kHz | 326 kHz | met |
| phase_margin (own row) | at least 50 deg | model, converter extracted | 68.4 | 66.3 | 66.6 | met |
| overshoot (own row) | at most 10% | model, converter extracted | 1.41% | 3.40% | 2.31% | met |
| lock_early (own row) | 0 | model with the RTL, converter extracted | 0 | 0 | 0 | met |
| jitter, 16 output cycles, rms | at most 80 ps | model estimate (ISF and .noise) | (74.7 ps) | 67.9 ps | (89.3 ps) | met at ss, where it is judged; tt and ff printed, pending as jitter_corners |
| jitter_period, rms (stretch) | at most 10 ps | model estimate (ISF and .noise) | (6.27 ps) | 5.56 ps | (7.20 ps) | met at ss |
| temp_span | at most 2.5% | refpath, signoff's set, converter extracted | 8.76% | 8.85% | 8.51% | pending, tool: Rn has no TC there |
| temp_span_stretch (stretch) | at most 1.2% | refpath, signoff's set, converter extracted | 8.76% | 8.85% | 8.51% | missed, same cause |
| supply_shift | at most 1% | refpath, signoff's set, converter extracted | 0.141% | 0.187% | 0.093% | met |
| trim_code (own row) | 8 to 120 | refpath, signoff's set, converter extracted | 58 | 120 | 10 | met, ss at the row's edge |
| temp_span, own check | at most 2.5% | refpath, primary set, converter extracted | 1.299% | 1.359% | 1.043% | met (own check) |
| supply_shift, own check | at most 1% | refpath, primary set, converter extracted | 0.189% | 0.172% | 0.046% | met (own check) |
| trim_code, own check | 8 to 120 | refpath, primary set, converter extracted | 59 | 115 | 13 | printed by the own check |
| duty_mismatch, 20 samples at tt | 48% to 52% | divbuf, schematic | 49.64% to 50.35% | | | met |
| band_span | at most 2.0 | ring, schematic | 1.860 | 1.726 | 1.923 | met |
| band_overlap | at least 10% | ring, schematic | 53.4% | 40.3% | 58.7% | met |
| band_target | at least 10% | ring, schematic | 21.5% | 16.9% | 19.6% | met |
| narrow_overlap (own row) | at least 4% | ring, schematic | 16.6% | 12.3% | 18.2% | met |
| drift_margin (own row) | at least 0 mV | ring, schematic | 49.5 mV | 44.1 mV | 4.7 mV | met |
| ring_start, vc = 0 (own row) | at least 10 MHz | ring, schematic | 178 MHz | 146 MHz | 223 MHz | met |
| trim_range_low | at most -30% | bias, schematic | -31.58% | -31.59% | -31.57% | met |
| trim_range_high | at least 30% | bias, schematic | 31.12% | 31.14% | 31.11% | met |
| trim_step | at most 0.5% | bias, schematic | 0.494% | 0.495% | 0.494% | met |
| comparator_output (own row) | at most 0.1% | comparator, schematic | 0.028% | 0.048% | 0.026% | met |
| logic_bench, logic_cases, logic_reset | 0, at least 6, 0 | logic bench, RTL around the model | 0, 49, 0 | | | met |
| flow_violations | 0 | flow, routed logic | 0 | | | met |
| flow_setup, worst slack at the slow and fast corners | at least 0 ns | flow, routed logic (OpenRCX) | 75.10 ns | | | met |
| flow_hold, worst slack at the slow and fast corners | at least 0 ns | flow, routed logic (OpenRCX) | 0.098 ns | | | met |
| ceff_supply, drawn converter | at most 0.5% | converter, extracted layout | 0.128% | 0.182% | 0.101% | met |
| converter_start, after the bias (own row) | at most 1.0 us | converter, extracted layout | 0.331 us | 0.506 us | 0.438 us | met |

The flow bench's columns are its own slow corner (ss, 100 C, 1.60 V) and
fast corner (ff, -40 C, 1.95 V) taken together; signoff runs it once, under
tt. In the same run the routed logic drew 151 uW at the slow corner and
212 uW at the fast corner with the flow's default switching activity,
against the 50 uW of the plan's budget (open item logic_power). The model's
drift case, the trimmed part swept over -40 to 125 C at each corner, took
no band step and kept vc at least 235, 260 and 248 mV inside the wide
thresholds at tt, ss and ff. In that run the transistor loop ran whole, from
power-up. The loop bench now runs the specification's two-run form: a
settling run with the ring and dividers as a behavioural oscillator on the
corner's fitted curve and the rest on transistors, then ten clk10 cycles
with every block on transistors from its lock, which show the dividers'
count and a correction of the right sign. Its transistor runs took 1377,
1389 and 1508 s of CPU at tt, ss and ff in CI d8532fe.

The drawn converter measures 228 by 230 um (52,526 um2) with 1,275 fF of
extracted wiring capacitance, and the non-overlap generator 37 by 60 um
(2,244 um2) with 172 fF. The two converter rows above, the size and the
capacitance come from `signoff run signoff/converter.toml` of revision
2d4e43a, where both cells are DRC clean in KLayout and Magic, LVS matches,
and the layout fault converter_layout_cascode is caught by LVS; the other
rows of the table predate that converter. The plots are drawn by
that run and copied from its run folders, but for the lock transient at tt (`doc/img/lock_transient_tt.png`,
the loop's settling run from manual entry with the converter extracted), which CI d8532fe drew and the phase noise by source
at ss (`doc/img/phase_noise_ss.png`, model estimate). The layout
(`doc/img/converter_layout.png`) is drawn from the GDS by `make
layout-plot`, and the tuning curves at tt (`doc/img/ring_tuning.png`,
schematic) by `make plots` from the ring bench of revision a83d127, whose
ring is that of CI d656277. `doc/datasheet.rst` gives the same figures with
the IP's ports, registers, start-up and trim.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design
machines, together with ngspice (with its shared library and XSPICE
d_cosim), Icarus Verilog, Yosys, Magic, Netgen, KLayout, OpenROAD, the
stock OpenROAD flow under `$FLOW_HOME` and the SKY130 PDK under
`$PDK_ROOT`. Only a
run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is on `signoff/pending`, which CI prints after every run.

The specification's limits are locked in `signoff/mekref.limits.toml`, which
`signoff/mekref.toml` includes, and in `signoff/converter.limits.toml`, which
`signoff/converter.toml` includes. `signoff/mekref.toml` lists the nine leaf
blocks (the converter and the non-overlap generator with their layout, so
every bench simulates their extraction), the benches, the project's own rows
and three faults; the converter's bench, its own row converter_start, the
layout fault and the converter's circuit fault belong to `signoff/converter.toml`:

| Bench | Kind | What it runs |
|---|---|---|
| ring | deck and post script | frequency against vc in each band over the control window, at vc = 0, and the drift of the lock voltage over temperature and supply |
| bias | deck | reference current at every trim code |
| comparator | deck | output current of the comparator over the control window |
| divbuf | deck | div2, div16 and the buffer into 200 fF, duty at the pin, 20 mismatch samples |
| refpath | command | bias, converter and comparator trimmed at 27 C and 1.8 V, then swept over -40 to 125 C and 1.71 to 1.89 V at that code |
| model | command | short block runs at the corner, the fit, and the sampled model with the RTL in Icarus: lock time from en, trim, bandwidth, phase margin, overshoot, lock only inside 0.2%, and the temperature drift case |
| loop | command | the same fit, the trim search on it, then the loop in the specification's two-run form at the trimmed code with the logic in d_cosim: the settling run from a 13%-off start in manual entry with the ring and dividers behavioural, the comparison with the model, and ten clk10 cycles on transistors alone from its lock with the ring 1% fast |
| logic | command, no corners | cocotb bench of the RTL around the model's tt, ss and ff parameter sets, and the reset test |
| flow | command, no corners | the logic through the stock OpenROAD flow on sky130hd, at its slow and fast corners with a 5% derate: routing and report violations, worst setup and hold slack, and the logic's power |

| Fault | Patch | Caught by |
|---|---|---|
| logic_lock_count | lock after 16 in-window samples | logic_bench |
| model_cc_area | integrating capacitor at a tenth of its area | phase_margin (model) |
| comparator_cascode_bias | the nfet cascode replica's gate strapped to its source, a diode turned the wrong way | comparator_output |

`signoff/converter.toml` (kind analog) judges the two drawn cells: DRC in the
kit's KLayout deck and in Magic's full rules, LVS with netgen, their
extraction, and the rows ceff_supply and converter_start (its own row) from
the converter bench on that extraction at every corner. The bias and the
comparator enter its bench from their schematics.

| Bench | Kind | What it runs |
|---|---|---|
| converter | deck | converter with its non-overlap generator, bias and comparator: start time after the bias, and Ceff over 1.71 to 1.89 V |

| Fault | Patch | Caught by |
|---|---|---|
| converter_layout_cascode | one finger of the copy's cascode wired to the wrong branch | lvs |
| converter_boost_inputs | start boost's pair inputs swapped, in the schematic and the layout | converter_start |

Under signoff's combined model set ngspice drops res_xhigh_po's temperature
coefficient, so temp_span stands pending with a 'tool:' reason. The refpath
bench on the kit's primary set (`make refpath-primary`, each corner built
from its FET file and the matching R and C files) stands in. `make test` runs
it, and it fails when a figure misses the specification's limit and is not
on `signoff/pending`.

## Use

Two commands do all the set-up on a fresh machine of this kind (Debian with
ngspice, Icarus Verilog, Yosys, the SKY130 PDK and `signoff` on the path).
The first runs the typical transistor loop in its two-run form, prints its
figures and writes the settling run's `doc/img/lock_transient_tt.png`. It exits 0 once the run is complete,
whatever rows stand unmet, and fails when the run itself fails. The second
runs what CI runs: the Python tests, then the refpath bench on the primary
set and `signoff run` on every configuration in `signoff/`, all side by side,
and the list of open items. The refpath own check runs at niceness 10, so
that signoff's runs, which have time-outs, keep their cores. Every bench that uses the model fits it from block runs in its own run
folder (the model and loop benches at their corner, and at 27 C and 1.8 V
for the trim, the logic bench at tt, ss and ff), and no fit is kept between
runs or read by another bench. Each fit's log names the decks it ran.
A clean-clone run of `.ci/run` of revision d8532fe on this machine (8
cores), with an empty HOME, took 5305 s of wall time and 562 minutes of CPU
and ended SIGNOFF OPEN on both configurations. That is over the 45 minutes
and 3.5 hours that CI is to take (design notes, CI time). The spec and
faults checks of `signoff/mekref.toml` took 4054 s and 1149 s, the drawn
converter's configuration 2982 s at niceness 5 and the refpath own check
4774 s at niceness 10. The run prints
each configuration's wall time and the CPU seconds of each bench run.

```
make loop
make test
```

`make gds` writes the GDS of the drawn cells to `build/gds/` from
`layout/converter.py`, and `make layout-plot` draws
`doc/img/converter_layout.png` from it. The GDS is not committed.
Both install the Python packages that the project needs with pip: numpy,
scipy, control, matplotlib, pytest, cocotb and gdstk. `make loop CORNER=ss`
runs another corner. `make ring`, `make bias`, `make comparator`, `make
divbuf` and `make converter` run one bench at `CORNER`, `make logic` runs the
logic bench, `make flow` runs the logic through the stock OpenROAD flow
(about 4 minutes on two cores, results in `build/flow/`), `make phase-noise`
runs the model bench at ss and copies its phase noise plot to
`doc/img/phase_noise_ss.png`, `make crossings` runs every block bench once at
the crossings of the corners (outside CI, recorded in the design notes).

## Files

| Path | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and mekref.spice, the analog top with the wires between blocks |
| layout/ | the gdstk script that draws the converter and the non-overlap generator, and the script of the layout plot |
| rtl/ | the logic, one SystemVerilog module a file |
| benches/ | the signoff decks; logic/ holds the cocotb bench, loop/ the d_cosim wrapper |
| mekref/ | the loop model, its fit, the loop, refpath and logic bench commands, the kit's primary model lines, and the edge measurements |
| flow/ | the OpenROAD flow's configuration, constraints and corner report for the logic |
| signoff/ | the two configurations, the locked limits and the list of open items |
| tests/ | Python tests of the measurements, the model and the logic; cases/ holds the inputs they read, faults/ the planted bugs of signoff's faults check, slips/ the deliberate logic slips that the logic bench's tests apply to a copy |
| doc/ | design review, design notes and plots |
