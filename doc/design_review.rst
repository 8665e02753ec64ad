Design review
=============

The plan was reviewed before any circuit existed. Each finding below came with a concrete failing case,
and the plan was changed before design work began. The second table holds the cases of a second
reading of the plan, which were taken along with the first transistor build, the third the
findings on that build itself, which were taken along with the drawn core, and the fourth the
findings on the drawn core, which were taken along with the model and the sequencer. No limit of
the specification was eased for any of them.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ss_m40 with a full-scale sine at bin 25 (49 mV/ns), the SUM switch opens 0.15 ns before phi1e
       crosses VDD/2 and the network lags by 0.1 ns, so 10 to 18 of 32 samples miss the input at the
       phi1e crossing by 11 to 16 mV, while a capture on the wrong CLK edge still read 32 of 32.
     - serious
     - The held values are fitted to the input from the CLK edge (delay, gain, offset). A capture counts
       only with a delay of -1 to +4 ns (0 to 4 ns until finding 15), a gain within 1% and a residual
       within 10 mV, and hold prints the fitted aperture delay.
     - Picker tests ``fit-1.1``, ``fit-1.2``, ``fit-1.4`` and ``hold-1.1``, ``hold-2.2`` (0.3 ns delay
       counts, 10 ns shift and gain of 2 fail); the hold run at every corner.
   * - 2
     - In frozen hold, SUM and the CMFB sense node see only capacitors and off switches, so the .op puts
       the sense node near 0.1 to 0.3 V and the outputs in the PMOS cascodes' triode region.
     - serious
     - Bench-only noiseless DC paths to the settled values of SUM and each C1 node, and the deck prints
       no figure unless the operating point's output common mode is within 20 mV of VCM. The paths are
       1 Gohm, because 1 Tohm lost the operating point to gmin and junction leakage at 125 C. Their poles
       lie below 100 Hz.
     - ``benches/loop.spice`` and ``benches/noise.spice`` at every corner.
   * - 3
     - C1 starts 0.3 to 2 V from VCM - VCMREF and each capture removes only 29% of that, so after the
       droop bench's one capture the low output sits below the 0.8 V swing floor.
     - serious
     - Transient benches start from ``.ic`` on OUT, SUM and the sense node (values from the bias
       operating point), and fail unless the output common mode lies within 20 mV of VCM before the
       first measured capture.
     - ``benches/include/preset.spice`` in hold, settle, droop and selftest, and the common-mode check
       in the post scripts.
   * - 4
     - A lost capture leaves the previous value held, so settle reads 0.000 mV, droop reads no droop and
       startup reads the first sample time.
     - serious
     - One Tcl capture check in every transient bench: exactly one phi1e fall and one phi2 rise in each
       window, and a held value that fits the input. No figure is printed when it fails.
     - ``capture-2.1``, ``capture-2.2``, ``hold-3.3``, ``hold-3.4``, ``droop-1.6`` and ``startup-1.7``
       (missing and doubled phi1e falls must fail).
   * - 5
     - VDD 3.63 V with VDDL 1.08 V, where the level shifters' PMOS loads are strongest against the
       weakest pull-down, was never simulated, and a stress check against 3.63 V passed a thin-oxide
       input with 2.3 to 2.6 V on its drain.
     - serious
     - startup runs every corner at VDDL 1.08 and 1.32 V, the level-shifter cascode gates sit at VDDL,
       and a stress bench checks the kit's ratings per device type.
     - The startup row at both VDDL ends; ``benches/stress.spice`` at ff_m40, -40 and 125 C.
   * - 6
     - Once a block is drawn, the noise row would judge only the extraction, and the schematic
       estimate that the specification also asks for would be lost.
     - serious
     - The noise deck computes noise_schematic_uv from the xschem netlists under renamed subcircuits
       (``build/schematic``), beside noise_uv.
     - ``benches/noise.spice`` at every corner, 125 C.
   * - 7
     - At ss_125 with 1.9 pF of effective load, 36 MHz GBW and 60 deg of phase margin, the two-pole
       envelope leaves 1.1 mV at 50 ns where one pole predicted 0.09 mV.
     - serious
     - OTA budget of 65 deg in hold at every corner (the locked row stays at 60 deg), GBW of 55 MHz into
       1.9 pF at ss_125, and 4 ns of phase delay at the slow corners.
     - settle and loop at ss_125.
   * - 8
     - About 150 CPU-minutes of benches would not fit the CI budget.
     - minor
     - ``.ic`` starts instead of warm-up captures, a minutes value on droop, one transistor hold run in
       the model bench.
     - The CI run time.
   * - 9
     - .noise to 1 GHz catches about half of a track pole near 1 GHz, and flicker was left out.
     - minor
     - The sampled term is 2kT/(beta Cs) with beta and Cs from .ac in the same deck, and a 60 uV
       flicker budget sets the input pair and sink areas.
     - ``benches/noise.spice``.
   * - 10
     - The bootswitch Ron budget could not be met with its bulk at VSS.
     - minor
     - The body-effect part of Ron only makes HD2, which cancels, so the block budget is differential
       tracking HD3 of -80 dBc.
     - ``benches/blocks/bootswitch_hd3.spice`` at every corner.
   * - 11
     - The shorted-input budget left out 1/beta.
     - minor
     - Input offset 3 sigma within 6 mV, 7.2 mV at the output.
     - test_short_mismatch (30 seeds at tt).
   * - 12
     - The droop budget confused fA and pA.
     - minor
     - 20 pA of summing-node leakage mismatch (0.1 mV in 10 us).
     - droop at every corner, 125 C.
   * - 13
     - WIN switching together with CLK leaves a 30 to 60 ps runt on TRK.
     - minor
     - Bench strobes come from kit flip-flops clocked by CLK.
     - ``benches/include/fixture.spice``.
   * - 14
     - A 1 Mohm IBIAS shunt takes 1 uA of the 10 uA.
     - minor
     - 100 Mohm source resistance.
     - ``benches/include/fixture.spice``.

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The plan preset every transient bench with ``.ic``, startup included, so C1 started next to its
       settled charge and a CMFB that sticks from an empty C1 would still start in time.
     - serious
     - startup starts from 0 V on every node (``uic``). The starts from reset with the supplies up and
       the CMFB control preset to VSS and to VDD are the project's own bench and row, startup_rail
       (one start a run, limit 2000 ns as for startup).
     - ``benches/startup.spice`` at every corner and both VDDL ends; ``benches/startup_rail.spice``
       (row startup_rail) at every corner with the control at either rail, at the nominal VDDL.
   * - S2
     - After a long reset the CMFB control drifts to a rail, and at N = 512 the first captures are
       clipped while READY marks them valid.
     - serious
     - The sequencer makes 20 captures at N = 4 with READY and CAPTURE suppressed after reset
       (sequencer description, timing rules). The transistor side is covered by the startup_rail row.
     - startup_rail; the sequencer bench (rule checks on the RTL and the gate netlist, resets in a
       track, a hold and the test sequence); the cosim row cosim_warmup (20 warm-up captures with the
       gate netlist driving the transistors).
   * - S3
     - At N = 4 a READY clocked on CLK rising is still high at 80 ns, after phi1e has reset the output.
     - serious
     - READY rises 60 ns after the capture at N = 4 and falls on the CLK falling edge that starts
       track; its rising edge is the read instant (sequencer description, timing rules).
     - The sequencer bench (READY against the model's output at N = 4); the cosim rows cosim_rules
       and cosim_ready_hold.
   * - S4
     - A sequencer that advances MODE on the captured edge can swap BP from +VREF to -VREF before SUM
       opens at ss.
     - serious
     - MODE changes only with WIN's rising edge and holds until the next one (sequencer description, timing rules).
       The bench strobes already follow this rule.
     - selftest (MODE from flip-flops on the WIN edge); the sequencer bench; the cosim row
       cosim_rules; the planted fault of a MODE on the captured edge was tried by hand and caught by the
       sequencer bench (461835 failures), the planted ``sequencer_count_off_by_one`` is a fault of the
       configuration.
   * - S5
     - CAPTURE could mark the captured edge or follow it, so LMS pairing can be one sample off.
     - serious
     - CAPTURE is high at the CLK rising edge that is captured and low at every other edge
       (sequencer description, timing rules).
     - The sequencer bench (against the model's sampling instants); the cosim row cosim_rules.

Review of the first transistor build
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - Two inverters in the TRK path moved the sampling instant 0.84 to 1.69 ns after CLK to fit the
       0 to 4 ns window of the capture check. At 49 mV/ns the held value then differs from the input at
       the main converter's edge by 41 to 83 mV, and the 0.85 ns spread over corners is 42 mV that no
       fixed delay can take out. The level shifter's delay moved by 2.2 ps/mV of VDDL at ss_m40.
     - serious
     - The inverters are gone and the capture window is -1 to +4 ns. The project's row ``aperture``
       holds the fitted delay within 0.5 ns of CLK at every corner. The level-shifter cascodes are
       0.6 um long and 48 um wide with a 12 um thin-oxide input, and the phase_gen bench prints the
       CLK-to-phi1e sensitivity to VDDL: 1.3 ps/mV at ss_m40, still over the 0.5 ps/mV aim. A
       rebuilt clock path reached 0.08 to 0.20 ps/mV but failed at power-up and was taken out
       (``doc/failures.md``).
     - Picker tests ``fit-1.1b`` and ``hold-1.1b`` (-0.3 ns counts), ``fit-1.2``, ``hold-2.1`` (10 ns
       shift fails), ``fit-1.4``, ``hold-2.2`` (gain of 2 fails), ``fit-1.7`` (window edges); the
       aperture row at every corner; ``phase_gen`` in signoff/gushold.toml at every corner.
   * - 16
     - The common-mode check read only the readings up to the first measured capture, while the CMFB
       drifted 8 to 13 mV above VCM over a hold run (tt, ff_m40).
     - minor
     - Every reading is checked against VCM +-20 mV. Half-width dummies on the C2 top plates take back
       the charge of the VCMREF-side switches, and ``cmfb_tran`` runs 40 captures so that it reads the
       settled error. Without the old 6 mV offset the start from the VDD rail then ended 25 mV below
       VCM at ff_m40, because a 100 fF C2 brought CMC down from VDD in 1600 ns. C2 is 250 fF now, and
       that start settles from 820 ns.
     - ``capture-4.3`` (drift after the first reading fails) and ``capture-4.4`` (last reading alone
       25 mV off fails); the ``ocm_error`` row of signoff/cmfb.toml at every corner; the common-mode
       check in every transient bench; the startup_rail row.
   * - 17
     - short_mv read 0.000 mV and droop -0.009 mV at the corners, because leakage is matched side to
       side, so neither figure showed the droop margin.
     - minor
     - droop prints each summing node's single-ended leakage (its drift in hold times Cs) beside the
       droop, to compare with the 100 pA that the limit allows.
     - ``droop-1.7`` and ``droop-1.8``; droop at every corner, 125 C.
   * - 18
     - The test sequence reaches the bottom plates through the reference switches, so an open boost
       capacitor still passes it.
     - minor
     - The README states what the test mode covers and what it does not.
     - README, section Test mode.
   * - 19
     - The stress run covered MODE 00 at ff_m40 alone, not the starts from a CMFB rail (outputs near
       0 V for about 1 us) nor cap_cmim.
     - serious
     - stress steps MODE through 00, 01, 10 and 11 after power-up, and adds the starts with the CMFB
       control at VSS and at VDD. cap_cmim is not judged, and the deck says why (the kit's process
       specification gives only a 15 V minimum breakdown). Three attempts took the margin from
       -1.05 V to about -0.7 V, and phase_gen's stack nodes are now driven, but every rail-to-rail
       edge still kicks its node past a rail, so the row stands unmet with its ``out_of_reach``
       records (``doc/failures.md``).
     - ``stress-4.5`` to ``stress-4.7`` (worst of several records); the stress row at ff_m40, -40 and
       125 C.

Review of the drawn core
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - At the default reltol of 1e-3 the simulated phi1e edge moved by up to 6.5 ps between captures,
       which held the 32-point SFDR near 87 dB at every corner with no harmonic structure, so the CI
       figure measured the simulator and a model fitted to it would model the simulator.
     - serious
     - hold prints ``edge_spread_ps``. The converged setting (gear, reltol 1e-4, trtol 1) keeps the
       spread near 0.1 to 0.3 ps for 1.5 times the run time, and a run at reltol 1e-5 checks it. The
       model bench's transistor run uses it, and the CI hold figure is labelled a floor.
     - ``hold-4.1`` to ``hold-4.4`` (edge spread of known records); ``make converged``
       (``doc/converged_sfdr.rst``); the model bench at tt.
   * - 21
     - With the input common mode at 1.3 V (ss_125) or 1.1 V (ff_m40) the first reading lay 34 mV off
       VCM and the capture check refused the run.
     - minor
     - The preset put SUM at VCM, so the first track dumped 2 Cs times the input common-mode offset into
       VCM. The preset now puts SUM where a hold leaves it (``doc/failures.md``); the check is
       unchanged. Converged runs at 1.1 and 1.3 V at the slow and fast corners give the range.
     - ``make converged`` (row sfdr_input_common_mode at ss_125, ss_m40 and ff_m40).
   * - 22
     - hold took bin 7 as the fundamental whatever the input, so a run at bin 27 printed -98.7 dB.
     - minor
     - The fundamental bin comes from the input's measured frequency and the capture rate
       (``dft_alias_bin``), and a tone that is not coherent is refused. The model's records use the
       same procedure.
     - ``hold-5.1``, ``hold-5.2`` (bin 27 lands in bin 5, with a third harmonic at -60 dBc),
       ``dft-4.1`` to ``dft-4.5``.
   * - 23
     - ``make`` on a fresh clone rewrote the committed doc/hold.png, whose caption named another run.
     - minor
     - The main job writes build/hold.png and says so. ``make plots`` renews the committed plots from the
       runs that the datasheet names.
     - The main job on a clean clone.
   * - 24
     - Start-up was given for a DC input only, and no source was named, though gain error and aperture
       depend on it.
     - minor
     - The datasheet and README say so and name the sources.
     - selftest at ss_125 through 100 ohm, outside CI.
