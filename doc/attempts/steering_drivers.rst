Steering charge: both bit phases from one flip-flop
===================================================

Change tried: ``bit`` and ``bitb`` taken from the two outputs of one
flip-flop through equal buffers, to remove the skew between the two steering
gates, which sets the charge's systematic part.

Run: the ``dac_steer`` bench, 10 fixed-seed mismatch samples at each of the
three corners, the DAC core extracted, with ``signoff sim``.

Result: the systematic part at ss fell to 0.13 fC, and sample 6 at ss stayed
above 0.3 fC. The change was taken back.
