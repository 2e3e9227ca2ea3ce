Reset and top-plate overlap in the MDACs
========================================

What failed
-----------

In the whole converter at tt_1v00_27 the per-stage residues fitted a clean
linear model except that from h4 on each stage's reference step came out about
2.7 % short, while the first amplify half cycle of a frame and the forced
frames of the radix bench were right. The calibration, which sees only the
forced frames, then left about 5 LSB of error.

Cause
-----

From h4 on, the top-plate switch (TG) and the reset (RST) of a stage change in
the same gap: RST falls with the phase and TG rises with the not-phase, each
through one gate. For a fraction of a nanosecond both were on, and the top
plates, still at VRP or VRN, met a summing node tied to VCMR and lost part of
their reference charge. In h2 the TG window itself opens half a nanosecond
later, which is why the first step was right.

Fix
---

Each MDAC now gates TG (and, in stage 2, CAP) with its own reset locally: a
NOR with a wide NMOS on RST holds the top-plate switches open until the reset
gate is below about 0.25 V, where the reset switches are off.
