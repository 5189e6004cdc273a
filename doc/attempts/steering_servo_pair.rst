Steering charge: servo input pair at four times the area
========================================================

Change tried: the dump-node servo's input pair (``xsa``, ``xsb`` in
``vibsig_dac_rest``) at four times its area, to shrink the servo's offset,
which sets the dump node's distance from ``iout`` at each rising step.

Run: the ``dac_steer`` bench, 10 fixed-seed mismatch samples at each of the
three corners, the DAC core extracted, and ``dac_loop`` for the servo's
margin, with ``signoff sim``.

Result: 0.314 fC at ss, 1.08 V, -20 C, sample 6, against 0.324 fC without the
change and the row's 0.3 fC, and the servo's phase margin fell to 48 degrees.
The change was taken back.
