Crossed corners
===============

Beside the three signed-off corners, each block's shortest bench was run once
at the crossings that the specification's ranges allow, with no mismatch. The
corners are in tests/crossings/crossings.toml and run by hand, outside CI:

.. code-block:: sh

   signoff sim tests/crossings/crossings.toml BENCH --corner NAME

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_0v95_85
     - ss
     - 0.95 V
     - 85 C
     - wcs
   * - ff_0v95_m20
     - ff
     - 0.95 V
     - -20 C
     - bcs
   * - sf_0v95_m20
     - sf
     - 0.95 V
     - -20 C
     - typical
   * - fs_0v95_m20
     - fs
     - 0.95 V
     - -20 C
     - typical
   * - ss_0v95_m20_rcbcs
     - ss
     - 0.95 V
     - -20 C
     - bcs
   * - ff_1v10_85_rcwcs
     - ff
     - 1.10 V
     - 85 C
     - wcs

Results
-------

Bias (startup, iref_pct for the 1 us and 100 us ramps) was run on the
circuits and decks of commit 330385b, and the comparator (cmpos, offset_mv
with its storage at the reset level, no mismatch) on those of commit a99ab61.

.. list-table::
   :header-rows: 1

   * - Crossing
     - startup iref_pct
     - cmpos offset_mv
     - cmpos decision_ns
   * - ss_0v95_85
     - 99.56 to 100.0
     - -0.23
     - 2.66
   * - ff_0v95_m20
     - 99.99 to 100.0
     - +0.08
     - 1.53
   * - sf_0v95_m20
     - 99.97 to 100.0
     - -0.23
     - 2.31
   * - fs_0v95_m20
     - 99.98 to 100.0
     - -0.08
     - 2.39
   * - ss_0v95_m20_rcbcs
     - 99.98 to 100.0
     - -1.33
     - 4.40
   * - ff_1v10_85_rcwcs
     - 99.91 to 100.0
     - -0.08
     - 1.10

Opamp and MDAC (settle, ts_ns, on commit cc1d478) and sampler with the held
sample (thd, thd_db and the amplitude of X1, on the opamp of cc1d478 and the
thd deck of commit 0625830):

.. list-table::
   :header-rows: 1

   * - Crossing
     - settle ts_ns
     - thd thd_db
     - X1 amplitude
   * - ss_0v95_85
     - 44.1
     - -76.1
     - 0.392 V
   * - ff_0v95_m20
     - 27.6
     - -83.1
     - 0.393 V
   * - sf_0v95_m20
     - 38.3
     - -73.2
     - 0.393 V
   * - fs_0v95_m20
     - 37.3
     - -75.4
     - 0.393 V
   * - ss_0v95_m20_rcbcs
     - 29.7
     - -78.9
     - 0.392 V
   * - ff_1v10_85_rcwcs
     - 41.0
     - -75.6
     - 0.393 V

Every crossing meets the settle and thd rows. At sf_0v95_m20 and
ss_0v95_m20_rcbcs the stage-2 summing node dips to -16 mV and -19 mV at the
capture, which stays clear of the junction leakage that the old hard clamp
caused at 85 C. The thd row itself missed then at the signed-off
ss_0v95_m20 corner, where stage 2 rang through h1.

After the stage-2 hold and opamp changes of commits c24e935 and a8ec6b0
(1.2 pF on each capture top plate, an earlier clamp bypass, CB at 0.4 pF and
36 um cascodes), settle, stab and thd were run again on commit a8ec6b0:

.. list-table::
   :header-rows: 1

   * - Crossing
     - settle ts_ns
     - stab pm_deg
     - thd thd_db
     - X1 amplitude
     - lowest summing node
   * - ss_0v95_85
     - 42.3
     - 70.3
     - -80.6
     - 0.392 V
     - 46 mV
   * - ff_0v95_m20
     - 26.8
     - 62.6
     - -82.5
     - 0.393 V
     - 64 mV
   * - sf_0v95_m20
     - 36.5
     - 67.8
     - -81.6
     - 0.393 V
     - 41 mV
   * - fs_0v95_m20
     - 35.6
     - 66.3
     - -84.5
     - 0.393 V
     - 51 mV
   * - ss_0v95_m20_rcbcs
     - 35.5
     - 66.3
     - -82.8
     - 0.392 V
     - 37 mV
   * - ff_1v10_85_rcwcs
     - 40.1
     - 66.8
     - -78.8
     - 0.393 V
     - 62 mV

Every crossing meets the settle, stability and thd rows.

One crossing failed on the first run: cmpos at ff_0v95_m20 stopped on
'timestep too small' at 813 ns on node vrp. The deck drove the comparator's
reference inputs from the bench's 100 ohm source with nothing but switch
junctions on the line, a sub-picosecond node. The deck now carries the 60 fF
wire load that the converter's top level puts on each reference line, and
the run completes. No block failed a row at a crossing, so no crossing row
was added.
