Stab bench DC paths on subcircuit ports
=======================================

What failed
-----------

The first stab run at tt_1v00_27 read loop gains of -140 dB in every amplify
loop. The operating point had both opamp outputs at 0 V and G at 0.34 V.

Cause
-----

The bench holds the floating summing and G nodes with 10 Mohm paths, reached by
hierarchical names such as xna.gp. G is a port of babra_mdac1_net, so inside the
instance it is the top-level net gpa, and xna.gp was a new node that touched
nothing. G had no DC path and the opamps latched.

Fix
---

The bench reaches ports by their top-level nets (gpa, gna, gpb, gnb) and only
internal nodes (the summing nodes, the top plates and the CM2 plates) by
hierarchical name.
