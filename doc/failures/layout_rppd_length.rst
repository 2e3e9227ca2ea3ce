Folded opamp resistor longer than its schematic
===============================================

What failed
-----------

The first drawn cut folded each opamp's RB (rppd, w=0.5u, 800 um) into 32
parts of 25 um with the kit's PCell (b=31). `signoff extract
signoff/babra_mdac1.toml babra_mdac1` on that cut reported no match for XAP/XRB
and XAN/XRB: 800 um in the schematic against 836.58 um in the layout.

Cause
-----

The PCell takes l for each straight part, and the extraction counts the path
through every bend as well, 1.18 um a bend at this width and part spacing.
Every other device matched on the same run.

Fix
---

The script shortens the parts until the extracted length equals the
schematic's: (800 - 31 x 1.18)/32 = 23.86 um a part. LVS has matched since
commit 395e642. The extracted netlist keeps the PCell's l=23.86u b=31, which
the model reads as about 786 um, 1.7 % under the schematic's 400 kohm. RB only
sets the DC level of NG through a 0.5 us time constant, so the difference does
not reach the settle bench.
