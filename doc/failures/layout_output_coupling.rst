Opamp outputs coupled through the array wiring
==============================================

What failed
-----------

On the first routed cut (commit 395e642) `signoff extract
signoff/babra_mdac1.toml babra_mdac1` gave 486 fF of wiring on OUTP and 492 fF
on OUTN, of which 168 fF lay between the two outputs and 146 fF between INN and
OUTP. The estimate in the schematic was 30 fF a side. The settle bench on the
next commit (de9f399, `signoff sim signoff/babra_mdac1.toml settle --corner
tt_1v00_27`) gave ts_ns of 47.93 and 53.29 against 49.01 and 49.03 for the
schematic at the same corner.

Cause
-----

Every row of the array carried a Metal4 track for each of INP, INN, OUTP and
OUTN under its bottom plates, 1.2 um apart and 120 um long, so each output ran
under the plates of the other nets for about 1.2 mm. The opamps were also spread
along the whole lower row, far from their PMOS.

Fix
---

Each column now has its own Metal4 line in the gap beside its plates, clear of
every other plate, and Metal3 collectors under the array. The row pitch is 8 um,
so the CM2 plates sit 1.69 um from their CM1 neighbours. Each opamp's PMOS group
starts above its own NMOS group. On commit d20eb1c the wiring is 199 fF on OUTP
and 209 fF on OUTN, 46 fF of it between the two outputs, and the first-stage
output X of each opamp carries 32 to 33 fF against 64 to 79 fF on commit
795f9b0, before the regrouping.

On commit c48e4b5 the two outputs also sit on tracks at the two edges of the
channel, away from each other, and each opamp group is a copy of the other.
There the wiring is 197 fF on OUTP and 210 fF on OUTN, with 44 fF between them,
and X carries 28.0 and 27.7 fF.

We later split the flat GDS of commit f3e7fef at the right edge of the array
and extracted both parts with Magic alone. All but 0.1 fF of the 44 fF between
the outputs lies in the array: 5.7 fF between the Metal3 collectors, 1 um
apart, and most of the rest along the Metal4 bottom-plate lines in the column
gaps, which pass 0.55 um from the plates of the other output (moving the CM2
lines to Metal2 removed 12.5 fF of it). The settle bench does not gain from
removing it (see the note 'Stage-1 settling of the redrawn MDAC at the slow
corner'), so the array was left as drawn.
