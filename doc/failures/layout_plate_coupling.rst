Unequal and coupled top-plate wiring
====================================

What failed
-----------

The first routed cut (commit 395e642) placed the P-side switches next to the
array and the N-side switches at the far end of the device rows, and gave the
nets their channel tracks in the order they were met. `signoff extract` on that
commit gave these wiring capacitances:

======  =============  ===========================
Net     Wiring (fF)    Largest coupling (fF)
======  =============  ===========================
TOPP    126            SUMP 20.8
TOPN    178            SUMN 73.9
SUMP    145            SUMN 31.3
SUMN    214            TOPN 73.9
======  =============  ===========================

Cause
-----

SUMN and TOPN had neighbouring tracks over the whole width of the block, and
the N-side tracks were about 400 um longer than the P-side ones. The column
order of the array also put a P net beside an N net at 12 of its 15 column
boundaries.

Fix
---

The switches of both sides are now interleaved next to the array, the four plate
nets sit between quiet tracks (VSS, VRP, VCMR, VRN, VDD), and each pair
(TOPP, TOPN and SUMP, SUMN) is drawn to the same track length. The array is
symmetric under a half turn that swaps P and N, so both sides see the same
neighbours, and only 5 column boundaries join a P net to an N net. On commit
8f9f829 the same extraction gives TOPP 123.7, TOPN 118.7, SUMP 137.2 and
SUMN 136.0 fF, and the largest P to N coupling between plate nets is 19.3 fF
(SUMP to SUMN).
