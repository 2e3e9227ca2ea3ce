Folded-cascode sinks in triode
==============================

What failed
-----------

In the first cut of ``babra_ota`` the sinks XM3 and XM4 were 12 NB units
against a tail of 32 VB units. Each cascode carried the small difference of
the sink and a pair side, 8 uA at ss_0v95_m20 and 43 uA at ff_1v10_85, and the
sinks sat in triode at every corner. An operating point of the opamp alone
(a deck kept outside the project) read VDS - VDSsat of -34 mV for the sinks
at ss_0v95_m20 and -29 mV at ff_1v10_85. During a large step the Cc current cut the cascodes off, and the
settle bench at ss_0v95_m20 gave 56.1 ns (signoff sim settle, commit
330e15d).

The sinks in triode also carried 1.05 to 1.5 mS of gm, as much as the input
pair, so their noise nearly equalled the pair's.

Cause
-----

The cascode gate was a plain diode (XM13) that put F1 and F2 near 0.12 V at
tt and 0.09 V at ss, below the sinks' saturation voltage, and the cascode
current was a difference of two mirrors with nothing holding it.

Fix
---

- The tail is 40 VB units (XM5) and each sink is 23 units of a replica
  diode (XMSR, 2 VB units), so each cascode carries about 0.3 of a pair side
  at every corner.
- The cascode gate NC comes from a cascode replica at high current density
  (XMCR) on a rppd drop (XRC). The constant-gm bias sets its current by rppd,
  so that drop follows the sinks' overdrive over the corners. NB and NC are
  decoupled with cap_cmim.
- The sinks are 2 um long, which keeps their gm near 1.1 mS against 1.7 mS
  for the pair, and the pair sits in weak inversion at 160 um.
- The pair's bulk moved from TAIL to VDD. That raises TAIL by 60 to 100 mV,
  which the pair needs above F1 at ff_1v10_85.
- XM7 grew to 64 um, which lifts X and gives XM15 its margin.
- The cascodes are 24 um, for a faster F2 under the cascode compensation.

The window for F1 is narrow. The sinks need about 0.21 V at ss_0v95_m20, while
the pair leaves about 0.39 V at ff_1v10_85, and the drop across XRC moves by
the same ratio as the bias current (0.67 to 1.48 of typical). With 2 VB units
in XMCR (0.45 um) and XRC at 4 um, the sinks keep 54 mV at ss and the pair
4 mV at ff. Most of the level comes from XMCR, whose density sets it.

NC and NB are each the gate of a small diode, at about 20 kohm and 10 kohm.
The cascodes cut off during a large step and pull NC through their gate
capacitance. With 2 pF on NC (a 1 VB-unit branch) it took about 80 ns to
recover and the settle bench at ss_0v95_m20 read 53.9 ns (signoff sim settle
on the working tree before the first commit of this change). With 0.5 pF on
NC, and twice the branch current, the same step settles in about 49 ns.

The saturation margins at rest are printed by the stab bench for each
setting. The thermal excess factor of the opamp, from the device noise
currents at the operating point (pair, sinks and mirror, in the deck kept
outside the project), is about 1.7 at every corner: the sinks add 0.4 to 0.45 and the mirror 0.2 to 0.27. The
headroom at 0.95 V does not allow longer sinks, so an excess factor of 1.5 is
not reached.
