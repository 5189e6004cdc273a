Steering charge: bit drivers drawn beside the steering pair
===========================================================

Change made and kept: the periphery is drawn, the ``bit`` and ``bitb``
drivers sit in it beside the steering pair, and only the retimed bit
``bitq`` runs from the retime flop, some 550 um in the planned floorplan
(110 fF), driven by a buf_8 on the logic's switched supply. The design
failures under the drawn leaves give the steps that led here.

Run: the ``dac_steer`` bench, 10 fixed-seed mismatch samples at each of the
three corners, every leaf extracted, with ``signoff sim``.

Result: 0.14 fC at tt, 0.21 fC at ss and 0.37 fC at ff (sample 2), against
the row's 0.3 fC. The ss corner, where every earlier attempt failed, now
holds, and ff does not: every ff sample carries a systematic part of 0.16
to 0.37 fC, which the periphery's schematic shows too (0.16 to 0.32 fC
with the periphery as its schematic). The row stays open.

Tried on top of it and taken back: the final stages of both drivers at
0.26 um in place of 0.13 um, to slow the edges of ``bit`` and ``bitb``. The
ff samples read 0.20 to 0.49 fC, no better, and one ss sample found no
operating point.

Also tried and taken back: a gate capacitor of 1 um by 0.5 um on each of
``bit`` and ``bitb``. It moved ff to 0.08 to 0.31 fC and ss to 0.07 to
0.34 fC, because the two corners' systematic parts have opposite signs and
any slowing of the edges shifts both the same way.
