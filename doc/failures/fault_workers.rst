Planted faults sharing the workers
==================================

What failed
-----------

make test on a clean clone of commit 20a2e1c took about two hours on 8 cores,
close to CI's hard limit. The main batch of signoff/babra.toml ended after 73
minutes, but the planted comparator fault then ran its 90 cmpos runs (30
samples at each corner, about 58 s each) two at a time, where the run before
the engine and model were added had needed 712 s for the same fault.

Cause
-----

signoff starts the faults of a configuration together and gives each an
equal, fixed share of the workers, whole workers only, so three faults on 8
workers get two each. The share is not handed on when a fault ends, so the
comparator fault kept two workers after the CM2 fault (three modelgain runs)
and the update-sign fault (seconds) had finished. A small configuration with
three faults and 4 s commands showed the same: two runs at a time with three
faults, four with two.

Fix
---

The CM2 fault and its row model_gain_stg2 moved, with the modelgain bench, to
signoff/babra_gain.toml, which make test runs on two cores beside the
converter's configuration, ahead of signoff/babra_mdac1.toml. signoff/babra.toml
keeps the comparator and update-sign faults, so the comparator fault has four
workers.
