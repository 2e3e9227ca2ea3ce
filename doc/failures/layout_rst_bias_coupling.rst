Reset line beside one opamp's bias net
======================================

What failed
-----------

On commit 18f7d41, `signoff extract signoff/babra_mdac1.toml babra_mdac1` gave
33.8 fF between RST and NB of the first opamp (XAP) and 0.9 fF to NB of the
second one (XAN). NB carried 118.9 fF in XAP against 92.5 fF in XAN. Each reset
edge would then kick the sink bias of one opamp only, which the offset storage
on Coff does not cancel between the sides.

Cause
-----

The channel tracks are handed out in the order the nets are met, so RST landed
next to NB. RST reaches the G reset switches of both groups, so its track runs
the whole length of the first group and stops at the start of the second.

Fix
---

RST now takes the last track of the channel, below an empty one. On commit
1d1d2eb the same extraction gives:

=====================  ========  ========
Coupling from RST      XAP (fF)  XAN (fF)
=====================  ========  ========
NB                     0.82      none
NG                     3.21      none
G (GP, GN)             0.43      0.32
=====================  ========  ========

Magic reports no coupling from RST to NB or NG of XAN. NB carries 92.3 fF in
XAP and 92.1 fF in XAN. An empty track on each side of RST under OUTN was tried
first, but it left 17.2 fF between RST and OUTN.
