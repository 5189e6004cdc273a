Recorded runs
=============

These runs are too long for CI or lie outside its three corners. Each is a
``make`` target that runs ``signoff sim`` on ``benches/records.toml``, which
adds its benches and corners to ``signoff/vibsig.toml``. The DAC core is
simulated as extracted in every run below, the other leaves as extracted
where a section says so, and each section names the revision that its runs
used.

Crossings
---------

``make crossings`` runs each block's shortest bench at slow and cold, at fast
and hot at 1.08 V, and with the passives against the transistors (resistor
and capacitor worst case with fast MOS, best case with slow MOS), on
revision 238a7d9, before the first integrator's reset switch was widened.
Every row that the CI corners hold was met at these four cases too.

.. list-table::
   :header-rows: 1

   * - bench, figure
     - ss, 1.08 V, -20 C
     - ff, 1.08 V, 85 C
     - ff MOS, 1.32 V, 85 C, passives worst
     - ss MOS, 1.08 V, -20 C, passives best
   * - ``dac_rout``, least over 0.30 to 0.60 V at 85 C and 1.08 V
     - 1.742 GOhm
     - 3.424 GOhm
     - 3.17 GOhm
     - 2.521 GOhm
   * - ``dac_rout``, source-to-well forward bias at 85 C
     - 0.273 V
     - 0.190 V
     - 0.191 V
     - 0.273 V
   * - ``dac_loop``, boost / servo margin
     - 95.9 / 76.6 deg
     - 58.7 / 62.1 deg
     - 82.6 / 70.2 deg
     - 76.7 / 67.1 deg
   * - ``int1_loop``, margin / gain
     - 78.9 deg / 72.1 dB
     - 65.3 deg / 62.5 dB
     - 73.1 deg / 67.5 dB
     - 70.4 deg / 69.6 dB
   * - ``int2_loop``, margin / gain
     - 84.5 deg / 58.5 dB
     - 80.8 deg / 56.3 dB
     - 82.9 deg / 57.4 dB
     - 81.8 deg / 58.5 dB
   * - ``comp_check``, resolution time, wrong decisions
     - 20.6 ns, 0
     - 5.4 ns, 0
     - 3.9 ns, 0
     - 21.4 ns, 0
   * - ``bias_startup``, bias / ``vcm`` within 1 %
     - 0.58 / 4.49 us
     - 0.34 / 1.74 us
     - 0.46 / 3.52 us
     - 0.62 / 2.21 us

At -20 C the cascode's source-to-well forward bias reaches 0.351 V, which the
``dac_rout`` run reports because the crossings run every row at every case.
The specification bounds it at hot and fast only, and the project's own row
at 85 C, because cold its junction carries femtoamperes.

Sine
----

``make sine`` at tt and ff is recorded with the loop's values, in the loop
notes under "Transistor loop".

Power-up
--------

``make powerup`` ramps ``vdd`` from zero at ss, 1.08 V and -20 C, with the
control logic as its RTL co-simulated and the input at 50 % of full scale,
on revision 2d2b9ea. ``pd`` is high through the ramp and
released 10 us after the supply's end, or held low throughout. Times are
counted from the release of ``pd``, or, with ``pd`` held low, from the
supply reaching 95 % of its value (at 95 us). ``t_wake`` is the time until
the integrators' reset is released and ``x1`` and ``x2`` stay within the
band of their last 60 us.

.. list-table::
   :header-rows: 1

   * - ramp, ``pd``
     - ``rst`` released
     - ``t_wake``
     - ``ready`` rises
     - ``ready`` before its count
   * - 100 us, high then released
     - 9.5 us
     - 9.5 us
     - 13.5 us
     - no
   * - 1 ms, high then released
     - 9.5 us
     - 9.5 us
     - 13.5 us
     - no
   * - 100 us, held low
     - 50.9 us before
     - 24.5 us
     - 32.5 us before
     - yes

With ``pd`` high through the ramp the wake-up is the same as from power-down.
With ``pd`` held low the flops leave reset as soon as they work: ``rst``
fell at 44 us with ``vdd`` at 0.48 V, ``ready`` rose at 62.5 us with ``vdd``
at 0.68 V and the bias mirror's current at 0.35 nA of its 0.70 uA, and the
integrators ran into their rails while the supply climbed. The loop settled
24.5 us after the supply was in range. On that path ``ready`` says nothing;
the pin table asks for ``pd`` high until ``vdd`` is in range.

Judged over the last 40 us, a 100 us case read as not settled: ``x1``
spanned 0.382 to 0.447 V over the last 20 us, from which the band is taken,
but reached 0.327 V in the 20 us before, because the loop's pattern at 50 %
of full scale does not run through its whole swing in 20 us. The runs are
therefore judged over the last 60 us (``--window 60e-6``). With the deck's
junction gmin at the default 1 pS the ``pd``-low run stopped at 73.9 us
with "timestep too small" at the DAC's PNP; the deck sets 10 pS. With the
first integrator's narrower reset switch and the default gmin the same run
gave 42.5 us, and ``ready`` rose at the same 62.5 us.

Mismatch of the whole modulator
-------------------------------

``make mismatch`` runs ``benches/mismatch.py`` on 10 fixed-seed mismatch
samples at tt and at ss, at 25 % of full scale. Each sample first runs the
trim search of ``dac_trim`` and then the ``modulator`` deck at the code that
the search picked, with the logic co-simulated, and the ones density is
counted over 256 cycles from 30.5 us. The tt samples were run on revision
238a7d9 with the deck's node shunt at 1 TOhm. At ss three samples (4, 9 and
10) stopped there in the deck's initial operating point ("timestep too
small" at the off mirror's nodes), so the shunt became 100 GOhm, with which
all ten ss samples ran, again on the circuit of revision 238a7d9. Since then
only the first integrator's reset switch has changed, which acts in reset,
before the counted cycles.

Every sample held the density to 64 ones in 256 cycles (error 0).

.. list-table::
   :header-rows: 1

   * - corner, sample
     - code
     - ratio error at that code
     - ``x1`` range
     - ``x2`` range
   * - tt, 1.20 V, 27 C, 1
     - 16
     - 0.040 %
     - 0.339 to 0.512 V
     - 0.400 to 0.579 V
   * - tt, 1.20 V, 27 C, 2
     - 16
     - 0.103 %
     - 0.313 to 0.490 V
     - 0.376 to 0.561 V
   * - tt, 1.20 V, 27 C, 3
     - 16
     - 0.066 %
     - 0.340 to 0.503 V
     - 0.417 to 0.599 V
   * - tt, 1.20 V, 27 C, 4
     - 17
     - 0.103 %
     - 0.308 to 0.474 V
     - 0.381 to 0.565 V
   * - tt, 1.20 V, 27 C, 5
     - 16
     - 0.076 %
     - 0.333 to 0.498 V
     - 0.415 to 0.597 V
   * - tt, 1.20 V, 27 C, 6
     - 16
     - 0.029 %
     - 0.331 to 0.494 V
     - 0.380 to 0.561 V
   * - tt, 1.20 V, 27 C, 7
     - 16
     - 0.059 %
     - 0.315 to 0.479 V
     - 0.394 to 0.572 V
   * - tt, 1.20 V, 27 C, 8
     - 16
     - 0.091 %
     - 0.305 to 0.497 V
     - 0.375 to 0.569 V
   * - tt, 1.20 V, 27 C, 9
     - 17
     - 0.066 %
     - 0.328 to 0.492 V
     - 0.368 to 0.549 V
   * - tt, 1.20 V, 27 C, 10
     - 17
     - 0.125 %
     - 0.337 to 0.473 V
     - 0.407 to 0.575 V
   * - ss, 1.08 V, -20 C, 1
     - 16
     - 0.057 %
     - 0.310 to 0.468 V
     - 0.376 to 0.488 V
   * - ss, 1.08 V, -20 C, 2
     - 16
     - 0.097 %
     - 0.283 to 0.445 V
     - 0.352 to 0.468 V
   * - ss, 1.08 V, -20 C, 3
     - 16
     - 0.077 %
     - 0.311 to 0.459 V
     - 0.392 to 0.507 V
   * - ss, 1.08 V, -20 C, 4
     - 17
     - 0.117 %
     - 0.283 to 0.435 V
     - 0.356 to 0.469 V
   * - ss, 1.08 V, -20 C, 5
     - 16
     - 0.080 %
     - 0.305 to 0.453 V
     - 0.391 to 0.504 V
   * - ss, 1.08 V, -20 C, 6
     - 16
     - 0.010 %
     - 0.303 to 0.453 V
     - 0.355 to 0.468 V
   * - ss, 1.08 V, -20 C, 7
     - 16
     - 0.075 %
     - 0.286 to 0.439 V
     - 0.368 to 0.481 V
   * - ss, 1.08 V, -20 C, 8
     - 16
     - 0.080 %
     - 0.278 to 0.430 V
     - 0.361 to 0.475 V
   * - ss, 1.08 V, -20 C, 9
     - 17
     - 0.065 %
     - 0.301 to 0.423 V
     - 0.350 to 0.457 V
   * - ss, 1.08 V, -20 C, 10
     - 17
     - 0.119 %
     - 0.283 to 0.459 V
     - 0.371 to 0.494 V


Overload recovery
-----------------

``make overload CORNER=...`` holds the input at 1 uA, steps it to 2.2 uA
(110 % of full scale) at 30 us with 200 ns edges for 200 us, and returns it to
1 uA. ``vibsig/overload.py`` takes the recovery from the input's return until
``x1`` and ``x2`` are back inside the band that each keeps over the last
40 us of an 80 us final window, and stay there, with the ones density over
that window within 0.05 of the input. The runs used the circuit of revision
7c8188b with ``benches/overload.sp`` as committed in revision 385b457, one
run per corner.

.. list-table::
   :header-rows: 1

   * - corner
     - recovery
     - ``x1`` back / ``x2`` back
     - ``x1`` during the overload
     - ``iin`` during the overload
   * - tt, 1.20 V, 27 C
     - 57.2 us
     - 57.2 / 48.8 us
     - 0.515 to 1.193 V
     - 0.450 down to -0.179 V
   * - ss, 1.08 V, -20 C
     - 57.3 us
     - 57.3 / 53.1 us
     - 0.412 to 1.074 V
     - 0.408 down to -0.266 V
   * - ff, 1.32 V, 85 C
     - 47.1 us
     - 47.1 / 44.4 us
     - 0.442 to 1.311 V
     - 0.497 down to -0.082 V

While the input is above full scale ``x1`` rails and the pin falls below
``vss`` until the devices on it conduct the excess. At tt the pin takes about
16 us to climb back to ``vcm`` after the return, ``x1`` about 15 us to slew off
its rail, and the loop then locks again. The figure holds for a return to
half scale after an overload long enough for the pin to reach its lowest
level, which is the longest case in the overload's length (a tt run of 80 us
at 2.2 uA gave 31.0 us). A return close to full scale will take longer,
because ``x1`` leaves its rail at (2 uA - Iin)/C1, and was not run.

Trim on the whole modulator
---------------------------

``make trim`` runs the trim script (``python3 -m vibsig.trim spice``) on the
whole modulator at tt, 1.20 V and 27 C, without mismatch, beside the
sign-off trim search ``dac_trim`` at the same corner, on revision 385b457.
Each code is one transient (``benches/trim.sp``): 256 counted cycles at 25 %
of full scale from 30.5 us, a step to 75 %, 20 cycles dropped, and 256
counted cycles at 75 %.

.. list-table::
   :header-rows: 1

   * - code
     - density at 25 %
     - density at 75 %
     - ratio error, trim script
     - ratio error, ``dac_trim`` (DC)
   * - 15
     - 0.250969
     - 0.752301
     - -0.266 %
     - -0.272 %
   * - 16
     - 0.250242
     - 0.750363
     - -0.024 %
     - -0.016 %
   * - 17
     - 0.249697
     - 0.748425
     - +0.255 %
     - +0.237 %

The script predicted code 16 from its first reading and kept it after
measuring both neighbours, the code that ``dac_trim`` picks. The three
transients took 1950 s of CPU time, about 1.1 CPU-seconds per simulated
microsecond. The two methods agree to 0.02 %, which is within what the
window resolves in 256 cycles on the model (about 0.04 % in gain), so this
run says nothing about a dynamic part of the gain error.

Wake-up at the ends of the range
--------------------------------

``make wakeup-ends`` runs the ``wakeup`` deck at 5 and 95 % of full scale
with a 120 us final window, and at the row's 12.5 and 87.5 % with the CI
bench's 40 us, at ss and ff, on revision 41c90e3 with every leaf extracted.
The steady-state band spans whole periods of the idle pattern (q clock
cycles at a density p/q), as many as cover the last half of the final
window: 24 us at 12.5 and 87.5 %, 60 us at 5 and 95 %.

.. list-table::
   :header-rows: 1

   * - level
     - ss, 1.08 V, -20 C (us)
     - ff, 1.32 V, 85 C (us)
   * - 5 %
     - not settled
     - 36.8 (``x2``)
   * - 12.5 %
     - 15.96 (``x1``)
     - 9.30 (``rst``)
   * - 87.5 %
     - 10.30 (``rst``)
     - 9.30 (``rst``)
   * - 95 %
     - 10.30 (``rst``)
     - 9.30 (``rst``)

The bias settles within 0.87 us, and the DAC's current is 1.0 % (ss) and
1.9 % (ff) short of its final value when ``rst`` is released.

At 5 % the idle pattern does not repeat. The two ones in each 40 cycles sit
12 and 28 cycles apart, then 13 and 27, then 14 and 26, so the range of
``x2`` keeps moving over longer than the run. A density slightly off 1/20,
from the mirror's ratio error at code 16, would explain the drift; that
cause was not checked. No band of whole
periods then holds the pattern: at ss the final window itself leaves the
band, and at ff ``x2`` left a band from the last 60 us at 36.8 us. The
wake-up at 5 % is therefore not given as a figure. At 95 % the same drift is
slow enough that the band holds everything after the release.
