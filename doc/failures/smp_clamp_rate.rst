Sampler clamp and the held sample at the fast corner
====================================================

What failed
-----------

The whole converter at ff_1v10_85 showed about -63 dB of third harmonic on the
held sample X1, while the old thd bench, which read X0 with a resistor in place
of stage 2, gave -79.3 dB. A copy of the new thd deck cut at 2.45 us (kept
outside the project, the deck of commit d603ed6 with the sampler before its
clamp changed) showed the sequence at the end of h0:

- CINC falls and the capture top plates open,
- 0.5 ns later the capture switches close onto the stage-2 summing nodes,
- 0.3 ns after that RSTI turns the clamps on, and X0 falls by 0.5 V in 0.6 ns.

The summing node and the capture top plate of the side with the larger step
went to -0.15 V and -0.17 V, and those of the other side to -0.06 V.

Cause
-----

The clamp was a 200 ohm switch to VCMR, so X0 stepped far faster than the
stage-2 capture loop can follow, and half of the step reached the summing
nodes. An open NMOS switch with its gate at 0 V and one terminal at -0.15 V
conducts in subthreshold at 85 C. The capture reset switch, the CM2 switch and
the summing-node reset switch then move charge onto the summing node, and the
amount grows exponentially with the depth of the dip, which follows the signal.

Fix
---

Each clamp is now a switch in series with an NMOS current source of 8 units
mirrored from a 5 uA diode that sits on VCMR, so X0 falls at about 40 mV/ns and
the capture loop follows. In the same cut deck with the clamp of commit d603ed6 the lowest
summing node is +0.02 V and the lowest top plate +0.016 V from the second frame
on. X0 reaches 0.131 V (VCMR plus the XRS current through the source in
triode) within 25 ns, so CMP0 still stores its offset on a settled level.

The thd bench on X1 at ff_1v10_85 (run smp_c1_ff, deck of commit d603ed6, post
script of commit 0add893) gives thd_db = -75.0 dB with HD3 at -76.1 dB, an X1
amplitude of 0.3912 V, and summing nodes no lower than -12 mV over the 20
measured frames.
