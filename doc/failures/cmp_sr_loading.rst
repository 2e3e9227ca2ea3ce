Comparator decision biased by the SR latch
==========================================

What failed
-----------

We measured the StrongARM on its own with a bounded bisection on a DC input
and no mismatch anywhere. Its trip point moved between -25 mV and +10 mV as
the tail size was changed, where a symmetric circuit should stay near zero.
With mismatch, making the latch devices two to four times larger did not
reduce the offset spread (about 6 mV at the latch inputs in 16 seeds).

Cause
-----

The StrongARM outputs drove the SR latch gates directly. The input capacitance
of those gates depends on the state the SR latch holds, through the Miller
capacitance of the gate whose output would flip. The StrongARM node that must
overturn the old state is loaded more and moves slower, so every decision is
pulled towards the previous one. In the bench the previous state came from a
metastable start, which made the trip point look random.

Fix
---

An inverter now sits between each StrongARM output and the SR latch, which
became a NAND pair. The inverters see the same state at every evaluation, so
the load is symmetric. With no mismatch the trip point is then within 0.4 mV
of zero for every tail size we tried.
