Steering charge: steering switches of other sizes
=================================================

Change tried: the steering pair (``xsout``, ``xsdump``) at 4 um / 0.26 um and
at 3 um / 0.2 um in place of 2 um / 0.13 um, to lower the charge that its
channels and overlaps inject at each switching.

Run: the ``dac_steer`` bench, 10 fixed-seed mismatch samples at each of the
three corners, the DAC core extracted, with ``signoff sim``.

Result: 0.47 fC (4 um / 0.26 um) and 0.38 fC (3 um / 0.2 um) at ff, 1.32 V,
85 C, from a larger systematic part, against the row's 0.3 fC. The change was
taken back.
