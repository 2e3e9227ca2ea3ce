Sampler output filter and the first word
========================================

What failed
-----------

The adc bench at tt_1v00_27 read the first two words at +0.3 V 12.5 codes
apart, and err_lsb came out at 1.55 LSB. The two words differ only in b10,
with the same later bits, so the two captures really differed by about 2 mV.

Cause
-----

The sampler output X0 sits behind XRS (128 kohm) and is loaded by Cin and
CMP0, about 1.3 pF, so it settles with about 170 ns. The 937 ns of tracking
before a capture is 5.5 time constants, which leaves 0.5 % of the step. That
is a plain gain error while every track starts from the same reset, but the
first track after RSTN starts with a differential kick of about -66 mV, and a
copy of the adc deck cut at 2.3 us (kept outside the project) showed the first capture 0.84 mV below the
second.

Fix
---

XRS is now 64 kohm, for 85 ns. The same cut deck gives the first two captures
within 0.03 mV of each other, and the noise bench at tt_1v00_27 reads
922 uV against 918 uV before.
