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
