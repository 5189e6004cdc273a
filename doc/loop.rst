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
