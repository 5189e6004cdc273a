Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification, the plan and the locked limits. They worked concrete cases by
hand and with an ideal-element loop, and simulated no circuit. A second reading
of the plan added three cases (S1 to S3). Each finding below is kept with the
test or run that covers it. Where that run is not built yet, the finding is
listed in ``signoff/pending``.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - 1
     - At ff, 1.32 V and 85 C rhigh falls to 0.65 of typical and rppd to
       0.91, so G k1 rises to 1.9 times typical and k2/k1, k0/k1 fall. With
       the second DAC driven from the supply the ideal loop clips OTA2 and
       gives 64 to 69 dB.
     - serious
     - G lowered and the ratios centred. Centring alone left 75.7 dB in the
       worst passive crossing, so the second DAC is driven from a level set
       by an rhigh replica of R2 (see R1 below).
     - ``python3 -m vibsig.loop`` at the three corners and 32 passive
       crossings (at least 80 dB, x1 and x2 at least 0.2 V from either
       rail); ``modulator`` prints the x1 and x2 extremes at every corner.
   * - 2
     - Legs switched in parallel with P1 = P0 could only add current, so
       code 16 gave +4 % and no code corrected a strong sample.
     - serious
     - P0 is 25 units and P1 24. The 4 % leg is the 25th unit and the
       smaller legs are series stacks of 2, 4, 8 and 16 units.
     - ``dac_trim`` prints the ratio at codes 0, 16 and 31 and the picked
       code for each of 10 mismatch samples at every corner.
   * - 3
     - A 50 mV offset on 20 to 50 fF of steering node exchanges 1 to 2.5 fC
       with ``iin`` at each rising step, an even-order error.
     - serious
     - A servo of about 1 uA holds the dump node on ``iout``.
     - ``dac_steer`` at every corner, and with 10 mismatch samples as the
       project's own row ``dac_steer_charge`` (see S1).
   * - 4
     - Flip-flops clocked in power-down take 140 to 230 nA, and d_cosim
       draws no supply current.
     - serious
     - The clock is gated at the input by the inverse of ``pd``. The logic
       will run as its kit-cell netlist in ``powerdown`` and ``wakeup``.
     - ``powerdown`` at ff, 1.32 V and 85 C with the clock running. The
       control logic itself is not built yet.
   * - 5
     - In power-down ``fb`` sat at the supply and the sensor drew its
       current from ``vdd`` through the second integrator.
     - serious
     - ``fb`` is the NOR of the bit and ``pd``. ``iin`` and ``iref`` are
       clamped to ``vss`` in power-down.
     - ``powerdown`` with the sensor at 0 and 2 uA; ``wakeup`` at 12.5 and
       87.5 %.
   * - 6
     - P1's saturation voltage is largest hot, so the stack needs 0.54 V
       against 0.48 V at 1.08 V and 85 C, a case outside the three corners.
     - serious
     - The stack is re-split with P2 in weak inversion, and the boost
       amplifier's output stays saturated down to 0.3 V.
     - ``dac_rout`` at each corner at 1.08 and 1.32 V and at -20 and 85 C;
       ``dac_loop``.
   * - 7
     - A ``pd`` pulse shorter than a clock period was missed by the
       synchroniser.
     - minor
     - Asynchronous assertion and synchronised release.
     - The control logic's Icarus bench, not built yet.
   * - 8
     - An input above 2 uA rails x1 and ``iin`` collapses to a junction
       clamp, with about 26 us of recovery.
     - minor
     - The recovery time is to be stated in the datasheet from a
       ``make overload`` run at each corner.
     - Not built yet; comes with the corner work.
   * - 9
     - A DC slope cannot resolve 1 GOhm at 2 uA within the solver's
       tolerance.
     - minor
     - Output resistance is taken small-signal at DC points.
     - The measurement's own test on a 1 GOhm resistor fed by 2 uA.
   * - 10
     - With ``fb`` following the bit the loop runs away.
     - minor
     - ``fb`` is logically ``bitb``.
     - ``tests/test_loop.py`` (the wrong sign runs away) and ``modulator``
       at 50 %.
   * - 11
     - The swing claims hold only between 12.5 and 87.5 % of full scale.
     - minor
     - The claims are stated for that range, and the wake-up bench takes the
       steady-state range per input level.
     - ``wakeup`` at 12.5 and 87.5 %.
   * - S1
     - A sample with 20 mV of servo offset and switch threshold difference
       exchanges about 0.6 fC per rising step, about 3 dB of SNDR, while
       ``dac_steer`` ran only at corners and the model used the matched
       charge.
     - serious
     - ``dac_steer`` runs with 10 fixed-seed mismatch samples at every
       corner, and its largest magnitude is held below 0.3 fC.
     - The project's row ``dac_steer_charge`` (largest 0.220 fC, schematic, in the CI run of revision 034f772). The model and the
       whole-modulator mismatch run are not built yet.
   * - S2
     - Powered up with ``pd`` low, the control logic's flops start in
       arbitrary states and ``ready`` can rise with the bias still off.
     - serious
     - ``pd`` must be held high until ``vdd`` is in range, as the pin table
       states.
     - The control logic and its power-up bench are not built yet.
   * - S3
     - The vertical PNP under the forward-biased cascode takes P2's source
       current to the substrate and follows Vsg(P2), which a MOS model alone
       does not show.
     - serious
     - The kit's pnpMPA, scaled to P2's source diffusion, is part of the
       DAC schematic.
     - ``dac_rout`` and ``dac_trim`` run with it in place.

Changes after the review
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Case
     - Severity
     - Change
     - Covering test or run
   * - R1
     - A level made by a current through an rhigh replica of R2 and driving
       ``Rd`` from ground to that level moves x1 down by up to 0.16 V at
       12.5 % of full scale, because the second DAC's mean current returns
       through R2. x1 then came within 0.14 V of the rail at 1.08 V.
     - serious
     - ``fb`` switches ``Rd`` between ``vcm`` and the replica level, and an
       rhigh resistor from OTA2's virtual ground to ``vss`` draws half the
       second DAC's current. x1 is then centred on ``vcm`` at half scale at
       every corner.
     - ``python3 -m vibsig.loop``; ``modulator`` prints the x1 and x2
       extremes.
