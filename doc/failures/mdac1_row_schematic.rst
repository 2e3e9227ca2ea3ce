Drawn stage-1 row judged as a schematic
=======================================

What failed
-----------

In the run of make test on commit f7352c0, signoff judged settle_stg1 in
signoff/babra_mdac1.toml as a schematic figure, although the settle bench
simulated the extracted stage 1. The same run failed lvs, because the MDAC
schematic still held its eight estimated wire loads (cparasitic), which the
drawn cell can't have.

Cause
-----

babra_ota was listed as a cell of its own in that configuration, with no
layout, so that the MDAC schematic could find the opamp subcircuit for LVS.
signoff counts every listed cell that a bench reaches without a layout as
schematic, and the bench reached babra_ota through its stage-2 load, which is a
schematic in this configuration by design. The extracted stage 1 is flat and
holds its opamps as transistors.

Fix
---

On commit ef30813 babra_ota is no longer listed. The MDAC cell takes both files
as its schematic (spice/babra_mdac1.spice and spice/babra_ota.spice), and the
bench's stage-2 load takes the opamp from the deck's own includes. The
estimated wire loads are gone from the MDAC schematic, since signoff/babra.toml
now simulates the extracted stage 1 as well. `signoff run
signoff/babra_mdac1.toml -j 2` on commit dd208bd passes drc, lvs (224 devices
and 15 ports) and pex, judges settle_stg1 on the extracted netlist at all three
corners, and catches the planted open of one array unit (the layout_open fault)
in lvs on a copy.
