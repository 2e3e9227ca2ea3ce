Device totals in the integrated noise plot
==========================================

What failed
-----------

The first reading of the noise bench added up the per-device lines of the
integrated plot (onoise_total_DEVICE). For a test circuit of an rppd resistor
on 1 pF at tt_1v00_27 the rppd line read 2.3 mV, while the whole output noise
(onoise_total) was 65.4 uV.

Cause
-----

With points per summary, ngspice prints one line per noise source of a device
(onoise_total_DEVICE_SOURCE) and one line for the device itself. For the OSDI
devices of the kit (PSP103 transistors, r3_cmc resistors) the device line does
not hold the device's noise. The source lines do, and their powers add up to
onoise_total. PSP103 names both of its flicker sources "flicker", so that name
appears twice for each transistor.

Fix
---

measure/noise.py adds the powers of the source lines only, counts a repeated
source name once for each line, and fails when the sources of a run miss
onoise_total by more than 1 %. The test case tests/cases/noise_kit.txt holds
the printed plot of the test circuit with a switch and two cap_cmim added.
