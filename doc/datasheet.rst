BABRA datasheet
===============

BABRA converts a differential input of 0.8 Vpp full scale at 1 MS/s from an
8 MHz two-phase clock, on a 0.95 to 1.10 V supply from -20 to 85 C. Each
conversion takes 16 half cycles (h0 to h15) and gives 13 raw decisions, which
the calibration engine weights with the two stage radices. The figures are in
the README's table, each with the run that made it.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 0.95 to 1.10 V
   * - VINP, VINN
     - analog in
     - input, common mode 0.5 V, 0.8 Vpp differential full scale
   * - VRP, VRN
     - reference
     - 0.2 V and 0 V; h = 0.2 V differential
   * - VCMR
     - reference
     - 0.1 V, reset and virtual-ground level of every opamp
   * - PH1, PH2
     - clock in
     - non-overlapping 8 MHz phases, PH1 high in even half cycles, gaps of 2 ns
   * - RSTN
     - in
     - low: the sequencer parks in h1 with the sampler and both stages in reset;
       must stay low for 2 us after the supply is up, while the bias settles.
       RSTN must rise while PH2 is high. Released while PH1 is high or in the
       gap before it, the sequencer runs a phase off and every word is wrong
       until the next reset.
   * - FEN, FSTG, FBIT
     - in
     - forced frame: enable, stage (0 for stage 1, 1 for stage 2) and bit;
       taken at the end of h15 for the frame that follows
   * - RAW[12:0]
     - out
     - raw decisions, RAW[12] = b1; valid while RDY is high
   * - RDY
     - out
     - high from the end of h13 to the end of the next h0 (three half
       cycles), for every frame that started after RSTN rose

Conversion
----------

The sampler tracks the input and stage 2 captures it on Cin at the end of h0.
In h1 stage 2 holds X1 = Vin while stage 1 samples it with the decision of
CMP0. From h2 the stages alternate: the one that amplifies makes the residue
X(k+1) = ra (Xk + Dk h), and the other samples it with the next decision, which
its comparator pair made one half cycle ahead. Bit bk is 1 when Xk is above
zero. The code is the sum over k of (2 bk - 1) Wk, where Wk is the product of
the radices of the residues made after bit k (W13 = 1, W1 = ra1^6 ra2^6), scaled
by 1.82^12 / (ra1^6 ra2^6) so that it reads about 6590 codes per volt whatever
the radices.

Calibration
-----------

The calibration engine (babra_cal) sits in the digital core. It reads RAW on
every RDY, drives FEN, FSTG and FBIT, and gives the calibrated code with the two
radices. From reset until the first calibration the codes use radices of 1.82.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - engine clock, 50 MHz nominal, 20 MHz at least, asynchronous to PH1 and PH2
   * - rst_n
     - in
     - asynchronous reset, active low
   * - raw[12:0], rdy
     - in
     - RAW and RDY of the converter; rdy is synchronised inside
   * - start
     - in
     - a rising edge, sampled on clk, starts a calibration (a one-cycle pulse or
       a level); ignored while a calibration runs
   * - fen, fstg, fbit
     - out
     - forcing controls to the converter, from flip-flops
   * - code[29:0]
     - out
     - calibrated code, signed, 14 integer and 16 fractional bits, scaled by
       1.82^12 / (ra1^6 ra2^6)
   * - code_valid
     - out
     - one clk cycle for every new code
   * - ra1[17:0], ra2[17:0]
     - out
     - radices, unsigned, 16 fractional bits
   * - done
     - out
     - the last calibration has finished, accepted or rejected; low from start
   * - reject
     - out
     - the last calibration was rejected and the radices from before it are kept

A forced frame at zero input measures one radix. With FSTG = 0 the bit b1 is
FBIT; with FSTG = 1 stage 1 samples X1 with both top plates on VCMR and b2 is
FBIT. The word with the forced 1 less the word with the forced 0 is
2 W(k+1) (ra estimate - ra), and the radix is updated by 2^-14 times that
error. A calibration starts both radices from 1.82 and runs 256 updates of each
stage in turn, which take a 0.07 error below 2^-16 at the slowest rate (3.3 % a
step for stage 2 at ra = 1.75). Each update takes a fresh pair of words. The
first word after any change of FEN, FSTG or FBIT is dropped, because the change
may land on either side of the latch at the end of h15, so an update takes four
frames and a calibration about 2050 frames (2.05 ms). When it ends, FEN falls
and the first normal word after it is dropped as well.

During forced frames the controller must hold the input at zero differential
within +-5 mV, for example by selecting a shorted channel of its own input
multiplexer between the start and the end of calibration. The converter has no
zeroing switch, because every node ahead of the capture sits near 0.5 V, where
a switch would float. The window follows from a stage-2 forced frame at
ra = 1.90, where X1 may reach only 11.7 mV before the forced residue leaves the
redundancy, less the sampler's own offset of up to 5 mV at 3 sigma.

A forced pair is rejected when:

- the decisions of either word after the forced bit never change,
- the update would take the radix outside 1.625 to 2.0, where the weights and
  the scale factor overflow,
- from the fifth update of its stage on, the error lies outside
  2 W(k+1) [ra estimate - 1.95, ra estimate - 1.70] widened by 16 codes.

The window holds only to first order in the radix error. Starting from 1.82
with true radices of 1.90 in both stages, the first stage-1 error lies up to
1.3 codes beyond it, so the first four pairs of each stage face the other two
tests alone. A reject stops the calibration, restores the radices from before
start, and raises reject with done. An input left at a rail, +30 mV at
ra = 1.82 and +15 mV at ra = 1.90 drive a forced residue out of the redundancy,
so the later decisions of that word stay at one level.

RAW holds from the end of h13 until bit 1 opens again in the next h1, which is
187.5 ns after RDY rises. The engine takes RAW on the third clk edge after RDY
rises at the latest, so clk must exceed 16 MHz, and 20 MHz leaves 37.5 ns for
the synchroniser to settle. Each pair takes 73 clk cycles of arithmetic
against the 80 cycles of four frames at 20 MHz. A code follows RDY by at most
18 clk cycles (0.9 us at 20 MHz).

With the model's reference gain equal to its signal gain, the code reads
1.82^12 / h = 6604 codes per volt. After calibration the calibration testbench
(calbench) finds every code within 1.8 codes of 1.82^12 Vin / h for true
radices from 1.75 to 1.90, over-range inputs of +-0.41 V included.

Model spectrum
--------------

.. image:: sndr/ff_1v10_85.png

The calibrated model at ff_1v10_85, the corner with the lowest SNDR, converts
a full-scale 50 kHz sine with 51.69 dB SNDR and 76.37 dB SFDR (make sndr on
65536 codes, with the parameters of the model bench at that corner). The
floor is the noise bench's estimate of 728 uV, and the spur at 150 kHz is the
sampler's third harmonic.
