Model of errors and noise
=========================

The model is ``vibsig/model.py``. It is the ideal-element loop of the loop
page with the errors of the blocks added, stepped exactly over each half
clock period, and it carries the sign-off row ``sndr``. With ``v1 = x1 -
vcm``, ``w = x2 - vcm`` and the amplifiers' gains ``A1`` and ``A2``::

    C1' dv1/dt = -(Idac bit - Iin - n - Gs vcm + (Gs + bit Go) v1/A1)
    C1'        = C1 (1 + 1/A1) + Cs/A1
    i20        = v1/R2 + (d - vcm)/Rd - Ic
    w          = -k (Rz i20 + vc),        k = 1 / (1 + (1 + Rz Gsum)/A2)
    C2 dvc/dt  = i20 + w Gsum/A2,         Gsum = 1/R2 + 1/Rd + 1/Rc

``Gs`` and ``Cs`` are the sensor's 1 GOhm and 10 pF (with the pin's wire),
``Go`` the DAC's output conductance, ``Idac`` its full-scale current after
trim, ``d`` the second DAC's node and ``Ic = vcm/Rc`` the centring current.
The equations are linear between clock edges, so each half period is one
exact update of the state by a matrix exponential. Finite gain makes both
integrators leaky. Through ``Gs`` and ``Go`` the first one leaks at well
under a hertz, while the second leaks at ``Gsum/(A2 C2)``, about 350 Hz at
50 dB of gain, which moves one zero of the noise transfer off DC.

The edges add the rest:

* The comparator decides ``bit = 1`` when ``vcm - x2`` exceeds its offset.
  A decision whose regeneration time ``t0 - tau ln|overdrive|`` passes the
  half period before the retiming edge is taken as a coin toss from the
  seeded generator.
* Each rising step of ``bit`` adds the steering charge to the first
  integrator.
* The clock's jitter moves each DAC edge by a Gaussian time ``dt``, which
  adds ``(b_old - b_new) dt`` to the state, ``b`` being the inputs of the
  two half periods on either side of the edge. Sampling jitter is left out,
  because an error at the quantizer is shaped with the quantization noise.
* ``x1`` and ``x2`` are held inside their amplifiers' output ranges.

The noise current ``n`` is drawn from fixed seeds with the density of the
``noise`` deck, which is a ``.noise`` estimate. The deck is run twice, with
the DAC switched to the input and with it switched to its dump node. The
difference is the DAC's share, and it enters only while ``bit`` is high.
The density is interpolated on log axes and held flat beyond the deck's
5 Hz to 10 kHz. Above the band only its in-band part reaches the SNDR.

With every block ideal and ``Gs`` removed, the model gives the ideal-element
loop's bitstream exactly, which a test checks.

Parameters
----------

The ``model`` bench (``benches/model.py``) is one command of the sign-off
configuration. At the corner being checked it runs the blocks' own decks
through signoff's header and netlist (``vibsig/fit.py``), with the DAC core
as extracted, fits the parameters, and then runs the model over 65536
counted cycles of a -6 dBFS sine in bin 67.

.. list-table::
   :header-rows: 1

   * - parameter
     - block deck
     - taken as
   * - ``A1``, range of ``x1``
     - ``int1_loop``
     - incremental gain at ``vcm`` from the DC sweep, and the span over which the gain stays within 20 dB of it
   * - ``A2``, range of ``x2``
     - ``int2_loop``
     - the same
   * - ratio error after trim
     - ``dac_trim``
     - error at the code that the 32-code search picks
   * - ``Go``
     - ``dac_rout``
     - small-signal output conductance with the output at ``vcm``
   * - steering charge
     - ``dac_steer``
     - signed charge of the one of the 10 mismatch samples (seeds 1 to 10, as the row runs them) with the largest magnitude
   * - noise density, DAC share
     - ``noise``
     - the deck with the DAC on, and again with it off
   * - comparator offset, ``tau``, ``t0``
     - ``comp_check``
     - trip point, and the fit of the regeneration time against the overdrive
   * - second DAC's level error
     - ``int2_level``
     - ``level_swing_error_pct``
   * - clock jitter
     - none
     - 50 ps rms, an input (the clock is the bench's)

The passive values are those of the loop page at the corner's resistor and
capacitor cases, temperature and supply, as the ideal-element loop takes
them.

Results
-------

From the release run named in the datasheet's results (``signoff run``, the
DAC core extracted). SNDR is over 10 Hz to 3.9 kHz for a -6 dBFS sine in
bin 67 of 65536 counted cycles, with a Blackman-Harris window. "Noiseless"
drops the noise and the jitter.

.. list-table::
   :header-rows: 1

   * - corner
     - SNDR
     - noiseless
     - SNDR at 200 ps jitter
     - SNDR at 1 ns jitter
     - OTA1 / OTA2 gain
     - steering charge
     - noise, DAC share
   * - tt, 1.20 V, 27 C
     - 79.58 dB
     - 83.42 dB
     - 77.30 dB
     - 67.96 dB
     - 69.7 / 58.0 dB
     - -0.152 fC (sample 6)
     - 0.721, 0.715 pA/rtHz
   * - ss, 1.08 V, -20 C
     - 78.76 dB
     - 80.88 dB
     - 77.76 dB
     - 68.31 dB
     - 72.1 / 58.5 dB
     - -0.323 fC (sample 6)
     - 0.654, 0.647 pA/rtHz
   * - ff, 1.32 V, 85 C
     - 78.74 dB
     - 84.65 dB
     - 77.50 dB
     - 67.47 dB
     - 64.0 / 57.4 dB
     - +0.164 fC (sample 2)
     - 0.807, 0.802 pA/rtHz

The ``sndr`` row (74 dB) and its stretch row (77 dB) are met at every corner.
The noise sets the SNDR: with the DAC's share entering only while ``bit`` is
high, the noise costs 2 to 6 dB against the noiseless loop. The clock's
jitter is an input, 50 ps rms in the row. At 200 ps the SNDR falls by 1 to
2.3 dB, and at 1 ns it falls below 74 dB at every corner. Taking the
jitter's share as growing with its square, the two points put 74 dB between
0.39 and 0.55 ns rms over the corners, so the clock's jitter must stay below
about 0.35 ns rms.

Agreement with the transistor loop
----------------------------------

The model without noise and jitter was run on the stimulus of the
transistor loop's ``make sine`` bench (bin 11 of 8192 counted cycles) at 24
evenly spaced phases of the sine, in the same CI run. A short noiseless
run's in-band error depends on the loop's exact path, so a single run
scatters by several decibels, and a change of a thousandth of a
femtocoulomb in the steering charge moved one run by 3.5 dB. The model's
figure is therefore the power mean over the phases, printed as
``sndr_sine_bench_db`` with its least and greatest run. The transistor
figures are the single runs of the loop notes, on the same circuit.

.. list-table::
   :header-rows: 1

   * - corner
     - transistor loop (``make sine``)
     - model, noiseless, power mean
     - model, least to greatest run
     - difference of the means
   * - tt, 1.20 V, 27 C
     - 84.5 dB
     - 83.10 dB
     - 79.68 to 86.34 dB
     - 1.4 dB
   * - ff, 1.32 V, 85 C
     - 83.6 dB
     - 83.18 dB
     - 79.47 to 88.45 dB
     - 0.4 dB

Both lie within the 3 dB that the model is held to, and each transistor run
lies inside the model's spread of single runs.

``model_match`` runs the ``modulator`` deck at 25 % of full scale and the
model with the same corner's parameters, noiseless, over the same 256
counted cycles from the release of ``rst``. Both gave 64 ones in 256 at every
corner, a density difference of 0 against the 0.01 of the
``model_agreement`` row.

Planted fault
-------------

``tests/faults/servo_inputs_swapped.patch`` swaps the gates of the dump-node
servo's input pair, a wiring slip that turns its feedback positive. The
``dac_steer`` samples then read 1.0 to 1.2 pC per rising step where the servo
keeps it below 0.33 fC, and the model's SNDR falls to 23 to 25 dB, so the
``sndr`` row fails at every corner (the planted-fault run of the release run
named in the datasheet).
