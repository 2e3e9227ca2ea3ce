Reject window on the first forced pairs
=======================================

The engine rejects a forced pair whose error lies outside
2 W(k+1) [ra estimate - 1.95, ra estimate - 1.70] widened by 16 codes, so
that a pair spoiled by a bad input never moves the radices.

What failed
-----------

In the calibration testbench (calbench) with true radices of 1.90 in both
stages, the first engine rejected the first stage-1 pair of every
calibration. Starting from 1.82, that pair's error was -206 codes against a
lower bound of -204.7 codes, so a good converter at the edge of the radix
range could never be calibrated.

Cause
-----

The bound is first order in the radix error. The error of a stage-1 pair is
2 W2 (ra1 estimate - ra1) only while the estimates of the later weights are
right. With ra2 at 1.90 and its estimate still at 1.82, the later bits of both
words are decoded with weights that are too low, and the error moves 1.3
codes past the bound.

Fix
---

The window applies from the fifth update of each stage on, when both
estimates are within a few percent. The first four pairs of each stage face
the other two tests alone: later decisions that never change, and an update
that would take a radix outside 1.625 to 2.0. Those two catch a rail left on
the input, +30 mV at ra = 1.82 and +15 mV at ra = 1.90 in calbench, where
the window itself never triggers. A run of the same rule in Python, not kept in the project, over true
radices of 1.75 to 1.90 at 0 and +-5 mV input left at least 36 codes between
every error from the fifth pair on and the bound.
