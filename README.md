# Mekref

Mekref is a crystal-less 160 MHz clock generator for the 10 MS/s SAR ADC of a
mixed-signal sensor SoC on SKY130. A frequency-locked loop compares the
current that a switched capacitor draws at the loop's own 10 MHz rate with a
current set by a poly resistor pair, and steers a seven-stage current-starved
ring at 320 MHz until the two are equal. A static divide-by-2 gives the 50%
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

Every figure below is from the schematic (no layout is drawn yet). The
block, model, refpath and logic figures, and the loop's figures at tt, are
from one `signoff run signoff/mekref.toml` of this work in a clean clone,
the run that CI makes (`make test`). That run's loop at ss stopped before its
transistor run, because the trim then took its reference at 27 C from the
fit at 125 C. The loop now fits the blocks again at 27 C and 1.8 V for the
trim, which changes nothing at tt. The loop figures at ss and ff are from
`signoff sim signoff/mekref.toml loop --corner ss,ff` of the final revision.
The primary-set figures are from `make refpath-primary` in the same clean
clone. Rows marked pending are on `signoff/pending`, with the reason.

| Row | Limit | Source | tt | ss | ff | Status |
|---|---|---|---|---|---|---|
| lock_typical, hold error | at most 0.2% | loop, transistors | 0.064% | | | met |
| lock, hold error | at most 0.2% | loop, transistors | 0.064% | 0.096% | 0.054% | met |
| start_offset | at least 10% | loop, transistors | 10.00% | 13.73% | 24.42% | met |
| lock_detect | at least 1 | loop, logic in d_cosim | 1 | 1 | 1 | met |
| duty at the loaded pin | 48% to 52% | loop, transistors | 49.85% | 49.68% | 49.58% | met |
| power | at most 1.5 mW | loop, transistors | 0.388 mW | | | met |
| trim_loop, error at the trimmed code | at most 0.5% | loop, transistors, code 59 | 0.182% | | | met |
| model_agreement, settling time | at most 20% | loop and model | 16.6% | 7.1% | 32.9% | pending, missed at ff |
| period_spread (own row) | at most 0.5% | loop, transistors | 0.492% | 0.105% | 0.343% | met |
| trim, after the search at 27 C and 1.8 V | at most 0.5% | model with the RTL | 0.200% (code 59) | 0.095% (code 121) | 0.237% (code 11) | met |
| lock_time from en | at most 8 us | model with the RTL | 5.47 us | 7.33 us | 5.49 us | met |
| bandwidth | at most 1000 kHz | model | 262 kHz | 173 kHz | 269 kHz | met |
| phase_margin (own row) | at least 50 deg | model | 72.0 | 75.2 | 75.1 | met |
| overshoot (own row) | at most 10% | model | 0.02% | 0% | 0% | met |
| lock_early (own row) | 0 | model with the RTL | 0 | 0 | 0 | met |
| temp_span | at most 2.5% | refpath, signoff's set | 8.70% | 8.98% | 8.56% | pending, tool: Rn has no TC there |
| temp_span, own check | at most 2.5% | refpath, primary set | 1.18% | 1.16% | 1.00% | met (own check) |
| temp_span_stretch | at most 1.2% | refpath, primary set | 1.18% | 1.16% | 1.00% | within (stretch row, gates nothing; not judged by the own check) |
| supply_shift | at most 1% | refpath, signoff's set | 0.185% | 0.070% | 0.059% | met |
| supply_shift, own check | at most 1% | refpath, primary set | 0.150% | 0.029% | 0.098% | met (own check) |
| trim_code (own row) | 8 to 120 | refpath, signoff's set | 59 | 120 | 11 | met |
| trim_code, primary set | 8 to 120 | refpath, primary set | 59 | 115 | 13 | printed by the own check |
| duty_mismatch, 20 samples at tt | 48% to 52% | divbuf | 49.64% to 50.35% | | | met |
| converter_start, after the bias (own row) | at most 1.0 us | converter | 0 us | 0.175 us | 0.327 us | met |
| ceff_shift over supply | (drawn converter, 0.5%) | converter | 0.120% | 0.184% | 0.170% | printed |
| band_span | at most 2.0 | ring | 1.775 | 1.675 | 1.891 | met |
| band_overlap | at least 10% | ring | 32.4% | 24.9% | 39.7% | met |
| band_target | at least 10% | ring | 17.7% | 14.8% | 13.0% | met |
| narrow_overlap (own row) | at least 4% | ring | 11.5% | 6.8% | 15.1% | met |
| drift_margin (own row) | at least 0 mV | ring | -11.7 mV | -215 mV | +74 mV | pending, missed at tt and ss |
| ring_start, vc = 0 (own row) | at least 10 MHz | ring | 198 MHz | 144 MHz | 269 MHz | met |
| trim_range_low | at most -30% | bias | -31.58% | -31.59% | -31.57% | met |
| trim_range_high | at least 30% | bias | 31.12% | 31.14% | 31.11% | met |
| trim_step | at most 0.5% | bias | 0.494% | 0.495% | 0.494% | met |
| comparator_output (own row) | at most 0.1% | comparator | 0.028% | 0.048% | 0.026% | met |
| logic_bench, logic_cases, logic_reset | 0, at least 6, 0 | logic bench, RTL around the model | 0, 49, 0 | | | met |
| jitter, jitter_period | | | | | | pending, the noise estimate is not built |
| flow_violations, flow_setup, flow_hold | | | | | | pending, the flow script is not built |

The model's drift case (temperature swept over -40 to 125 C at the corner's
supply, locked first at the fast end) shows no band change and no time out
of lock at any corner, with a least margin to the wide thresholds of 252, 60
and 171 mV at tt, ss and ff. The ring runs at 320 MHz with a Kvco of 259,
180 and 252 MHz/V at tt, ss and ff (model fit). The loop's CPU time was
2272 s at tt in the CI run and 2625 s and 1969 s at ss and ff, over
the 30 minutes after which the specification's two-run form should stand.
The lock transient at tt is in `doc/img/lock_transient_tt.png` and the
tuning curves at tt in `doc/img/ring_tuning.png`.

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
and three faults:

| Bench | Kind | What it runs |
|---|---|---|
| ring | deck and post script | frequency against vc in each band over the control window, at vc = 0, and the drift of the lock voltage over temperature and supply |
| bias | deck | reference current at every trim code |
| comparator | deck | output current of the comparator over the control window |
| divbuf | deck | div2, div16 and the buffer into 200 fF, duty at the pin, 20 mismatch samples |
| converter | deck | converter with its non-overlap generator, bias and comparator: start time after the bias, and Ceff over 1.71 to 1.89 V |
| refpath | command | bias, converter and comparator trimmed at 27 C and 1.8 V, then swept over -40 to 125 C and 1.71 to 1.89 V at that code |
| model | command | short block runs at the corner, the fit, and the sampled model with the RTL in Icarus: lock time from en, trim, bandwidth, phase margin, overshoot, lock only inside 0.2%, and the temperature drift case |
| loop | command | the same fit, the trim search on it, then the whole transistor loop from a 10%-off start in manual entry at the trimmed code with the logic in d_cosim, and the comparison with the model |
| logic | command, no corners | cocotb bench of the RTL around the model's tt, ss and ff parameter sets, and the reset test |

| Fault | Patch | Caught by |
|---|---|---|
| logic_lock_count | lock after 16 in-window samples | logic_bench |
| model_cc_area | integrating capacitor at a tenth of its area | phase_margin (model) |
| converter_boost_inputs | start boost's pair inputs swapped, in the schematic and the layout | converter_start |

`signoff/converter.toml` (kind analog) judges the two drawn cells: DRC in the
kit's KLayout deck and in Magic's full rules, LVS with netgen, their
extraction, and the row ceff_supply from the converter bench on that
extraction at every corner. The bias and the comparator enter its bench from
their schematics. Its fault, converter_layout_cascode, wires one finger of the
copy's cascode to the wrong branch and must fail LVS.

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
runs what CI runs: the Python tests, the refpath bench on the primary set
beside `signoff run` on every configuration in `signoff/`, and the list of
open items.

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
logic bench, and `make params` fits the model's parameter sets for the logic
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
| scripts/ | the generator of the bias netlist |
| signoff/ | the two configurations, the locked limits and the list of open items |
| tests/ | Python tests of the measurements, the model and the logic; cases/ holds the inputs they read, faults/ the planted bugs |
| doc/ | design review, design notes and plots |
