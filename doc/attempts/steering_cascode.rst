Steering charge: a smaller cascode
==================================

Change tried: the bulk-driven cascode P2 at 16 um / 0.25 um and at
12 um / 0.2 um, to shrink the capacitance of the steering node that the
cascode's drain adds.

Run: the ``dac_steer`` bench, 10 fixed-seed mismatch samples at each of the
three corners, the DAC core extracted, with ``signoff sim``.

Result: 0.311 fC and 0.318 fC at ss, 1.08 V, -20 C, sample 6, against the
row's 0.3 fC. Sample 6's charge does not follow the steering node's
capacitance. The change was taken back.
