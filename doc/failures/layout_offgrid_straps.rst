Off-grid straps and a small Metal1 pad after the opamp resize
=============================================================

What failed
-----------

The first redraw for the current opamp (commit 67ae0f4) matched the schematic
in `signoff extract signoff/babra_mdac1.toml babra_mdac1`, but `make layout`
stopped on the kit's DRC with 372 markers:

=====================  =======
Rule                   Markers
=====================  =======
metal1_drw_Offgrid     144
metal2_drw_Offgrid     128
via1_drw_Offgrid       72
via2_drw_Offgrid       16
metal3_drw_Offgrid     8
M1.d                   4
=====================  =======

Cause
-----

XM6 is 41.4 um in 8 fingers, so each finger is 5.175 um. The PCell draws that
on the 5 nm grid, but the script put the source and drain straps at 0.3 and
0.7 of the finger, which lands on 0.5 nm. Every strap, via and drop of both
XM6 copies was off grid.

XMCR has a single 0.45 um finger. The kit's Metal1 column on it, together with
the via pad, covers 0.089 um2, just under the Metal1 area rule (M1.d, 0.09 um2).
The 0.5 um inverter devices pass only because their column is longer.

Fix
---

The strap heights are rounded to the 5 nm grid, and every source and drain
column of a finger under 0.5 um gets a 0.22 um wide Metal1 pad over the whole
finger. On commit 18f7d41 `make layout` reports no DRC violations and LVS
still matches.
