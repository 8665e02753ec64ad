gushold datasheet
=================

gushold is a differential sample-and-hold on IHP SG13G2 for the reference path of a
background-calibrated pipelined ADC. Every N clocks of the 50 MHz main clock (N from 4 to 512) it
samples the input on the main converter's sampling edge (CLK rising) and holds it for a slow
delta-sigma converter, whose results train the pipeline's LMS correction. The analog core runs on
sg13_hv devices from 3.3 V, and its sequencer on sg13g2_stdcell from the 1.2 V logic supply. There
is no trim, so every figure below is untrimmed.

The sampling network is bottom-plate flip-around. The capacitor that samples the input (2 pF a
side) is the one that closes the hold loop around a fully differential folded-cascode OTA, so the
held gain does not depend on capacitor matching. Constant-Vgs bootstrapped switches take the input,
and a switched-capacitor CMFB sets the output common mode. In test mode the same bottom-plate
switches sample +VREF, -VREF or a shorted input, so a tester can check gain and offset without a
precision analog source.

.. code-block:: text

             CLK  RST_N  TEST  N[9:0]                              (1.2 V)
              |     |     |     |
        +-----v-----v-----v-----v-----+
        |  sequencer, sg13g2_stdcell  |--> CAPTURE, READY, N_CLAMPED
        +-------+------------+--------+
             WIN|        MODE|
        +-------v------------v--------+
        |  phase_gen, clocked by CLK  |  TRK gate, level shifters, non-overlap, drivers (3.3 V)
        +--+----+----+----+-----------+
      phi1e|phi1|phi2|sel
   INP -> bootswitch -> BPP --+-- cap_array (2 pF a side) --+-- SUMP --> ota -+-> OUTP
   INN -> bootswitch -> BPN --+   sample_switches           +-- SUMN -->     -+-> OUTN
   VREFP, VREFN -----------------> (+-VREF or VCM on BP in phi1)               |
                                   (SUM to VCM, OUTP to OUTN in phi1e,        cmfb
                                    BP to OUT in phi2)                          |
   IBIAS, VREFP, VREFN --> bias ---> VBP VBPC VBNC VBN VCMREF VCM --------------+

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 20 10 12 58

   * - Pin
     - Direction
     - Level
     - Description
   * - INP, INN
     - in
     - analog
     - 1.6 Vpp differential full scale, common mode 1.2 V (range below)
   * - OUTP, OUTN
     - out
     - analog
     - held output, common mode VCM, 1 pF a side
   * - VREFP, VREFN
     - in
     - analog
     - 1.6 V and 0.8 V, a 0.8 V differential reference
   * - IBIAS
     - in
     - analog
     - 10 uA into the pin
   * - CLK
     - in
     - 1.2 V
     - 50 MHz main clock, the rising edge samples
   * - RST_N
     - in
     - 1.2 V
     - reset, active low
   * - TEST
     - in
     - 1.2 V
     - test mode, taken when a window opens
   * - N[9:0]
     - in
     - 1.2 V
     - clocks between captures, 4 to 512, taken when a window opens
   * - CAPTURE
     - out
     - 1.2 V
     - high at the captured CLK edge alone
   * - READY
     - out
     - 1.2 V
     - held value settled, rises 60 ns after the captured edge
   * - N_CLAMPED
     - out
     - 1.2 V
     - N was outside 4 to 512 and is clamped
   * - VDD, VDDL, VSS
     - supply
     - 3.3 V, 1.2 V, 0 V
     - analog supply, logic supply, common ground

TEST and N are read without a synchronizer, so they must come from registers clocked by CLK.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Range
   * - VDD
     - 2.97 to 3.63 V
   * - VDDL
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 125 C
   * - CLK
     - 50 MHz
   * - IBIAS
     - 10 uA
   * - VREFP - VREFN
     - 0.8 V, common mode 1.2 V
   * - Input
     - 1.6 Vpp differential, common mode 1.1 to 1.3 V
   * - Load
     - 1 pF a side
   * - Input source
     - 25 ohm a side
   * - VREFP, VREFN source
     - 10 ohm each

Every row is measured with these sources. The test-mode gain error grows with the reference source
impedance, and with the references driven through 100 ohm it fails its limit at ss_125: -0.67%
against -0.24% through 10 ohm (``signoff sim`` of the selftest bench at ss_125 on a copy of commit
c8b43a8 with the fixture's two reference resistors at 100 ohm, beside an unchanged copy, outside CI).
The aperture delay includes the input source's lag.

The corners that every row is judged at are tt (3.3 V, 27 C, VDDL 1.2 V), ss_125 and ss_m40
(2.97 V, VDDL 1.08 V, passives wcs) and ff_m40 (3.63 V, VDDL 1.32 V, passives bcs).

Operation
---------

The sequencer raises WIN on the CLK rising edge one period before the captured edge. phase_gen
forms TRK = WIN and not CLK, so track lasts the last low half-period and ends on the captured edge
through a fixed gate path. During track phi1e holds SUM at VCM and shorts OUTP to OUTN, and phi1
connects the bottom plates to the source that MODE selects. phi1e falls first, which is the sampling
instant, then phi1, and phi2 closes the bottom plates onto the outputs. The held value is read 50 ns
after the captured edge, and READY marks it 60 ns after that edge.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Event (N = 4, capture at 0 ns)
     - What happens
   * - 0 ns, CLK rising
     - WIN and CAPTURE fall, the input is sampled, the hold starts
   * - 60 ns, CLK rising
     - READY rises, the held value is settled; WIN and CAPTURE rise for the next window
   * - 70 ns, CLK falling
     - track starts, READY falls
   * - 80 ns, CLK rising
     - next captured edge

After RST_N rises the sequencer makes 20 captures at N = 4 with CAPTURE and READY held low, so a CMFB
control left at a rail by a long reset settles first, and then runs the programmed N. In test mode
it steps through +VREF, -VREF and the shorted input, each held N clocks, and then a +VREF capture
held 16N clocks, so droop can be read early and late. The sequencer is described in
``doc/sequencer.rst``.

Performance
-----------

Every row of the specification and the project's own rows, from the clean-clone run of ``.ci/run``
at commit 6e4c3d3 (``make test``, empty HOME, 29 minutes on 8 cores), in which the gushold
configuration ended SIGNOFF OPEN with only the stress row open and every block configuration
SIGNOFF PASS. The drawn bootswitch, capacitor array, OTA and CMFB are simulated from their extracted
layouts (capacitance only, parallel fingers merged); phase_gen, sample_switches and bias are
schematics with estimated wire loads. droop, noise and noise_schematic run at 125 C at each corner,
startup at both VDDL ends, stress at -40 and 125 C at ff_m40, and each column gives the worst value
at that corner. The noise figures are estimates from .noise, as the specification defines them. The
margin is the distance from the worst value to the nearest limit. The table is written by
``tclsh scripts/datasheet_table.tcl`` from that run's ``spec/values.csv``.

.. generated by scripts/datasheet_table.tcl from the clean-clone run of commit 6e4c3d3

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss_125
     - ss_m40
     - ff_m40
     - worst
     - margin
   * - function_tt
     - 32
     - 32
     -
     -
     -
     - 32
     - 0
   * - function
     - 32
     - 32
     - 32
     - 32
     - 32
     - 32
     - 0
   * - sfdr
     - at least 66 dB
     - 86.78
     - 86.94
     - 86.57
     - 88.13
     - 86.57
     - 20.57 dB
   * - sfdr_stretch (stretch)
     - at least 72 dB
     - 86.78
     - 86.94
     - 86.57
     - 88.13
     - 86.57
     - 14.57 dB
   * - settling
     - -0.5 to 0.5 mV
     - -0.0015
     - -0.0126
     - -0.0032
     - -0.0027
     - -0.0126
     - 0.4874 mV
   * - droop
     - -0.5 to 0.5 mV
     - 0.0034
     - -0.0082
     - -0.0082
     - 0.0095
     - 0.0095
     - 0.4905 mV
   * - ota_phase_margin
     - at least 60 deg
     - 81.07
     - 80.54
     - 80.83
     - 80.83
     - 80.54
     - 20.54 deg
   * - cmfb_phase_margin
     - at least 55 deg
     - 88.02
     - 88.19
     - 87.86
     - 88.05
     - 87.86
     - 32.86 deg
   * - noise
     - at most 200 uV
     - 168.8
     - 165
     - 165
     - 175
     - 175
     - 24.97 uV
   * - noise_schematic
     - at most 200 uV
     - 175.7
     - 170.8
     - 170.8
     - 183.3
     - 183.3
     - 16.66 uV
   * - test_gain_error
     - -0.5 to 0.5 %
     - -0.1408
     - -0.2373
     - -0.1264
     - -0.1486
     - -0.2373
     - 0.2627 %
   * - test_gain_error_mismatch
     - -0.5 to 0.5 %
     - -0.1447
     -
     -
     -
     - -0.1447
     - 0.3553 %
   * - test_short
     - -10 to 10 mV
     - -0.003
     - -0.492
     - -0.002
     - -0.004
     - -0.492
     - 9.508 mV
   * - test_short_mismatch
     - -10 to 10 mV
     - -5.324
     -
     -
     -
     - -5.324
     - 4.676 mV
   * - power
     - at most 7.5 mW
     - 2.572
     -
     -
     -
     - 2.572
     - 4.928 mW
   * - startup
     - at most 2000 ns
     - 90.12
     - 90.13
     - 90.13
     - 90.1
     - 90.13
     - 1910 ns
   * - model_agreement
     - -3 to 3 dB
     - 0.048
     -
     -
     -
     - 0.048
     - 2.952 dB
   * - model_sndr_stretch (stretch)
     - at least 66 dB
     - 71.78
     - 70.59
     - 73.22
     - 72.66
     - 70.59
     - 4.588 dB
   * - sequencer_bench
     - at most 0
     - 0
     -
     -
     -
     - 0
     - 0
   * - sequencer_reset
     - at most 0
     - 0
     -
     -
     -
     - 0
     - 0
   * - flow_violations
     - at most 0
     - 0
     -
     -
     -
     - 0
     - 0
   * - setup_slack_slow
     - at least 0 ns
     - 7.196
     -
     -
     -
     - 7.196
     - 7.196 ns
   * - hold_slack_slow
     - at least 0 ns
     - 0.2655
     -
     -
     -
     - 0.2655
     - 0.2655 ns
   * - setup_slack_fast
     - at least 0 ns
     - 7.586
     -
     -
     -
     - 7.586
     - 7.586 ns
   * - hold_slack_fast
     - at least 0 ns
     - 0.1259
     -
     -
     -
     - 0.1259
     - 0.1259 ns
   * - cosim_warmup
     - 20
     - 20
     -
     -
     -
     - 20
     - 0
   * - cosim_sequence
     - 4
     - 4
     -
     -
     -
     - 4
     - 0
   * - cosim_rules
     - at most 0
     - 0
     -
     -
     -
     - 0
     - 0
   * - cosim_gain_error
     - -0.5 to 0.5 %
     - -0.1424
     -
     -
     -
     - -0.1424
     - 0.3576 %
   * - cosim_short
     - -10 to 10 mV
     - -0.003
     -
     -
     -
     - -0.003
     - 9.997 mV
   * - cosim_ready_hold
     - at most 0.5 mV
     - 0.0012
     -
     -
     -
     - 0.0012
     - 0.4988 mV
   * - stress
     - at least 0 V
     -
     -
     -
     - -0.8044
     - -0.8044
     - -0.8044 V
   * - startup_rail
     - at most 2000 ns
     - 740.1
     - 740.1
     - 580.1
     - 820.1
     - 820.1
     - 1180 ns
   * - aperture
     - -0.5 to 0.5 ns
     - 0.3163
     - 0.3778
     - 0.3672
     - 0.2445
     - 0.3778
     - 0.1222 ns
   * - clk_to_phi2
     - at most 4 ns
     - 2.343
     - 3.605
     - 2.6
     - 1.652
     - 3.605
     - 0.3952 ns
   * - nonoverlap
     - at least 0.5 ns
     - 0.7779
     - 1.158
     - 0.8595
     - 0.563
     - 0.563
     - 0.06303 ns
   * - nonoverlap_track
     - at least 0.5 ns
     - 0.9371
     - 1.285
     - 1.033
     - 0.7253
     - 0.7253
     - 0.2253 ns

The schematic column below is the whole run of commit 7399b3b, the first build, with every block a
schematic and the bench strobe in place of the sequencer; only its worst corner was kept. The noise
row is also estimated on the schematic netlists in every run (noise_schematic).

.. list-table::
   :header-rows: 1

   * - row
     - schematic, 7399b3b, worst
     - extracted, 6e4c3d3, worst
   * - SFDR (CI setting)
     - 84.5 dB
     - 86.6 dB
   * - settling
     - 0.012 mV
     - -0.0126 mV
   * - droop
     - -0.009 mV
     - 0.0095 mV
   * - OTA phase margin
     - 81.1 deg
     - 80.5 deg
   * - CMFB phase margin
     - 88.2 deg
     - 87.9 deg
   * - noise
     - 180.0 uV
     - 175.0 uV (schematic netlists: 183.3 uV)
   * - test-mode gain error
     - -0.161%
     - -0.237%
   * - shorted-input readback
     - -0.09 mV
     - -0.49 mV
   * - power
     - 2.33 mW
     - 2.57 mW
   * - start-up
     - 1700 ns, with the rail starts
     - 90.1 ns from 0 V, 820.1 ns from a rail

The rows on one corner are judged at tt by the configuration's reason: power, the model's agreement,
and the logic, which is timed at its own corners by the flow. The sequencer rows, the flow rows and
the cosim rows are the logic's. The SFDR row's figure is the CI run's floor, below the converged
figures under Linearity. The stress row (the project's own, device ratings against the 3.63 V supply
maximum) is not met after three recorded attempts (``doc/stress/``, ``doc/failures.md``): starts from a
CMFB rail kick the C2 and Cs plates past the rails, and every rail-to-rail edge kicks its own node
past a rail through the gate-drain capacitance.

Each drawn block also has a configuration of its own with one row, all SIGNOFF PASS in the same
run, with clean DRC (the kit's KLayout deck) and LVS:

.. list-table::
   :header-rows: 1

   * - block
     - row
     - worst
     - limit
   * - bootswitch
     - tracking HD3 at 9.77 MHz
     - -124.6 dBc (ss_125)
     - -80 dBc
   * - cap_array
     - summing-node parasitic
     - 27.7 fF (every corner)
     - at most 50 fF
   * - ota
     - DC gain at +-0.4 V of swing
     - 71.2 dB (ss_125)
     - 66 dB
   * - cmfb
     - settled output common-mode error
     - +4.75 mV (ff_m40)
     - +-20 mV

Four planted faults were caught in that run: a half-width N-side summing-node reset switch
(test_short), the VBNC bias diode three times too wide (test_gain_error, and it moves the model's SFDR
at ss_125 from 95.6 to 83.4 dB), an off-by-one in the sequencer's hold counter (sequencer_bench) and
a missing TopVia2 in the capacitor array (its LVS).

Aperture
--------

The held value is the input at the instant the SUM switch opens, about 0.1 to 0.2 ns before phi1e
crosses VDD/2, less the network's lag. The fitted aperture delay from CLK rising, with the input
through 25 ohm a side, is 0.24 ns (ff_m40), 0.32 ns (tt), 0.37 ns (ss_m40) and 0.38 ns (ss_125) in
the CI run, a spread of 0.13 ns over the corners (the aperture row, within 0.5 ns of CLK), and it
moves by at most 7 ps over 10 mismatch seeds at tt (converged runs). The path from CLK to phi1e is the only timing that sets it. Its sensitivity to VDDL, printed by
the phase_gen bench, is 0.18 ps/mV at ff_m40, 0.39 at tt, 0.86 at ss_125 and 1.23 at ss_m40, and
1.82 ps/mV at the crossed corner sf_m40_cross (``doc/crossed_corners.rst``). The 0.5 ps/mV aim is
met at tt and ff_m40 only. CLK to phi2, the start of the hold, is 1.65 ns (ff_m40) to 3.60 ns
(ss_125), and the non-overlap is at least 0.56 ns (ff_m40). These figures are from the CI run above.

Linearity
---------

The SFDR row is judged on the CI hold run, whose figure is a floor set by the simulator: at the
default reltol the phi1e edge moves by several ps between captures and holds the 32-point SFDR near
87 dB. The IP's SFDR in steady state is that of the converged runs (gear, reltol 1e-4, trtol 1),
which keep the edge spread below 0.3 ps. ``doc/converged_sfdr.rst`` has every run.

The converged runs (``make converged``, on the circuit and hold bench of commit 2b9f459) read:

.. list-table::
   :header-rows: 1

   * - run
     - SFDR
     - HD3
     - edge spread
   * - tt
     - 105.7 dB
     - -105.9 dBc
     - 0.14 ps
   * - ss_125
     - 96.5 dB
     - -99.8 dBc
     - 0.25 ps
   * - ss_m40
     - 100.8 dB
     - -102.8 dBc
     - 0.16 ps
   * - ff_m40
     - 110.0 dB
     - -110.0 dBc
     - 0.08 ps
   * - tt, 10 mismatch seeds
     - 104.8 to 105.7 dB
     - -105.2 to -106.5 dBc
     - 0.14 to 0.18 ps
   * - input common mode 1.1 V (ss_125, ss_m40, ff_m40)
     - 93.8, 98.0, 110.3 dB
     - -99.5, -104.1, -110.3 dBc
     - 0.09 to 0.29 ps
   * - input common mode 1.3 V (ss_125, ss_m40, ff_m40)
     - 99.2, 100.5, 109.2 dB
     - -99.9, -100.5, -109.2 dBc
     - 0.06 to 0.18 ps

The worst converged SFDR is 93.8 dB (ss_125, input common mode 1.1 V), 27.8 dB above the row and
21.8 dB above the stretch row. At tt and the slow corners the largest spur is bin 6, not a harmonic, and the
second measured sample carries the largest fit residual in every run, so the figures there are
likely held down by the start of the run and are a lower bound. HD2 stays at -117 dBc or lower at the corners and at
-119.5 dBc or lower over mismatch, so the differential circuit cancels it. The tt run at a ten times
tighter reltol reads 105.6 dB, 0.14 dB from the setting used.

Crossed corners and mismatch
----------------------------

Each block's shortest bench was run at the crossings of process, supply, temperature and passives
that the specification's ranges allow (``doc/crossed_corners.rst``). No block stopped working or
missed a budget at any crossing. The smallest margins were the phase generator's non-overlap
(0.64 ns at fs_m40_high against 0.5 ns), CLK to phi2 (3.45 ns at ss_passives_bcs against 4 ns), the
bootswitch's Ron (26.5 ohm against 30 ohm) and the bias current (146 uA against 150 uA).

Mismatch runs with fixed seeds cover the test mode (30 seeds at tt in every CI run) and the hold run
(10 seeds at tt, converged, above; 10 seeds at tt and ff_m40 at the CI setting in
``doc/crossed_corners.rst``, where every seed held 32 of 32 samples and the common mode stayed within
9 mV of VCM).

Power and start-up
------------------

Supply power at tt, 50 MHz and N = 4 is 2.57 mW (the power row, against 7.5 mW), almost all of it
from VDD. From 0 V with VDDL at either end the first settled held value comes 90.1 ns after both
supplies reach 90% (startup row). From reset with the supplies up and the CMFB control at a rail it
comes within 580 to 820 ns (the project's startup_rail row, worst ff_m40 from VDD), inside the 20
warm-up captures at N = 4 (1600 ns) that the sequencer makes after reset. Both start-up figures
are for a DC input. From 0 V with a full-scale sine the held values settle with the output common
mode, which at the slow corners takes most of the 20 warm-up captures, so the first marked records
after power-up read a lower SFDR than the steady-state figures under Linearity.

Test mode
---------

The test mode samples +VREF, -VREF or VCM on the bottom plates through the reference switches, then
holds them through the normal network. It checks the reference switches, the sampling capacitors,
the flip-around network, the OTA (gain error and offset) and the CMFB (the common mode of every
reading). It does not exercise the bootstrapped input switches: an open boost capacitor or a stuck
bootswitch passes the whole test sequence, so the input path must be checked with an analog signal.

Real-number model
-----------------

``model/gushold_model.sv`` is a SystemVerilog model of the sample-and-hold for long records, run in
Verilator. On each captured edge it takes the input at the fitted aperture after CLK, applies the
bootswitch's tracking gain and cubic term, solves the hold loop with the OTA's static transfer
(the differential input that holds each output level, a degree-5 fit), applies the settled fraction
at the 50 ns reading and one seeded Gaussian draw of the held noise, and lets the result droop with
the summing-node leakage until the next track. Its parameters come from four block runs at the
corner being run (``benches/model/``), and the model bench prints one line a parameter naming its
run.

The model bench (``meas/model_bench.tcl``) runs at every corner: the block runs, a Verilator build,
4096 coherent samples at bin 3203 with noise (the stretch row model_sndr) and the hold bench's 32
samples without noise. At tt it also runs one converged transistor hold run (reltol 1e-4, trtol 1) and
prints the model's SFDR minus the transistors' on those 32 samples (the model_agreement row). From
the CI run above:

.. list-table::
   :header-rows: 1

   * - corner
     - SNDR, 4096 samples
     - SFDR, 32 samples, no noise
     - A0
     - held noise
     - aperture
   * - tt
     - 71.8 dB
     - 105.8 dB
     - 72.6 dB
     - 144 uV
     - 0.316 ns
   * - ss_125
     - 70.6 dB
     - 95.6 dB
     - 71.7 dB
     - 165 uV
     - 0.376 ns
   * - ss_m40
     - 73.2 dB
     - 108.8 dB
     - 72.9 dB
     - 122 uV
     - 0.366 ns
   * - ff_m40
     - 72.7 dB
     - 112.4 dB
     - 73.1 dB
     - 130 uV
     - 0.244 ns

At tt the transistor run reads 105.711 dB with an edge spread of 0.14 ps and HD3 at -105.95 dBc, and
the model 105.759 dB with HD3 at -105.76 dBc, so the agreement is 0.05 dB against the 3 dB row. The
model's HD3 comes almost wholly from the OTA's static transfer in the hold loop, the bootswitch's
term being near -127 dBc. The worst SNDR, 70.6 dB at ss_125, is set by the held noise, and meets the
66 dB stretch row. The model sees no start of the run, so at ss_125 and ss_m40 its SFDR is higher
than the converged transistor runs, whose largest spur there is bin 6 and not a harmonic (under
Linearity). The model's held noise is the noise bench's estimate at the corner's own temperature,
not at 125 C.

Sequencer
---------

The sequencer is 227 cells with 43 flip-flops after Yosys (3823 um2 of cell area at typical). The
stock OpenROAD flow places and routes it on ihp-sg13g2 at 50 MHz with a 5% derate and times it with
the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, one at a time.

From the flow bench of the CI run above (``flow/run.tcl``):

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - route violations
     - 0
   * - setup and hold slack, slow (1.08 V, 125 C)
     - 7.20 and 0.27 ns
   * - setup and hold slack, fast (1.32 V, -40 C)
     - 7.59 and 0.13 ns
   * - cell area after the flow
     - 4656 um2
   * - core area
     - 8578 um2 (94.6 by 90.7 um, in a 130 by 130 um die with its power ring)

The SDC holds WIN and MODE to at least 0.3 ns after CLK rises and 1 ns before CLK falls at both
corners, so they meet the phase generator's track gate without a runt. The sequencer bench checks the
RTL and the gate netlist against the model (0 failures), the reset test of the gate netlist reads 0
unknown outputs, and the cosim rows show the gate netlist driving the transistors through reset, the
20 warm-up captures and the test sequence at tt: 20 warm-up captures, 4 test captures in MODE 01,
10, 11 and 01, no rule broken, a test-mode gain error of -0.142% and a shorted-input readback of
-0.003 mV.

Area
----

The drawn blocks' areas are ``CELL.area_um2`` of each block's own configuration in the CI run above,
and the sequencer's is the core area of its flow. phase_gen, sample_switches and bias are not drawn,
so their area is not known and is not in the sum.

.. list-table::
   :header-rows: 1

   * - block
     - area
   * - bootswitch, two
     - 2 x 8380.3 um2
   * - cap_array
     - 9849.8 um2
   * - ota
     - 5337.5 um2
   * - cmfb
     - 1164.9 um2
   * - drawn analog core
     - 33112.8 um2
   * - sequencer (core area of its flow)
     - 8578.5 um2
   * - sum
     - 41691.3 um2

Plots
-----

Held samples of the converged hold run at tt and their 32-point spectrum (``make plots`` from the
run folder of ``make converged``):

.. image:: hold.png

The full-scale step of the settle bench at tt, 50 ns reading marked, with the 0.5 mV band
(``make plots`` from the CI run above):

.. image:: settle.png

The model's 4096 held samples at tt, noise on (``make plots`` from the CI run above):

.. image:: model_spectrum.png

The drawn blocks, rendered from the GDS that ``make layout`` writes (``make layout-png``):

.. image:: layout_bootswitch.png
.. image:: layout_cap_array.png
.. image:: layout_ota.png
.. image:: layout_cmfb.png
