Stage-1 settling with Miller compensation
=========================================

What failed
-----------

The first cut compensated the folded-cascode opamp with a Miller capacitor and
a nulling resistor on the first-stage output. The settle bench at tt_1v00_27
gave ts_ns = 59.5 for both residue polarities against the 50 ns row. The stab
bench showed a differential amplify loop crossing at 17 MHz and reset loops at
15 to 18 MHz.

Cause
-----

Stage 1 amplifies the step that stage 2 makes when it resets, so the stage-2
reset loop is part of the stage-1 settling. With the reset divider that loop
has a feedback factor of about 1/3 and crossed at 15 to 18 MHz, and its output took
35 ns to reach the reset level. Meanwhile the top plates, switched 2 ns earlier,
drove the residue 0.2 V the wrong way. The Miller capacitance large enough for
the common-mode loop left too little bandwidth for both.

Fix
---

The compensation capacitor now goes from the output to the cascode source F2
(cascode compensation), which moves the second pole up, and the input pair was
narrowed to 80 um to cut its gate capacitance against Coff. With 1.03 pF the
stab bench gives 35 MHz for the differential amplify loop and 29 to 37 MHz for
the reset loops, every margin at least 62.6 deg, and the settle bench gives
48.8 ns at tt_1v00_27. A smaller capacitor (0.74 pF) settled in 35 to 39 ns but left
49 deg in the common-mode loop.
