# Mekref

Mekref is a crystal-less 160 MHz clock generator for the 10 MS/s SAR ADC of a
mixed-signal sensor SoC on SKY130. A frequency-locked loop compares the
current that a switched capacitor draws at the loop's own 10 MHz rate with a
current set by a poly resistor pair, and steers a seven-stage current-starved
ring at 320 MHz until the two are equal. A static divide-by-2 gives the 50%
160 MHz output, and a divide-by-16 gives the 10 MHz clock of the converter and
the logic. A one-point factory trim sets a seven-bit code, and no reference
clock is needed in the field.

```
             +-------------- bias ---------------+
  trim[6:0]->| string DAC -> alpha*Vr  opamp  R  |--iref--+
             |            -> Vr (code 64 tap)     |        |
             +-------------------|----------------+        v
                                 Vr                   comparator --vc--+--> window (clk10, narrow) -> above, below
                                 |                 (Cc, track-hold)    |
  clk10 -> nonoverlap -> ph1,ph2 -> converter --icnv-----^             v
                                   (Cs, Cb, opamp)                    ring 320 MHz <- band[1:0]
                                                                       |
                                  clk10 <- div16 <- 160 MHz <- div2 <--+
                                                       |
                                                    buffer -> clk_out (200 fF)
```

Balance falls at f_ring = 32 alpha / (R Cs), with R = Rp + Rn = 100 kOhm
(res_generic_po and res_xhigh_po, in the ratio that cancels their first-order
temperature coefficients) and an effective Cs of 0.973 pF (cap_mim_m3_1). The
trim code selects a tap of a resistor string, so alpha and the frequency step
by 0.495% per code.

## Results

Every figure below is from the schematic (no layout is drawn yet), taken
from one `signoff run signoff/mekref.toml` of this revision, the run that CI
makes (`make test`). The loop figures are from the whole transistor loop of
bench loop. Rows marked pending are on `signoff/pending`, with the reason.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| lock_typical, hold error (loop) | at most 0.2% | 0.117% | | | met |
| lock, hold error (loop) | at most 0.2% | 0.117% | 0.135% | 0.162% | met |
| start_offset (loop) | at least 10% | 17.5% | 11.9% | 14.1% | met |
| duty at the loaded pin (loop) | 48% to 52% | 49.88% | 49.69% | 49.64% | met |
| power (loop) | at most 1.5 mW | 0.385 mW | | | met |
| period_spread (loop, own row) | at most 0.5% | 0.544% | 0.172% | 0.467% | pending, missed at tt |
| band_span (ring) | at most 2.0 | 1.775 | 1.675 | 1.891 | met |
| band_overlap (ring) | at least 10% | 32.4% | 24.9% | 39.7% | met |
| band_target (ring) | at least 10% | 17.7% | 14.8% | 13.0% | met |
| narrow_overlap (ring, own row) | at least 4% | 11.5% | 6.8% | 15.1% | met |
| drift_margin (ring, own row) | at least 0 mV | -11.7 mV | -215 mV | +74 mV | pending, missed at tt and ss |
| ring_start, vc = 0 (ring, own row) | at least 10 MHz | 198 MHz | 144 MHz | 269 MHz | met |
| trim_range_low (bias) | at most -30% | -31.58% | -31.59% | -31.57% | met |
| trim_range_high (bias) | at least 30% | 31.12% | 31.13% | 31.11% | met |
| trim_step (bias) | at most 0.5% | 0.494% | 0.495% | 0.494% | met |
| comparator_output (comparator, own row) | at most 0.1% | 0.028% | 0.048% | 0.026% | met |
| lock_detect, trim_loop, model_agreement | | | | | pending, the logic and the model are not built |
| trim, lock_time, bandwidth, jitter | | | | | pending, the model is not built |
| jitter_period, temp_span_stretch (stretch rows) | | | | | not measured, their benches are not built; stretch rows gate nothing |
| temp_span, supply_shift | | | | | pending, the refpath bench is not built |
| duty_mismatch | | | | | pending, the divbuf bench is not built |
| logic_bench, logic_cases, logic_reset, flow_* | | | | | pending, the logic is not built |

The ring runs at 320 MHz with a Kvco of 272, 178 and 314 MHz/V at tt, ss
and ff. The loop settles from the preset in 1.8 us at tt, 1.7 us at ss
and 2.5 us at ff (settle_us, the last converter period outside 0.2% of the
final frequency). The lock transient at tt is in `doc/img/lock_transient_tt.png`
and the tuning curves at tt in `doc/img/ring_tuning.png`.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design
machines, together with ngspice and the SKY130 PDK under `$PDK_ROOT`. Only a
run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is on `signoff/pending`, which CI prints after every run.

The specification's limits are locked in `signoff/mekref.limits.toml`, which
`signoff/mekref.toml` includes. That file lists the nine leaf blocks and the
benches:

| Bench | Kind | What it runs |
|---|---|---|
| ring | deck and post script | frequency against vc in each band over the control window, at vc = 0, and the drift of the lock voltage over temperature and supply |
| bias | deck | reference current at every trim code |
| comparator | deck | output current of the comparator over the control window |
| loop | command | the whole transistor loop from a preset vc 18% off, settling and a hold window of ten converter periods |

## Use

Two commands do all the set-up on a fresh machine of this kind (Debian with
ngspice, the SKY130 PDK and `signoff` on the path). The first runs the
typical transistor loop, prints its figures and writes
`doc/img/lock_transient_tt.png`. The second runs what CI runs: the Python
tests, `signoff run` on every configuration in `signoff/`, and the list of
open items.

```
make loop
make test
```

`make test` took 33 minutes of wall time on 8 cores, most of it the three
loop runs (about 30 minutes of CPU each), which signoff runs in parallel.

Both install the Python packages that the project needs with pip: numpy,
scipy, control, matplotlib, pytest, cocotb and gdstk. `make loop CORNER=ss`
runs another corner, `make ring`, `make bias` and `make comparator` run one
bench at `CORNER`, and `make behavioural` closes the loop with behavioural
stand-ins of every block (`BLOCKS=ring,div2` swaps only those).

## Files

| Path | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and mekref.spice, the top netlist with the wires between blocks |
| benches/ | the signoff decks; behavioural/ holds the stand-ins used to close the loop first |
| mekref/ | edge measurements shared by the benches, the ring post script and the loop bench |
| scripts/ | the generator of the bias netlist |
| signoff/ | the configuration, the locked limits and the list of open items |
| tests/ | Python tests of the measurements; cases/ holds the inputs they read |
| doc/ | design review, design notes and plots |
