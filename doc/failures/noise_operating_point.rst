Operating points of the noise bench
===================================

The noise bench holds every switch of the converter at a DC level and reaches
floating nodes by hierarchical names, through noiseless DC paths. Two runs gave
a wrong operating point without an ngspice error.

What failed
-----------

- At ff_1v10_85 both SMP outputs sat at 0.035 V in every tracking setting,
  against a track level of 0.58 V. The bench's level check stopped the run.
- At tt_1v00_27 the residue2 setting put the SMP outputs at 0.40 V in one run
  and 0.46 V in another, against 0.50 V in the other tracking settings. The
  level window of 0.12 V passed both.

Cause
-----

- The SMP had been split into babra_smp_net and babra_smp_amp between two runs.
  The DC path and the island probe still named xsmp.xhp.sum, which became a new
  node touching nothing, so the SMP summing node had no DC path and its
  amplifier railed.
- Newton iteration, gmin stepping and source stepping all failed in residue2,
  and ngspice fell back to a transient operating point, which ended before the
  1 Mohm paths had settled.

Fix
---

- The bench reaches the SMP nodes by their new names (xsmp.sump, xsmp.xnp.l2)
  and checks in each setting the inner nodes whose level would show a wrong
  name: the G nodes of a stage in reset, the SMP summing nodes and L2 plates,
  and the top plates on VRP and VRN.
- Node sets for the outputs, the G nodes and the SMP summing nodes, taken from
  the switch setting, let gmin stepping converge in every setting at the three
  corners. The tracking window is now 0.06 V.
