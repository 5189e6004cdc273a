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

RESULTS_TABLE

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
