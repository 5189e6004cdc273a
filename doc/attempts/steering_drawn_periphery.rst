Steering charge: bit drivers drawn beside the steering pair
===========================================================

Change made and kept: the periphery is drawn, the ``bit`` and ``bitb``
drivers sit in it beside the steering pair, and only the retimed bit
``bitq`` runs from the retime flop, some 550 um in the planned floorplan
(110 fF), driven by a buf_8. The design failures under the drawn leaves give
the steps that led here.

Run: the ``dac_steer`` bench, 10 fixed-seed mismatch samples at each of the
three corners, the DAC core and periphery extracted, the first integrator,
comparator and bias extracted and the second integrator as its schematic,
with ``signoff sim``.

Result: 0.24 fC at tt (sample 5), 0.28 fC at ss (sample 10) and 0.48 fC at
ff (sample 5), against the row's 0.3 fC. The ss corner, where every earlier
attempt failed, now holds, and ff does not: every ff sample carries a
systematic part of about +0.35 fC, which the periphery's schematic shows too
(0.16 to 0.32 fC). The row stays open.

Tried on top of it and taken back: the final stages of both drivers at
0.26 um in place of 0.13 um, to slow the edges of ``bit`` and ``bitb``. The
ff samples read 0.20 to 0.49 fC, no better, and one ss sample found no
operating point.
