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
typical part trims to code 59.

## Results

The converter and the non-overlap generator are drawn, and every bench that
uses them simulates their extraction (Magic, wiring capacitance); the other
blocks are simulated from their schematics. The Source column says which run
gave each figure. "spec 68a1cb7" is `signoff run signoff/mekref.toml --only
spec` of revision 68a1cb7 on this machine (8 cores, with up to four single
ngspice runs of other work beside it), with the converter and the non-overlap generator
simulated from their extracted layout in every bench that holds them; it
ended with no failing row but those on `signoff/pending` and the stale entry
for the row lock, which is now met and off the list. "CI 5ad0efc" is the
clean-clone CI run of that revision (`make test`). The own-check rows come
from `python3 -m mekref.refpath --primary-corner` runs of revision b707232,
whose refpath bench is the present one (Cc, which the bench holds at a forced
voltage, was 1.9 pF). Rows marked pending are on `signoff/pending`.

| Row | Limit | Source | tt | ss | ff | Status |
|---|---|---|---|---|---|---|
| ceff_supply, drawn converter | at most 0.5% | converter, extracted (CI 5ad0efc) | 0.186% | 0.181% | 0.164% | met |
| converter_start, after the bias (own row) | at most 1.0 us | converter, extracted (CI 5ad0efc) | 0.569 us | 0.062 us | 1.189 us | pending, missed at ff |
| temp_span, own check | at most 2.5% | refpath, primary set, converter extracted (b707232) | 1.30% | 1.35% | 1.04% | met (own check) |
| supply_shift, own check | at most 1% | refpath, primary set, converter extracted (b707232) | 0.189% | 0.181% | 0.045% | met (own check) |
| trim_code, primary set | 8 to 120 | refpath, primary set, converter extracted (b707232) | 59 | 115 | 13 | printed by the own check |
| trim, after the search at 27 C and 1.8 V | at most 0.5% | model with the RTL, converter extracted (spec 68a1cb7) | 0.188% (code 59) | 0.017% (code 120) | 0.062% (code 10) | met |
| lock_time from en | at most 8 us | model with the RTL, converter extracted (spec 68a1cb7) | 5.46 us | 7.53 us | 5.44 us | met |
| bandwidth | at most 1000 kHz | model, converter extracted (spec 68a1cb7) | 222 kHz | 147 kHz | 377 kHz | met |
| phase_margin (own row) | at least 50 deg | model, converter extracted (spec 68a1cb7) | 69.4 | 72.4 | 63.1 | met |
| overshoot (own row) | at most 10% | model, converter extracted (spec 68a1cb7) | 0.84% | 0.045% | 5.75% | met |
| lock_early (own row) | 0 | model with the RTL, converter extracted (spec 68a1cb7) | 0 | 0 | 0 | met |
| lock and lock_typical, hold error | at most 0.2% | loop, transistors, converter extracted (spec 68a1cb7) | 0.084% | 0.129% | 0.092% | met |
| start_offset | at least 10% | loop, converter extracted (spec 68a1cb7) | 10.60% | 14.20% | 24.20% | met |
| lock_detect | at least 1 | loop, converter extracted (spec 68a1cb7) | 1 | 1 | 1 | met |
| duty at the loaded pin | 48% to 52% | loop, converter extracted (spec 68a1cb7) | 49.94% | 49.69% | 49.64% | met |
| power | at most 1.5 mW | loop, converter extracted (spec 68a1cb7) | 0.394 mW | | | met |
| trim_loop, error at the trimmed code | at most 0.5% | loop, converter extracted (spec 68a1cb7) | 0.126% | | | met |
| model_agreement, settling time | at most 20% | loop and model, converter extracted (spec 68a1cb7) | 27.1% | 9.8% | 30.1% | pending, missed at tt and ff |
| period_spread (own row) | at most 0.5% | loop, converter extracted (spec 68a1cb7) | 0.417% | 0.112% | 0.477% | met |
| temp_span | at most 2.5% | refpath, signoff's set, converter extracted (spec 68a1cb7) | 8.76% | 8.85% | 8.51% | pending, tool: Rn has no TC there |
| supply_shift | at most 1% | refpath, signoff's set, converter extracted (spec 68a1cb7) | 0.141% | 0.187% | 0.093% | met |
| trim_code (own row) | 8 to 120 | refpath, signoff's set, converter extracted (spec 68a1cb7) | 58 | 120 | 10 | met, ss at the row's edge |
| duty_mismatch, 20 samples at tt | 48% to 52% | divbuf, schematic (spec 68a1cb7) | 49.64% to 50.35% | | | met |
| band_span | at most 2.0 | ring, schematic (spec 68a1cb7) | 1.775 | 1.675 | 1.891 | met |
| band_overlap | at least 10% | ring, schematic (spec 68a1cb7) | 32.4% | 24.9% | 39.7% | met |
| band_target | at least 10% | ring, schematic (spec 68a1cb7) | 17.7% | 14.8% | 13.0% | met |
| narrow_overlap (own row) | at least 4% | ring, schematic (spec 68a1cb7) | 11.5% | 6.8% | 15.1% | met |
| drift_margin (own row) | at least 0 mV | ring, schematic (spec 68a1cb7) | -11.7 mV | -215 mV | +74 mV | pending, missed at tt and ss |
| ring_start, vc = 0 (own row) | at least 10 MHz | ring, schematic (spec 68a1cb7) | 198 MHz | 144 MHz | 269 MHz | met |
| trim_range_low | at most -30% | bias, schematic (spec 68a1cb7) | -31.58% | -31.59% | -31.57% | met |
| trim_range_high | at least 30% | bias, schematic (spec 68a1cb7) | 31.12% | 31.14% | 31.11% | met |
| trim_step | at most 0.5% | bias, schematic (spec 68a1cb7) | 0.494% | 0.495% | 0.494% | met |
| comparator_output (own row) | at most 0.1% | comparator, schematic (spec 68a1cb7, Cc 2.3 pF) | 0.028% | 0.048% | 0.026% | met |
| logic_bench, logic_cases, logic_reset | 0, at least 6, 0 | logic bench, RTL around the model (spec 68a1cb7) | 0, 49, 0 | | | met |
| jitter, jitter_period | | | | | | pending, the noise estimate is not built |
| flow_violations, flow_setup, flow_hold | | | | | | pending, the flow script is not built |

The drawn converter measures 215 by 214 um (46,048 um2) with 924 fF of
extracted wiring capacitance, and the non-overlap generator 37 by 60 um
(2,244 um2) with 172 fF (`signoff run signoff/converter.toml` in CI
5ad0efc, extracted layout), which ended SIGNOFF PASS: DRC clean in KLayout
and Magic, LVS matched, and the layout fault caught by LVS. That
configuration now also holds converter_start and the converter_boost_inputs
fault, which stands pending while its row misses at ff. The layout is in
`doc/img/converter_layout.png` (drawn from the GDS by `make layout-plot`),
the lock transient at tt (schematic loop, an earlier revision) in `doc/img/lock_transient_tt.png`
and the tuning curves at tt in `doc/img/ring_tuning.png`.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design
machines, together with ngspice (with its shared library and XSPICE
d_cosim), Icarus Verilog, Yosys and the SKY130 PDK under `$PDK_ROOT`. Only a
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
| loop | command | the same fit, the trim search on it, then the whole transistor loop from a 10%-off start in manual entry at the trimmed code with the logic in d_cosim, and the comparison with the model |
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
The first runs the typical transistor loop, prints its figures and writes
`doc/img/lock_transient_tt.png`. It exits 0 once the run is complete,
whatever rows stand unmet, and fails when the run itself fails. The second
runs what CI runs: the Python tests, then the refpath bench on the primary
set and `signoff run` on every configuration in `signoff/`, all side by side,
and the list of open items. The refpath own check runs at niceness 10, so
that signoff's runs, which have time-outs, keep their cores. The model and
loop benches keep each fit of the blocks in `build/fit_cache/` under a hash
of everything it reads (netlists, model headers, conditions and the fit's
own source), so the benches of one run make each fit once; `make clean`
empties it with the rest of `build/`. A clean-clone run of `.ci/run` of
revision a66bfb9 on this machine, with an empty HOME, took 6120 s of the
7200 s that CI allows and ended SIGNOFF OPEN on both configurations. The
transistor loop at ss on the extracted converter is the longest run (4620 s
of CPU, ending 94 minutes after the start of the spec check), and the
specification's two-run form, which would shorten it, is not built (design
notes, loop). Since that run the drawn converter's configuration and the
refpath bench under signoff run at niceness 5, so that the loop runs keep
their cores, and a clean-clone run of `.ci/run` of revision 7b06791 with
that setting ended SIGNOFF OPEN on both configurations in 4689 s (its ss
loop run 3754 s of CPU, its spec check of `signoff/mekref.toml` 4342 s).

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
the crossings of the corners (outside CI, recorded in the design notes), and
`make params` fits the model's parameter sets for the logic
bench again from the block runs at tt, ss and ff (about 10 minutes; the sets
in `benches/logic/params/` are generated by it).

## Files

| Path | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and mekref.spice, the analog top with the wires between blocks |
| layout/ | the gdstk script that draws the converter and the non-overlap generator, and the script of the layout plot |
| rtl/ | the logic, one SystemVerilog module a file |
| benches/ | the signoff decks; logic/ holds the cocotb bench and the model's parameter sets, loop/ the d_cosim wrapper |
| mekref/ | the loop model, its fit, the loop, refpath and logic bench commands, the kit's primary model lines, and the edge measurements |
| flow/ | the OpenROAD flow's configuration, constraints and corner report for the logic |
| signoff/ | the two configurations, the locked limits and the list of open items |
| tests/ | Python tests of the measurements, the model and the logic; cases/ holds the inputs they read, faults/ the planted bugs |
| doc/ | design review, design notes and plots |
