Crossed corners and mismatch
============================

The locked corners pair slow transistors with a low supply and fast ones with a high supply, and
always pair VDD and VDDL the same way. Each block's shortest bench was therefore run once more at the
crossings that the specification's ranges allow. The level shifters and transmission gates see the
sf and fs crossings at -40 and 125 C with both supply ends (``low`` is VDD 2.97 V with VDDL 1.08 V,
``high`` is 3.63 V with 1.32 V) and ``sf_m40_cross`` with VDD 3.63 V against VDDL 1.08 V, where the
level shifters' PMOS loads are strongest against the weakest pull-down. ``ff_125_low`` is fast and
hot at the low supply (leakage, droop, swing). ``ss_passives_bcs`` (ss, 2.97 V, 125 C) and
``ff_passives_wcs`` (ff, 3.63 V, -40 C) set the passives against the transistors, for the VCM
divider, the boost capacitor and the CMFB capacitor ratios.

The configuration is ``crossed/crossed.toml`` and the runs are ``make crossed`` (``signoff sim`` of
each bench at every corner of that file), outside CI, on the commit named below. The drawn blocks are
simulated from their extractions as in the sign-off. The tables are written by
``tclsh scripts/crossed_table.tcl build/signoff`` from the run folders.

Results
-------

No block stopped working or missed its budget at any crossing, so no case was added to a
configuration of its own. The smallest margins are these:

- phase_gen: CLK to phi2 3.45 ns at ss_passives_bcs (budget 4 ns at ss), non-overlap 0.64 ns at
  fs_m40_high (row 0.5 ns). The CLK-to-phi1e sensitivity to VDDL reaches 1.82 ps/mV at
  sf_m40_cross, where the slow level-shifter pull-down sees the lowest VDDL, against the 0.5 ps/mV
  aim, which the locked corners miss too (1.23 ps/mV at ss_m40).
- selftest: gain error -0.157% at fs_125_high (row 0.5%), shorted-input readback -0.078 mV at
  ss_passives_bcs (row 10 mV).
- The OTA's gain at +-0.4 V of swing, 71.2 dB at fs_125_low (budget 66 dB), the bootswitch's largest
  Ron, 26.5 ohm at ss_passives_bcs (budget 30 ohm), the CMFB's settled common-mode error, 3.84 mV
  at fs_m40_high (budget +-20 mV), and the bias current, 146 uA at ff_passives_wcs (budget 150 uA).
  The OTA and bias margins are given from VDS to VDSAT of the tightest device and stay above 0.13 V.

The capacitor array is passive and its bench prints nothing that a transistor corner moves, so it
was left out.

Runs, each ``signoff sim crossed/crossed.toml BENCH`` at every corner of that file (selftest with
``--samples 0``):

.. list-table::
   :header-rows: 1

   * - bench
     - commit
     - netlists
   * - ``phase_gen``, ``selftest``
     - db03247
     - phase_gen schematic; selftest on the whole circuit with the drawn blocks extracted and their
       fingers merged (``make pex``)
   * - ``cmfb_tran``
     - 652a7a4
     - CMFB (C2 of 250 fF) and OTA extracted, fingers merged
   * - ``ota_gain``
     - e3a4e45
     - OTA extracted by signoff, fingers unmerged
   * - ``bias_op`` (``--schematic``), ``bias_start``
     - e3a4e45
     - schematics (``bias_op`` probes OTA devices by name)
   * - ``bootswitch_ron``
     - 1bbc685
     - bootswitch extracted, fingers merged (``make pex``)

phase_gen
~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - corner
     - clk_phi1e_ns
     - clk_phi2_ns
     - nonoverlap_hold_ns
     - nonoverlap_track_ns
     - edge_ns
     - clk_phi1e_vddl_ps_per_mv
   * - sf_m40_low
     - 0.6607
     - 2.2672
     - 0.74582
     - 0.9168
     - 0.246892
     - 1.1165
   * - sf_m40_high
     - 0.4751
     - 1.8577
     - 0.64907
     - 0.84138
     - 0.209024
     - 0.2775
   * - sf_m40_cross
     - 0.6587
     - 2.041
     - 0.64883
     - 0.8412
     - 0.208827
     - 1.816
   * - sf_125_low
     - 0.8688
     - 3.1928
     - 1.01507
     - 1.14525
     - 0.352906
     - 0.7845
   * - sf_125_high
     - 0.6678
     - 2.6359
     - 0.87164
     - 1.0381
     - 0.298992
     - 0.28
   * - fs_m40_low
     - 0.6146
     - 2.2547
     - 0.74007
     - 0.88964
     - 0.287893
     - 0.623
   * - fs_m40_high
     - 0.47143
     - 1.8846
     - 0.64374
     - 0.8136
     - 0.248007
     - 0.1985
   * - fs_125_low
     - 0.8385
     - 3.2029
     - 1.01011
     - 1.1192
     - 0.40229
     - 0.507
   * - fs_125_high
     - 0.6652
     - 2.6736
     - 0.86836
     - 1.0128
     - 0.343905
     - 0.2055
   * - ff_125_low
     - 0.7566
     - 2.922
     - 0.9455
     - 1.0931
     - 0.333683
     - 0.475
   * - ss_passives_bcs
     - 0.9562
     - 3.4544
     - 1.03347
     - 1.0804
     - 0.409986
     - 0.846
   * - ff_passives_wcs
     - 0.4235
     - 1.7525
     - 0.65249
     - 0.889
     - 0.206548
     - 0.1785

selftest
~~~~~~~~

.. list-table::
   :header-rows: 1

   * - corner
     - gain_error_pct
     - short_mv
   * - sf_m40_low
     - -0.1216
     - -0.002
   * - sf_m40_high
     - -0.1403
     - -0.003
   * - sf_m40_cross
     - -0.1382
     - -0.003
   * - sf_125_low
     - -0.1164
     - -0.049
   * - sf_125_high
     - -0.1359
     - -0.003
   * - fs_m40_low
     - -0.1453
     - -0.003
   * - fs_m40_high
     - -0.1545
     - -0.003
   * - fs_125_low
     - -0.1294
     - -0.017
   * - fs_125_high
     - -0.1571
     - -0.003
   * - ff_125_low
     - -0.1128
     - -0.004
   * - ss_passives_bcs
     - -0.1460
     - -0.078
   * - ff_passives_wcs
     - -0.1297
     - -0.003

cmfb_tran
~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - corner
     - cmfb_ocm_error_mv
     - cmfb_captures_to_20mv
   * - sf_m40_low
     - 1.49467
     - 6
   * - sf_m40_high
     - 3.35788
     - 7
   * - sf_m40_cross
     - 3.35788
     - 7
   * - sf_125_low
     - 0.490283
     - 9
   * - sf_125_high
     - 1.72786
     - 10
   * - fs_m40_low
     - 2.1056
     - 6
   * - fs_m40_high
     - 3.83751
     - 6
   * - fs_125_low
     - 0.815733
     - 9
   * - fs_125_high
     - 1.93136
     - 10
   * - ff_125_low
     - 0.958356
     - 9
   * - ss_passives_bcs
     - 0.461294
     - 8
   * - ff_passives_wcs
     - 3.64827
     - 8

bootswitch_ron
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - corner
     - ron_max_ohm
     - ron_bow_ohm
   * - sf_m40_low
     - 13.2346
     - 0.01078
   * - sf_m40_high
     - 11.5282
     - -0.00366
   * - sf_m40_cross
     - 11.5282
     - -0.00366
   * - sf_125_low
     - 25.3035
     - -0.00069
   * - sf_125_high
     - 21.0947
     - -0.01763
   * - fs_m40_low
     - 12.0771
     - 0.00575
   * - fs_m40_high
     - 10.4987
     - -0.004646
   * - fs_125_low
     - 23.1688
     - -0.00687
   * - fs_125_high
     - 19.3539
     - -0.01823
   * - ff_125_low
     - 22.1718
     - -0.00894
   * - ss_passives_bcs
     - 26.5462
     - 0.00502
   * - ff_passives_wcs
     - 9.95911
     - -0.005075

ota_gain
~~~~~~~~

.. list-table::
   :header-rows: 1

   * - corner
     - a0_swing04_db
     - ugf_mhz
     - pm_deg
   * - sf_m40_low
     - 73.0026
     - 82.6107
     - 81.6758
   * - sf_m40_high
     - 73.096
     - 83.5264
     - 81.642
   * - sf_m40_cross
     - 73.096
     - 83.5264
     - 81.642
   * - sf_125_low
     - 71.4823
     - 59.9105
     - 82.2275
   * - sf_125_high
     - 71.653
     - 60.463
     - 82.1964
   * - fs_m40_low
     - 72.6474
     - 80.724
     - 81.93
   * - fs_m40_high
     - 72.7471
     - 81.6635
     - 81.894
   * - fs_125_low
     - 71.2221
     - 58.6689
     - 82.4538
   * - fs_125_high
     - 71.4045
     - 59.2361
     - 82.4209
   * - ff_125_low
     - 71.453
     - 60.6908
     - 82.2388
   * - ss_passives_bcs
     - 71.238
     - 57.8841
     - 82.4424
   * - ff_passives_wcs
     - 72.9814
     - 84.7399
     - 81.6299

bias_op
~~~~~~~

.. list-table::
   :header-rows: 1

   * - corner
     - bias_current_ua
     - vcmref_error_mv
     - tail_margin_v
     - load_margin_v
     - sink_margin_v
   * - sf_m40_low
     - 143.276
     - -0.0433172
     - 0.664915
     - 0.211493
     - 0.139472
   * - sf_m40_high
     - 145.305
     - -0.0554155
     - 1.32155
     - 0.215789
     - 0.140441
   * - sf_m40_cross
     - 145.305
     - -0.0554155
     - 1.32155
     - 0.215789
     - 0.140441
   * - sf_125_low
     - 142.771
     - -0.069435
     - 0.709195
     - 0.282349
     - 0.18667
   * - sf_125_high
     - 144.345
     - -0.0926992
     - 1.36572
     - 0.287457
     - 0.187946
   * - fs_m40_low
     - 143.368
     - -0.058376
     - 0.60162
     - 0.208265
     - 0.135983
   * - fs_m40_high
     - 145.449
     - -0.073319
     - 1.25811
     - 0.212729
     - 0.136932
   * - fs_125_low
     - 142.845
     - -0.0927642
     - 0.646663
     - 0.28107
     - 0.180587
   * - fs_125_high
     - 144.455
     - -0.12163
     - 1.30306
     - 0.286421
     - 0.181825
   * - ff_125_low
     - 143.223
     - -0.120993
     - 0.739374
     - 0.283761
     - 0.177711
   * - ss_passives_bcs
     - 142.413
     - -0.0427778
     - 0.616145
     - 0.280399
     - 0.189345
   * - ff_passives_wcs
     - 145.924
     - -0.0836333
     - 1.35208
     - 0.218084
     - 0.135321

bias_start
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - corner
     - start_error_pct
   * - sf_m40_low
     - 2.97328E-05
   * - sf_m40_high
     - 0.00120362
   * - sf_m40_cross
     - 0.00120362
   * - sf_125_low
     - 7.82541E-06
   * - sf_125_high
     - 2.98428E-05
   * - fs_m40_low
     - 3.45749E-05
   * - fs_m40_high
     - 1.4687E-05
   * - fs_125_low
     - 1.94949E-05
   * - fs_125_high
     - 1.45437E-05
   * - ff_125_low
     - 9.82319E-06
   * - ss_passives_bcs
     - 2.80453E-05
   * - ff_passives_wcs
     - 0.00117636

Mismatch
--------

The hold bench was run with 10 fixed mismatch seeds at tt and at ff_m40, the corner with the
shortest aperture (``make mismatch``, that is ``signoff sim crossed/mismatch.toml hold --corner
tt,ff_m40`` with ``crossed/mismatch.toml``, at commit db03247, outside CI). The table is written by
``tclsh scripts/mismatch_table.tcl`` from the run folders. The last column is the reading with the
largest distance of the output common mode from VCM over the whole run.

Every seed holds all 32 samples. SFDR stays between 83.5 and 94.1 dB (row 66 dB, stretch 72 dB). At
tt the seeds spread it over about 4 dB, as much as the nominal run moved with the last phase_gen
change, because at this level the 32-point spectrum shows no harmonic structure. These runs use the
CI setting, whose SFDR is the simulator's floor. Converged runs with 10 fixed seeds at tt read
104.8 to 105.7 dB (``doc/converged_sfdr.rst``). The fitted aperture
moves by less than 10 ps with mismatch (0.313 to 0.320 ns at tt, 0.243 to 0.247 ns at ff_m40), so
its spread comes from the corners, not from mismatch. The output common mode stays within 9 mV of
VCM (row 20 mV), about 4 mV higher at ff_m40 than at tt, which is the settled CMFB error of the
block (``cmfb_tran``). The locked 30-seed runs of the test mode at tt are in the README.

.. list-table::
   :header-rows: 1

   * - run
     - held_samples
     - sfdr_db
     - aperture_ns
     - common mode - VCM, worst (mV)
   * - tt
     - 32
     - 86.777
     - 0.3163
     - 4.0
   * - tt_sample_1
     - 32
     - 83.542
     - 0.3172
     - 5.1
   * - tt_sample_2
     - 32
     - 86.038
     - 0.3161
     - 5.2
   * - tt_sample_3
     - 32
     - 83.729
     - 0.3147
     - 4.7
   * - tt_sample_4
     - 32
     - 87.021
     - 0.3133
     - 2.3
   * - tt_sample_5
     - 32
     - 87.068
     - 0.3186
     - 4.6
   * - tt_sample_6
     - 32
     - 87.537
     - 0.3147
     - 3.9
   * - tt_sample_7
     - 32
     - 86.034
     - 0.3202
     - 4.3
   * - tt_sample_8
     - 32
     - 88.407
     - 0.3136
     - 4.1
   * - tt_sample_9
     - 32
     - 86.763
     - 0.3150
     - 5.3
   * - tt_sample_10
     - 32
     - 87.839
     - 0.3195
     - -3.8
   * - ff_m40
     - 32
     - 88.128
     - 0.2445
     - 7.7
   * - ff_m40_sample_1
     - 32
     - 89.565
     - 0.2448
     - 8.3
   * - ff_m40_sample_2
     - 32
     - 92.494
     - 0.2444
     - 8.9
   * - ff_m40_sample_3
     - 32
     - 91.425
     - 0.2437
     - 8.1
   * - ff_m40_sample_4
     - 32
     - 88.077
     - 0.2430
     - 5.9
   * - ff_m40_sample_5
     - 32
     - 90.714
     - 0.2460
     - 8.4
   * - ff_m40_sample_6
     - 32
     - 94.121
     - 0.2438
     - 7.3
   * - ff_m40_sample_7
     - 32
     - 89.576
     - 0.2468
     - 7.9
   * - ff_m40_sample_8
     - 32
     - 84.730
     - 0.2431
     - 7.7
   * - ff_m40_sample_9
     - 32
     - 93.849
     - 0.2437
     - 8.8
   * - ff_m40_sample_10
     - 32
     - 91.509
     - 0.2464
     - 5.0
