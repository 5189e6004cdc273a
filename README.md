# VIBSIG

VIBSIG is a second-order, single-bit, continuous-time delta-sigma modulator macro for IHP SG13G2 at 1.2 V. It converts a sensor current of 0 to 2 uA, sunk from the `iin` pin, into a 1 MHz bitstream whose ones density equals `iin / 2 uA`, for 74 dB SNDR in 10 Hz to 3.9 kHz at OSR 128. A PMOS regulated-cascode mirror of the 2 uA reference feeds the current back to `iin`, and its cascode is driven on its gate and on its own n-well by the gain-boost amplifier. A five-bit word trims the mirror ratio by about ±4 %, and a power-down pin turns the macro off.

```
 iref (2 uA sink)   t0..t4                         vcm, bias currents
      |                 |                                 ^
 +----v-----------------v----+                     +------+------+
 | vibsig_dac                |  iout 0 / 2 uA      | vibsig_bias |  beta multiplier, start-up,
 | mirror, trim legs,        |-------+             +-------------+  power-down switches, vcm
 | bulk-driven cascode,      |       |
 | gain-boost amp, steering  |       v  iin (0..2 uA sink, virtual ground)
 +------------^--------------+  +----+-------+  x1  +--------------+  x2  +-------------+  q   +--------+
              | bit, bitb       | vibsig_int1|----->| vibsig_int2  |----->| vibsig_comp |----->| retime |--> bs
              |                 | C1, OTA1   |      | R2, C2 + Rz  |      | StrongARM   |      | flop on|
              |                 +------------+      | Rd <- fb     |      | + SR latch  |      | falling|
              |                                     | replica level|      +-------------+      | edge   |
              +-------------------------------------+--------------+---------------------------+--------+
```

The StrongARM samples `x2` against `vcm` on the rising clock edge and a kit flip-flop retimes the decision on the falling edge, so each feedback pulse is a full period that starts half a period after sampling. The loop filter is `G [k1/(sT)^2 + k2/(sT) + k0]` with `G = 0.04 V`, `k2/k1 = 2.2` and `k0/k1 = 1.1` at typical. The second DAC (`Rd`) is switched between `vcm` and a level set by an rhigh replica of `R2`, so its current follows `1/R2` across the corners. An rhigh resistor from OTA2's virtual ground takes half of that current, which centres `x1` on `vcm` at half scale. [doc/loop.rst](doc/loop.rst) gives the loop values and the ideal-element loop's results.

## Pins

| pin | direction | function |
|---|---|---|
| `vdd`, `vss` | supply | 1.08 to 1.32 V |
| `iin` | analog input | sensor current, 0 to 2 uA sunk from the pin, which sits at `vcm` (0.375 `vdd`) |
| `iref` | analog input | 2 uA reference current sunk from the pin |
| `clk` | digital input | 1 MHz clock |
| `pd` | digital input | power-down, active high, asynchronous. It must be held high until `vdd` is within its range. |
| `t0` to `t4` | digital input | mirror-ratio trim code, binary, 16 is nominal (-4 % to +3.75 % in 0.25 % steps) |
| `bs` | digital output | bitstream, changes on the falling clock edge, 0 in power-down |
| `ready` | digital output | high once the wake-up sequence is complete |

The control logic that sequences the wake-up (reset held for 8 cycles, `ready` after 12) is not built yet. Until it is, `pd` drives the integrators' reset directly, the comparator is clocked whenever the clock gate is open, and `ready` is the inverse of `pd`.

## Results

All figures are schematic: the blocks as hand-written transistor netlists, no
layout drawn or extracted yet. They come from the CI run of `signoff run
signoff/vibsig.toml` on revision 034f772 (tt 1.20 V 27 C, ss 1.08 V -20 C, ff
1.32 V 85 C; 10 fixed-seed mismatch samples where the row asks for them),
whose verdict was SIGNOFF OPEN: every unmet or unbuilt row is in
`signoff/pending`. Worst value over the runs of each row.

| row | limit | schematic | worst at | state |
|---|---|---|---|---|
| DAC output resistance, 0.30 to 0.60 V | at least 1 GOhm | 1.857 GOhm | ss, 1.08 V, 85 C | met |
| P2 source-to-well forward bias | at most 0.3 V | 0.205 V | ff, 1.08 V | met |
| mirror ratio error after trim | at most 0.3 % | 0.137 % | tt, sample 2 | met |
| mirror ratio error before trim, 3 sigma | reported | -0.82 to +0.40 % | tt | stretch |
| ones-density error, 12.5 / 50 / 87.5 % at tt | at most 0.02 | 0.0039 | tt, 87.5 % | met |
| ones-density error, 25 / 50 / 75 % at each corner | at most 0.02 | 0.0039 | tt, 25 and 75 % | met |
| active power at 50 % | at most 80 uW | 52.0 uW | tt | met |
| input-referred noise, band average (.noise estimate) | at most 0.9 pA/rtHz | 1.112 pA/rtHz | ss | unmet |
| wake-up from power-down release | at most 20 us | 62.1 us | ff, 12.5 % | unmet |
| power-down current | at most 200 nA | 109.5 nA | ff, 1.32 V, 85 C | met |
| first integrator phase margin | at least 60 deg | 65.6 deg | ff | met |
| second integrator phase margin | at least 60 deg | 80.9 deg | ff | met |
| gain-boost loop phase margin | at least 45 deg | 57.3 deg | ff | met |
| bias start-up | at most 10 us | 0 us | all | met |
| steering charge per rising step | at most 0.3 fC | 0.220 fC | ss, sample 7 | met (own row) |
| SNDR, -6 dBFS sine, on the model | at least 74 dB | not built | | pending |
| model against transistors, density at 25 % | within 0.01 | not built | | pending |
| control logic rows | | not built | | pending |
| DAC output resistance gain from the bulk drive | at least 1.2 times | not built | | stretch, pending |

The whole modulator held the 256-cycle ones density to within 1/256 of the
input at every corner and level, with `x1` between 0.287 and 0.656 V and `x2`
between 0.321 and 0.728 V. The ideal-element loop gives 81.5 to 85.3 dB SQNR
over the corners and passive crossings (`make loop`; see [doc/loop.rst](doc/loop.rst)).
Run times are in [doc/runtime.rst](doc/runtime.rst).

## Using it

The project needs these tools on the machine: `signoff` (the sign-off command, `signoff help`), ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3.11 with NumPy, and pytest. `signoff` is the project's sign-off. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Run the whole modulator at the typical corner on an input level of your choice (a share of full scale) and print its ones density:

    make modulator LEVEL=0.3

Pass the tests (the command that CI runs): build, pytest, then `signoff run` on each configuration in `signoff/`:

    make ci

`make loop` runs the ideal-element loop at the corners and passive crossings.

## Layout of the project

| folder | contents |
|---|---|
| `spice/` | one hand-written subcircuit per block, and the top level `vibsig.spice` |
| `benches/` | ngspice decks of the sign-off rows and the blocks' own checks |
| `vibsig/` | the loop model and the measurements that the benches' scripts run |
| `signoff/` | the locked limits, the configuration, and the list of open items |
| `tests/` | pytest cases, test decks in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | the design review, design failures, loop values and run times |
