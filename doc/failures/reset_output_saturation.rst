Output sink of the opamp in reset
=================================

What failed
-----------

The stab bench prints the least saturation margin (VDS - VDSsat) of each
opamp of the stage under test at its own rest levels. In amplify and capture
the least margin is the sink XM4, 68.9 mV at tt_1v00_27 and 43.8 mV at
ss_0v95_m20. In reset the output sink XM6 reads -92.6 mV at tt_1v00_27 and
-50.7 mV at ss_0v95_m20 (signoff sim stab on commit f2e8edc).

Cause
-----

In reset the output rests at VCMR, 0.1 V, which is the VDS of XM6, while XM6
needs about 0.19 V at tt. This is set by the opamp-reset scheme and not by a
bias. XM6 then works as a resistor that the loop drives through CB, and the
reset loops still read 75 to 88 deg at both corners.

Status
----------

Keeping XM6 saturated at 0.1 V would need it in weak inversion, about four
times wider, which loads X through CB and the output with its drain. We keep
it as it is, and the rule that every device is saturated at rest holds in
amplify and capture only.
