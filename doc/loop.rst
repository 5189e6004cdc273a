Loop
====

The loop model is ``vibsig/loop.py``. It steps the ideal-element loop exactly
between clock edges: ideal integrators, a sign quantizer that samples ``x2``
on the rising edge, and a retimed bit that drives both DACs as a full-period
pulse starting half a period later.

Equations
---------

With ``vcm`` = 0.375 ``vdd``, ``Idac = Ifs bit`` and ``Ifs`` = 2 uA::

    x1 - vcm = -(1/C1) integral(Idac - Iin)
    i2       = (x1 - vcm)/R2 + (d - vcm)/Rd - Ic        into OTA2's virtual ground
    x2       = vcm - Rz i2 - vc,    dvc/dt = i2/C2

The second DAC's node ``d`` is at the replica level ``VL`` while the bit is low
and at ``vcm`` while it is high. ``Ic = (VL - vcm)/(2 Rd)`` is drawn by an rhigh
resistor from OTA2's virtual ground and centres ``x1`` on ``vcm`` at half
scale. With the swing ``Vd = VL - vcm`` the filter seen by the quantizer is
``G [k1/(sT)^2 + k2/(sT) + k0]`` with::

    G k1 = Ifs T^2 / (C1 C2 R2)
    G k2 = Ifs T Rz / (C1 R2) + Vd T / (C2 Rd)
    G k0 = Vd Rz / Rd

Values
------

.. list-table::
   :header-rows: 1

   * - element
     - value at typical
     - kit device
   * - C1
     - 16 pF
     - cap_cmim
   * - C2
     - 10 pF
     - cap_cmim
   * - R2
     - 312 kOhm
     - rhigh
   * - Rz
     - 77 kOhm
     - rppd
   * - Rd
     - 314 kOhm
     - rppd
   * - centring resistor
     - 1.57 MOhm
     - rhigh
   * - replica level
     - ``VL - vcm`` = 0.4 ``vcm`` rppd/rhigh
     - rhigh and rppd replica

At typical the model gives ``G k1`` = 0.040 V, ``k2/k1`` = 2.20 and ``k0/k1`` = 1.10.
The second DAC is driven from the replica level rather than from the supply:
with the supply, its share of ``k2`` and ``k0`` followed rhigh/rppd, which
moves by up to 35 % across the corners, and the worst passive crossing gave
75.7 dB in the ideal-element model (see the design failures).

Ideal-element results
---------------------

Run ``make loop`` (``python3 -m vibsig.loop``, 65536 counted cycles of a
-6 dBFS sine per case). The figures below are from the ideal-element model,
not from transistors: one ``make loop`` run on this machine, with
``vibsig/loop.py`` as it is in every revision since ecedc27. SQNR is in 10 Hz to 3.9 kHz; the bar is 80 dB, with ``x1`` and
``x2`` at least 0.2 V from either rail at 12.5 and 87.5 % of full scale.

.. list-table::
   :header-rows: 1

   * - case
     - G k1 (V)
     - k2/k1
     - k0/k1
     - SQNR (dB)
     - x1 range (V)
     - x2 range (V)
   * - tt, 1.20 V, 27 C
     - 0.0401
     - 2.20
     - 1.10
     - 83.5
     - 0.302 to 0.598
     - 0.333 to 0.567
   * - ss, 1.08 V, -20 C
     - 0.0238
     - 2.34
     - 1.31
     - 85.3
     - 0.270 to 0.540
     - 0.326 to 0.484
   * - ff, 1.32 V, 85 C
     - 0.0755
     - 2.05
     - 0.89
     - 84.1
     - 0.326 to 0.660
     - 0.293 to 0.702

Over the 32 crossings of rhigh, rppd and capacitor best and worst case, at
1.08 and 1.32 V and at -20 and 85 C, SQNR runs from 81.5 to 85.3 dB and no
case misses. The closest approach to a rail is ``x2`` at 0.208 V (rhigh and
rppd best case, 1.08 V, 85 C).

The model's pytest cases check a known answer (the sampled pulse response of
``k1 = 1, k2 = 2, k0 = 0.875`` at ``T/2`` is ``n + 1``) and the polarity of
``fb`` (the wrong sign runs away).

Transistor loop
---------------

``make sine CORNER=...`` runs a -6 dBFS sine (1 uA plus 0.5 uA peak, in bin
11 of 8192 counted cycles from 60.5 us) through the whole modulator on
transistors: every analog block as its transistor netlist, the DAC core as
extracted, the logic co-simulated, no noise sources. The SNDR is that of the
sampled bitstream over 10 Hz to 3.9 kHz with a Blackman-Harris window. Each
run took about two and a half hours of CPU time.

.. list-table::
   :header-rows: 1

   * - circuit, corner
     - SNDR
     - ``x1`` range
     - ``x2`` range
   * - revision 238a7d9, tt, 1.20 V, 27 C
     - 84.5 dB
     - 0.310 to 0.592 V
     - 0.348 to 0.582 V
   * - revision 238a7d9, ff, 1.32 V, 85 C
     - 83.6 dB
     - 0.324 to 0.673 V
     - 0.300 to 0.734 V
   * - revision 9615ded (the first circuit), ff, 1.32 V, 85 C
     - 82.2 dB
     - 0.323 to 0.670 V
     - 0.302 to 0.736 V

Revision 238a7d9 differs from the circuit on this page only in the first
integrator's reset switch, which acts before the counted cycles. At ff the
transistor loop is within 0.5 dB of the ideal-element loop (84.1 dB over
65536 cycles, above), and at tt above it (83.5 dB); with 32 in-band bins a
single run scatters by about a decibel.

A review of the first circuit had read 77.7 dB at ff, with the excess error
spread over the band and largest in its lowest bins, from a noiseless
transient of its own. The same circuit gives 82.2 dB at ff in ``make sine``,
so that figure was not reproduced here, and its cause, which lay in that
run's set-up or in the circuit, was not found. Between the first circuit and
238a7d9 only the DAC (degeneration, legs that always conduct, a four times
larger boost amplifier) and the digital section changed; the integrators,
the comparator and the bias are the same, and the 1.4 dB between the two ff
runs lies within a run's scatter.

With the input-referred noise of the ``noise`` bench (0.807 pA/rtHz at ff,
0.721 at tt, 0.654 at ss, averaged over the band) the -6 dBFS sine's SNR is
76.9, 77.9 and 78.7 dB, and with the SNDR above it comes to 76.1 dB at ff and
77.1 dB at tt, against 74 dB. This is arithmetic on the two figures, not a
run with noise. The sign-off row ``sndr`` is the model's, which runs the noise
in time with the DAC's share gated by the bit (the model notes).
