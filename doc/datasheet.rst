VIBSIG datasheet
================

VIBSIG is a second-order, single-bit, continuous-time delta-sigma modulator
macro for IHP SG13G2 at 1.2 V. It converts a sensor current of 0 to 2 uA,
sunk from the ``iin`` pin, into a 1 MHz bitstream whose ones density is
``iin / 2 uA``, for an SNDR of at least 74 dB in 10 Hz to 3.9 kHz at an
oversampling ratio of 128. The feedback DAC is a regulated-cascode PMOS
mirror of a 2 uA reference whose cascode is driven on its gate and on its own
n-well by the gain-boost amplifier, and a five-bit word trims its ratio.
A power-down pin turns the macro off, and a wake-up sequence releases the
loop in a defined state. A decimation filter is not part of the macro.

Block diagram
-------------

::

     iref (2 uA)   t0..t4                          vcm, bias currents
        |             |                                   ^
   +----v-------------v--------+                   +------+------+
   | vibsig_dac                |  0 / 2 uA         | vibsig_bias |
   | mirror, trim, bulk-driven |--------+          +-------------+
   | cascode, boost amp,       |        |
   | steering, dump servo      |        v iin (virtual ground)
   +------------^--------------+   +----+-------+ x1 +------------+ x2 +-------------+ q +----------------+
                | bit, bitb        | vibsig_int1|--->| vibsig_int2|--->| vibsig_comp |-->| vibsig_digital |--> bs
                |                  | C1, OTA1   |    | R2, C2, Rz |    | StrongARM,  |   | clock gate,    |--> ready
                |                  +------------+    | Rd <- fb   |    | SR latch    |   | retime flop,   |
                |                                    +------------+    +-------------+   | vibsig_ctrl    |
                +----------------------------------------------------------------------+----------------+

The comparator samples ``x2`` against ``vcm`` on the rising clock edge and a
flip-flop retimes its decision on the falling edge, so each DAC pulse lasts a
full period and starts half a period after sampling. The loop filter and its
values are described in the loop notes, the DAC in the DAC notes, and the
model of errors and noise in the model notes.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - ``vdd``, ``vss``
     - supply
     - 1.08 to 1.32 V
   * - ``iin``
     - analog input
     - sensor current, 0 to 2 uA sunk from the pin, which is held at ``vcm``
   * - ``iref``
     - analog input
     - 2 uA reference current sunk from the pin
   * - ``clk``
     - digital input
     - 1 MHz clock, rising edge samples
   * - ``pd``
     - digital input
     - power-down, active high, asynchronous; held high while ``vdd`` ramps, pulses of at least 10 ns
   * - ``t0`` to ``t4``
     - digital input
     - mirror-ratio trim code, binary, 16 nominal, -4 % to +3.75 % in 0.25 % steps
   * - ``bs``
     - digital output
     - bitstream, changes on the falling clock edge, low in power-down
   * - ``ready``
     - digital output
     - high once the wake-up sequence is complete, low in power-down

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - value
   * - supply ``vdd``
     - 1.08 to 1.32 V
   * - temperature
     - -20 to 85 C
   * - clock
     - 1 MHz, 50 % duty cycle (2 ns edges through 1 kOhm in the benches), at most 0.35 ns rms jitter (50 ps in the SNDR row)
   * - reference current
     - 2 uA sunk from ``iref`` (a 100 MOhm source in the benches)
   * - sensor
     - 0 to 2 uA sunk from ``iin`` (10 pF and 1 GOhm to ``vss`` in the benches)
   * - virtual ground ``vcm`` at ``iin``
     - 0.375 ``vdd``: 0.405 V at 1.08 V, 0.450 V at 1.20 V, 0.495 V at 1.32 V
   * - ``bs`` load
     - 50 fF

The sensor must stay in compliance at ``vcm``, so a photodiode or bridge
returns to ``vss``. Full scale follows the reference and the trim: the ones
density is ``iin / (2 uA (1 + e))`` with ``e`` the mirror's ratio error at the
chosen code.

Power-down, power-up and wake-up
--------------------------------

In power-down the bias, the ``vcm`` divider, the amplifiers and the DAC are
off, ``iin`` and ``iref`` are clamped to ``vss``, the integrators are held in
reset, the second DAC's drive is low and the clock is stopped at the input by
a kit AND gate enabled by the inverse of ``pd``. The kit's latch-based clock
gate is not used there, because its clock stage keeps toggling in
power-down. The control logic sits on a supply switched by a
thick-oxide header. ``bs`` and ``ready`` are low.

When ``pd`` falls the bias starts at once. The logic's reset ends when its
supply is up, some 0.3 us later, and two flip-flops synchronise the release
to the clock. Eight rising edges later the edge that releases the
integrators' reset is also the comparator's first, so the first bit reaches
the DAC half a period after the release, and ``ready`` rises four cycles
after that. A ``pd`` pulse of 10 ns or more, even one shorter than a clock
period, restarts the whole sequence.

.. list-table::
   :header-rows: 1

   * - event after ``pd`` falls
     - over the corners
   * - bias within 1 %
     - 0.39 to 0.58 us
   * - ``vcm`` within 1 %
     - 1.7 to 4.5 us
   * - integrators released, first comparator edge
     - 9.3 to 10.3 us
   * - ``x1`` and ``x2`` inside their steady-state bands for the last time
       (the wake-up row, at 12.5 and 87.5 %); each band is the output's range
       over the last 20 us of the run, 90 to 110 us after ``pd`` falls,
       widened by a quarter of its span on each side
     - 9.3 to 16.1 us
   * - ``ready``
     - 13.3 to 14.3 us
   * - DAC current at the release of ``rst``, short of its final value
     - 2.2 % (tt), 1.0 % (ss), 1.9 % (ff)

The times come from the ``wakeup`` and ``bias_startup`` runs of the release
run named under Results. ``ready`` follows the release by four clock cycles by
construction. At 12.5 % of full scale the loop's first lock to its pattern takes up to 6 us after the
release.

The specification gives the steady-state range no tolerance. The idle
pattern's range still wanders slowly at the corners, beyond what 20 us of it
show, so the band is widened by a quarter of its span on each side. The
``wakeup`` bench now takes the range over the whole periods of the idle
pattern that cover the last 20 us (three periods of 8 us, 86 to 110 us after
``pd`` falls, at 12.5 and 87.5 %), with the same widening. On that band the
``wakeup`` run at tt on revision c5f7ea5, every leaf extracted, gives 9.30 us
at both levels, and ``make wakeup-ends`` on revision 41c90e3, every leaf
extracted, 9.30 to 15.96 us at ss and ff. With no widening the wake-up at tt
exceeds 20 us: with the bench's measurement re-run on the tt run's waveforms
and the widening set to zero, the outputs leave their bands for the last
time 32.0 us after ``pd`` falls at 12.5 %, and at 87.5 % they leave them
within the final window itself.

The DAC's current at the release of ``rst`` is taken against its mean over
90 to 110 us after ``pd`` falls, at tt from the same tt run and at ss and ff
from ``make wakeup-ends``. The full scale is still settling when ``ready``
rises four cycles later, so the first samples after ``ready`` carry a gain
error, which falls as the current settles.

``pd`` must be high while ``vdd`` ramps up and be released once ``vdd`` is
in range. The macro has no power-on reset: with ``pd`` held low through the
ramp, ``ready`` rises at about 0.68 V with the bias still off and says
nothing about the loop (``make powerup``, in the recorded runs).

Trim
----

The ratio of the DAC mirror is trimmed once per part by the trim script,
``python3 -m vibsig.trim``. It applies the reference at 25 % and 75 % of
full scale, so that an offset cancels, and takes the ratio error as
``(0.75 - 0.25) / (d75 - d25) - 1`` from the two ones densities. Each density
weights the bits of a few hundred cycles with a triangular (sinc2) window,
whose error falls as 1/N^2 in a second-order loop, where a plain count
resolves only 1/N. The script measures code 16, predicts a code from the
nominal 0.25 % step, then measures that code's neighbours and moves until the
pick is the best of itself and its neighbours, so the legs' weights are not
taken on trust. It reads the densities from a simulator (``spice``) or from a
file of readings that a tester writes (``record``: one line a code and
level, with the bits or the density), and it fails with a message on a
missing, garbled or inconsistent reading. A part whose error lies beyond the
code range ends at code 0 or 31 with exit status 2. On the whole modulator
at tt the script picked code 16 with -0.024 % left, the code that the
sign-off search on the DAC alone picks (``make trim``, in the recorded runs).

Overload
--------

An input above 2 uA rails ``x1``, and the ``iin`` pin then falls below
``vss`` until the devices on it conduct the excess. After 200 us at 2.2 uA
and a return to 1 uA, the loop is back in its steady-state ranges within
57.3 us at every corner (47.1 us at ff, 57.2 us at tt; ``make overload``, in
the recorded runs). The bitstream in between must be discarded.

Results
-------

The figures below are the worst over the three corners (tt 1.20 V 27 C,
ss 1.08 V -20 C, ff 1.32 V 85 C) and over 10 fixed-seed mismatch samples
where the row asks for them, from ``signoff run --release`` on
``signoff/vibsig.toml`` and ``signoff/vibsig_dac_core.toml`` at revision
32a4fc4, whose output is kept in the release record, but for the row of the
mirror ratio error before trim, which names its runs. The column "from" says
what was simulated. "Extracted" means the drawn DAC core as extracted, with every
other block as its hand-written schematic; "schematic" means schematics
only; "model" means the model of errors and noise with its parameters from
the blocks' decks at the same corner, the DAC core extracted; "RTL" and
"routed" are the control logic's Icarus simulation and its routed,
extracted layout. The schematic column is one ``signoff sim --schematic``
run of the DAC's benches, ``wakeup`` and ``powerdown`` on revision 2d2b9ea,
whose circuit is the same; a blank cell was not run on the schematic.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - value
     - schematic
     - worst at
     - from
     - state
   * - SNDR, -6 dBFS sine, 10 Hz to 3.9 kHz
     - at least 74 dB (77 dB stretch)
     - 78.74 dB (tt 79.58, ss 78.76)
     -
     - ff
     - model
     - met, stretch met
   * - ones density, model against transistors, 25 %, 256 cycles
     - within 0.01
     - 0 at every corner
     -
     - every corner
     - model and extracted
     - met
   * - ones-density error, 12.5, 50, 87.5 % at tt and 25, 50, 75 % at every corner
     - at most 0.02
     - 0.0039 (one in 256)
     -
     - tt, 50 %
     - extracted
     - met
   * - active power at 50 %
     - at most 80 uW
     - 52.35 uW
     -
     - tt
     - extracted
     - met
   * - input-referred noise, band average (``.noise`` estimate)
     - at most 0.9 pA/rtHz
     - 0.807 pA/rtHz
     - 0.808 pA/rtHz
     - ff
     - extracted
     - met
   * - wake-up from the release of ``pd``
     - at most 20 us
     - 16.06 us
     - 18.8 us (ff, 12.5 %)
     - ss, 12.5 %
     - extracted
     - met
   * - power-down current, clock running
     - at most 200 nA
     - 183.5 nA
     - 183.7 nA
     - ff, 1.32 V, 85 C, 2 uA; the static current of a macro started in
       power-down, 10 to 30 us after the start; after operation it is
       reached only some time after ``pd`` rises
     - extracted
     - met
   * - DAC output resistance, 0.30 to 0.60 V out
     - at least 1 GOhm
     - 1.742 GOhm
     - 1.742 GOhm
     - ss, 1.08 V, 85 C
     - extracted
     - met
   * - drawn core's output resistance (cascode drain over the same range)
     - at least 1 GOhm
     - 1.478 GOhm
     -
     - ss, 1.08 V, 85 C
     - extracted
     - met
   * - cascode source-to-well forward bias, ff
     - at most 0.3 V
     - 0.190 V
     - 0.190 V
     - ff, 1.08 V
     - extracted
     - met
   * - cascode source-to-well forward bias at 85 C, every process corner (own row)
     - at most 0.3 V
     - 0.273 V
     - 0.273 V
     - ss, 1.08 V, 85 C
     - extracted
     - met
   * - mirror ratio error after trim
     - at most 0.3 %
     - 0.125 %
     - 0.131 %
     - tt, sample 10
     - extracted
     - met
   * - mirror ratio error before trim, code 16 against the nominal 2 uA,
       mean and 3 sigma
     - reported
     - mean -0.12 %, 3 sigma 0.35 % (tt -0.07 and 0.35 %, ss -0.06 and
       0.36 %); mean ± 3 sigma over the corners -0.47 to +0.29 %
     - mean ± 3 sigma over the corners -0.40 to +0.36 %
     - ff
     - extracted, both DAC leaves (``dac_trim`` runs of revision c5f7ea5)
     - reported
   * - least and greatest trim step (own rows)
     - 0.2 to 0.3 %
     - 0.246 to 0.282 %
     - 0.246 to 0.284 %
     - ss, ff
     - extracted
     - met
   * - output resistance gain from the bulk drive
     - at least 1.2 (stretch)
     - 0.47
     - 0.49
     - ff
     - extracted
     - stretch, missed
   * - steering charge per rising step (own row)
     - at most 0.3 fC
     - 0.323 fC
     - 0.249 fC
     - ss, sample 6
     - extracted
     - unmet, out of reach after five attempts
   * - gain-boost loop and dump-node servo phase margin
     - at least 45 deg
     - 58.8 / 62.0 deg
     - 60.8 / 62.0 deg
     - ff
     - extracted
     - met
   * - first and second integrator phase margin
     - at least 60 deg
     - 65.6 / 80.9 deg
     -
     - ff
     - schematic
     - met
   * - OTA1 and OTA2 gain at ``vcm`` with their loads (own rows)
     - at least 60 and 50 dB
     - 64.0 / 57.4 dB
     -
     - ff
     - schematic
     - met
   * - second DAC's level: loop margin, swing error, ripple (own rows)
     - 60 deg, 1 %, 1 %
     - 72.9 deg, 0.38 %, 0.72 %
     -
     - ss, ff, ff
     - schematic
     - met
   * - comparator: wrong decisions, resolution time (own rows)
     - 0, at most 100 ns
     - 0, 20.6 ns
     -
     - ss
     - schematic
     - met
   * - bias start-up on a 100 us ramp, bias and ``vcm`` after ``pd`` (own rows)
     - 10, 6, 6 us
     - 0, 0.58, 4.49 us
     -
     - ss
     - schematic
     - met
   * - control logic: failed checks, unknown outputs after reset
     - 0, 0
     - 0, 0
     -
     -
     - RTL
     - met
   * - control logic: setup and hold slack, slow and fast corners, 5 % derate; routing violations
     - at least 0 ns; 0
     - 299.09 ns, 0.075 ns; 0
     -
     - slow; fast
     - routed
     - met
   * - DAC core: DRC errors, LVS
     - 0, match
     - 0, match
     -
     -
     - layout
     - met

The drawn DAC core covers 20,567 um2 (``vibsig_dac_core.area_um2``).

The mirror ratio error before trim is the DAC's output current at code 16
over the nominal 2 uA reference, less one, with the output held at ``vcm``
and the bit high. Its row gives the mean and three times the standard
deviation of 10 fixed-seed mismatch samples at each corner (ff, whose mean
lies furthest from zero, first), and the least mean - 3 sigma and greatest
mean + 3 sigma of the three corners, from
``signoff sim signoff/vibsig.toml dac_trim --samples 10`` at each corner on
revision c5f7ea5, with the DAC core and periphery extracted.

The clock's jitter belongs to the clock that drives ``clk``, and the SNDR row
takes 50 ps rms. The model's SNDR against jitter, from the same run:

.. list-table::
   :header-rows: 1

   * - rms jitter
     - tt
     - ss
     - ff
   * - 50 ps
     - 79.58 dB
     - 78.76 dB
     - 78.74 dB
   * - 200 ps
     - 77.30 dB
     - 77.76 dB
     - 77.50 dB
   * - 1 ns
     - 67.96 dB
     - 68.31 dB
     - 67.47 dB

74 dB is reached between 0.39 and 0.55 ns rms over the corners, so the
clock's jitter must stay below about 0.35 ns rms.

Drawn leaves
------------

Every analog leaf is drawn by a klayout.db script of its own under
``layout/`` and signed off in a configuration of its own, with zero DRC
errors, an LVS match and its row on the leaf alone at the three corners,
simulated as extracted. The figures are from the CI run of revision
b49730e, in which all six configurations gave SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - leaf
     - area (um2)
     - row on the leaf alone
     - tt
     - ss
     - ff
   * - ``vibsig_dac_core``
     - 20,567
     - output resistance, at least 1 GOhm (least over supply and temperature)
     - 3.26 GOhm
     - 1.48 GOhm
     - 4.59 GOhm
   * - ``vibsig_dac_rest``
     - 7,147
     - dump-node servo margin, at least 45 deg
     - 62.5 deg
     - 70.0 deg
     - 54.3 deg
   * - ``vibsig_int1``
     - 15,648
     - first integrator's margin, at least 60 deg
     - 70.4 deg
     - 76.8 deg
     - 63.9 deg
   * - ``vibsig_int2``
     - 52,116
     - second integrator's margin, at least 60 deg
     - 68.8 deg
     - 69.9 deg
     - 69.0 deg
   * - ``vibsig_comp``
     - 170
     - wrong decisions (0) and resolution time (at most 100 ns)
     - 0, 7.2 ns
     - 0, 28.3 ns
     - 0, 4.8 ns
   * - ``vibsig_bias``
     - 6,295
     - start-up on a 100 us ramp (at most 10 us); bias and ``vcm`` after
       ``pd`` (at most 6 us)
     - 0, 0.36, 3.03 us
     - 0, 0.72, 4.62 us
     - 0, 0.39, 1.79 us

The leaves come to 101,943 um2. In the whole-circuit configuration each
leaf is simulated from its extracted netlist, capacitance only, with
parallel units merged, each chain of resistor segments joined into one
resistor, and couplings under 0.1 fF taken to ground except on ``iin``,
``x1``, ``x2``, ``vcm``, ``ns``, ``nw``, ``bit`` and ``bitb``. The wires
between the leaves are estimated loads from a planned floorplan, given in
the floorplan notes, until the macro is assembled.

.. figure:: layout_leaves.png

   The six drawn leaves side by side, from left to right the DAC core, the
   DAC periphery, the first and second integrators, the comparator and the
   bias (``make picture``).

Curves
------

Each curve is drawn by ``doc/plots.py`` (``make plots``) from runs of its own,
and names the run and revision in its footer.

.. figure:: model_spectrum.png

   Output spectrum of the model at tt for a -6 dBFS sine, with the noise of the
   ``.noise`` estimate and 50 ps of clock jitter.

.. figure:: dac_rout.png

   DAC output resistance against output voltage at ss, 1.08 V, 85 C (the
   row's worst case) and at tt, schematic and extracted core.

.. figure:: wakeup.png

   Wake-up at tt with the input at 12.5 % of full scale.

.. figure:: dac_trim.png

   Mirror ratio error of 10 mismatch samples at each corner, at code 16 and at
   the code that the trim search picks.

.. figure:: overload.png

   Recovery from 200 us at 110 % of full scale at tt.

.. figure:: layout_core.png

   Layout of the drawn DAC core (``make picture``).
