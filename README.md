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

RESULTS_TABLE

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
