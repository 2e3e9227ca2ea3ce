Sampled noise of the MDAC path
==============================

The noise bench runs one .noise analysis for each sampling event and probe,
refers each to the input and adds the powers. Each probe is integrated from
1 kHz up one decade at a time until the last decade adds less than 2 % of its
power, and the post script prints that share for every probe, the kT/C and
opamp parts of each event, and fails while any probe has not converged.

What failed
-----------

No probe that holds a reset island converges by 100 GHz, so the noise row has
no figure at any corner. With residue2 mended (noise_residue2_start), the run
``signoff sim signoff/babra.toml noise --corner C`` on commit 88c9198 (runs
noise-itl-tt_1v00_27 and noise-itl-ss_0v95_m20) gives these last-decade
shares:

=====================  ============  =============
Probe                  tt_1v00_27    ss_0v95_m20
=====================  ============  =============
capture capall         11.0 %        9.5 %
capture capisland      17.2 %        14.1 %
hold holdall           3.7 %         3.7 %
hold holdisland        18.9 %        16.4 %
hold smpisland         5.6 %         5.4 %
residue1 resall        3.2 %         3.2 %
residue1 resisland     30.3 %        29.1 %
residue2 holdall       1.7 %         1.5 %
residue2 holdisland    19.0 %        16.6 %
=====================  ============  =============

Each event's share, integrated to 100 GHz and input referred, from the same
runs:

========  ==========================  ===========================
Event     tt_1v00_27 (all, kT/C, op)  ss_0v95_m20 (all, kT/C, op)
========  ==========================  ===========================
capture   269, 204, 176 uV            249, 181, 171 uV
hold      399, 165, 364 uV            337, 147, 303 uV
residue1  333, 101, 318 uV            303, 93, 288 uV
later     220, 65, 210 uV             199, 60, 189 uV
total     625, 289, 555 uV            554, 258, 490 uV
========  ==========================  ===========================

These figures include the part that has not converged, so they are upper
readings of the model rather than the noise of the circuit. The sampler's
own part is in smp_noise.

Cause
-----

We split the hold island probe (stage 1) by source in copies of the deck,
kept outside the project, on the netlist of commit f3e7fef at tt_1v00_27. Up
to 10 GHz it reads 158.9 uV, and the decade from 10 to 100 GHz adds 76.6 uV.
That decade holds:

==========================================  ==========
Source, each half                           10-100 GHz
==========================================  ==========
XM1 of the opamp, mostly igig               36.9 uV
XMRG, channel noise                         21.3 uV
XM2 of the opamp                            18.5 uV
series resistance of Coff (cap_cmim R1)     18.0 uV
XMRO, channel noise                         15.2 uV
XM5 of the opamp                            10.7 uV
==========================================  ==========

Three mechanisms add up.

- XM1 has its gate on the G node. PSP's induced gate noise (igig) rises with
  the square of frequency and the kit's model does not roll it off, so the
  charge it leaves on Coff is white and its integral grows without bound. A
  single XM1 at 30 uA with its gate on 3 pF (0.73 mS, tt_1v00_27) showed the same with rfmode=1,
  which selects psp103_nqs with NQS on and the RF gate resistance: igig gave
  9.2 and 11.8 uV in the decades from 1 to 10 and from 10 to 100 GHz,
  against 8.2 and 11.9 uV with rfmode=0.
- In reset, Coff and CM1 are short circuits at these frequencies, so the
  switches XMRG, XMRO and XMRS form a resistive loop through VCMR. Their
  channel noise reaches the capacitor voltages through single poles, which
  we estimate at a few hundred MHz (XMRO across Coff and CM1 in series gives
  about 650 MHz). Above such a pole a decade starting at f still adds about
  0.6 fc/f of that source's power, 4 % from 10 GHz for 650 MHz.
- cap_cmim holds a fixed 55 mohm in series with its capacitance, whose noise
  is flat on the terminal nodes up to about 1 THz for Coff.

Attempts
--------

- Probe on the internal node of Coff (behind R1), same copy: the series
  resistance term goes, and the decade from 10 to 100 GHz still adds 72.4 uV
  (17 %).
- Probe written from capacitor voltages alone, the G node's gate and wire
  term left out: 132.3 uV up to 10 GHz and 56.2 uV from 10 to 100 GHz
  (15.3 %), with XM1 still 28.5 uV a half. Integrated one decade further,
  to 1 THz, its last decade adds 3.4 %, of which XM1 is 12.2 uV a half and
  the series resistance of Coff 8.2 uV a half. Without those two terms it
  would be about 1.4 %.
- The charge that a G island keeps when its switches open changes only by
  conduction through XMRG and XMRO, so we built that charge from the
  switch currents, gds times the voltage across each switch (from the
  operating point) into an integrator. It is exact for igig but not for the
  switches' own noise, and it failed below 1 MHz: the flicker noise of XM2
  read 714 uV from 1 kHz to 1 MHz against 5.2 uV in the bench's probe. The
  island charge there is a small difference of large terms, and we think the
  replica's error comes from the switches' gm and junction charge, which it
  leaves out (not checked).

None of these goes into the bench, because none makes every probe converge.
The way that is left is to take the igig of each island's own input pair
from the switch-current probe, where its error at low frequency does not
matter because igig is negligible there, and every other source from the
capacitor probe, and to integrate to 1 THz. The series resistance of the MIM
model then still needs a decade more.

Status
------

The excess factor of the opamp is about 1.7, Cc is 1.35 pF instead of 1.6 pF
and the reset still has the divider, so three of the conditions of the noise
budget are not met. The unity-gain reset is described in reset_unity_gain.
