Converged SFDR
==============

The hold bench in CI runs at ngspice's default reltol of 1e-3. There the simulated phi1e edge moves
by up to 6.5 ps from one capture to the next, which at the full-scale slope of 49 mV/ns is 320 uV on
one sample and holds a 32-point SFDR near 87 dB whatever the circuit does. The CI figure is
therefore a floor set by the simulator's tolerance, and hold prints ``edge_spread_ps`` beside it (the
largest minus the smallest delay from CLK to the phi1e fall over the measured captures). The IP's
SFDR is the figure of a converged run, in which that spread stays below 0.3 ps.

Setting
-------

We tried the settings below on the same drawn core, each as the ``[spice] options`` of a
configuration that includes ``crossed/hold_base.toml`` (``signoff sim`` of the hold bench). The run
times are wall-clock times of one run on a machine shared with other runs, so they compare only
roughly with each other.

.. list-table::
   :header-rows: 1

   * - options
     - corner
     - sfdr_db
     - edge_spread_ps
     - HD3 (dBc)
     - run time
   * - gear, reltol 1e-3 (CI)
     - tt
     - 86.8
     - up to 6.5
     - no harmonic structure
     - about 9 min
   * - gear, reltol 1e-4
     - tt
     - 105.756
     - 0.338
     - -105.76
     - 7.4 min
   * - gear, reltol 1e-4, trtol 1
     - tt
     - 105.711
     - 0.141
     - -105.95
     - 13.4 min
   * - gear, reltol 1e-4, trtol 1
     - ss_125
     - 96.514
     - 0.260
     - -99.69
     - 12.8 min
   * - gear, reltol 1e-5
     - ss_125
     - 96.298
     - 0.230
     - -98.90
     - 14.6 min
   * - gear, reltol 1e-5, trtol 1 (check)
     - tt
     - 105.575
     - 0.141
     - -106.06
     - 27.6 min

The first row is the CI run of the drawn core as the review of that build read it; the reltol 1e-4
row is the model bench's transistor run before its setting was changed. reltol 1e-4 alone left
0.34 ps of spread at tt, and the review saw 1.2 to 1.5 ps at the slow corners. trtol 1 (the default
is 7) holds the truncation error, and with it the edge, tighter, and keeps the spread below 0.3 ps at
every corner. We use gear, reltol 1e-4 and trtol 1 (``crossed/converged.toml``), and the model bench's
transistor run uses the same. The tt run at a ten times tighter reltol (``crossed/converged_check.toml``)
reads 105.575 dB against 105.711 dB, 0.14 dB apart, with the same edge spread and HD3 within 0.11 dB,
so the figure has converged. It took about twice as long. The largest step (0.3 ns in the hold deck)
was not varied, because trtol alone brought the spread below 0.3 ps at every corner.

Results
-------

The runs are the two ``signoff sim`` commands of ``make converged``, started by hand side by side
(``-j 6`` for the 20 runs of ``crossed/converged.toml``, 68 minutes, and ``-j 1`` for the check of
``crossed/converged_check.toml``, 28 minutes), on the circuit and hold bench of commit 2b9f459. Every run held all 32 samples
with every reading's common mode within 20 mV of VCM, and the edge spread stayed between 0.06 and
0.29 ps.

.. list-table::
   :header-rows: 1

   * - corner
     - CI setting: SFDR (floor), edge spread
     - converged: SFDR, edge spread
     - converged: HD3
     - converged: largest spur
   * - tt
     - 86.8 dB, 1.21 ps
     - 105.7 dB, 0.14 ps
     - -105.9 dBc
     - bin 6
   * - ss_125
     - 86.9 dB, 3.29 ps
     - 96.5 dB, 0.25 ps
     - -99.8 dBc
     - bin 6
   * - ss_m40
     - 86.6 dB, 2.72 ps
     - 100.8 dB, 0.16 ps
     - -102.8 dBc
     - bin 6
   * - ff_m40
     - 88.1 dB, 1.60 ps
     - 110.0 dB, 0.08 ps
     - -110.0 dBc
     - bin 11 (HD3)

The CI-setting figures are the hold runs of the clean-clone CI run of commit 6e4c3d3.

The worst corner is ss_125 at 96.5 dB, 30 dB above the 66 dB row and 24 dB above the 72 dB stretch
row. HD2 (bin 14) stays at -117 dBc or lower, so the differential circuit cancels it. At tt, ss_125
and ss_m40 the largest spur is bin 6, which is no harmonic of bin 7 up to the ninth. In every run the
second measured sample carries the largest fit residual (20 uV at tt, 50 uV at ss_125), and the
first is among the largest (9 and 24 uV), so part of what lands in bin 6 is likely the start of the
run that the four warm-up captures have not yet removed. We have not run a longer
warm-up to confirm it, so the converged figures at those corners are a lower bound on the circuit's.

Over 10 mismatch seeds at tt the SFDR lies between 104.8 and 105.7 dB and HD3 between -105.2 and
-106.5 dBc. Mismatch raises HD2 from -134.5 dBc to between -119.5 and -132.0 dBc, still 14 dB below
HD3, and moves the aperture by at most 7 ps (0.311 to 0.318 ns). The spread of 83.5 to 88.4 dB that
the CI setting showed over the same seeds (``doc/crossed_corners.rst``) was the simulator's.

Input common mode
-----------------

With the input common mode at 1.1 and 1.3 V the hold runs at ss_125, ss_m40 and ff_m40 hold every
sample and every reading's common mode stays within 20 mV of VCM (worst 10.4 mV, ff_m40 at 1.3 V). The SFDR is
93.8 dB (ss_125, 1.1 V), 99.2 dB (ss_125, 1.3 V), 98.0 and 100.5 dB (ss_m40) and 110.3 and 109.2 dB
(ff_m40). The lowest figure, at ss_125 and 1.1 V, is again bin 6 with HD3 at -99.5 dBc. The input
common-mode range of 1.1 to 1.3 V is therefore met at the slow and fast corners with at least 27 dB
to the SFDR row. Runs at the review of the drawn core had refused both ends, because the bench's
preset put charge into VCM on the first track (``doc/failures.md``).

Every run
---------

The table below is written by ``tclsh scripts/converged_table.tcl build/converged/spec/hold
build/converged_check/spec/hold`` from the run folders.

.. include:: converged_runs.rst
