Radix bench stopping at the slow corner
=======================================

What failed
-----------

The radix deck with the real sampler and KLU stopped on 'timestep too small'
at 198 ns at ss_0v95_m20 with no mismatch, naming node vrp (signoff sim radix
at ss_0v95_m20, 14 reset half cycles, a copy of the deck kept outside the
project). The first cut's deck had stopped the same way at 633 ns without KLU.

Cause
-----

While their switches are open, the stage top plates, the capture plates and
the comparator storage plates are capacitive islands with no conductance to
anything. KLU factors that matrix with only gmin on those nodes, and the step
that follows the sampler's reset edge at 192.7 ns did not converge. Runs of
the same copy to 700 ns passed without KLU, with method=trap, with 1 pF on
vrp, with rshunt=1e9 and with rshunt=1e12, so the failure sits at the edge
of convergence and not in the circuit.

Fix
---

The deck gives every node 1 Tohm (rshunt=1e12), as the settle and stab decks
already do. That leaks under 1 pA from a 0.5 V node, 0.03 uV from 1 pF in a
half cycle.
