# gushold

gushold is a differential sample-and-hold IP on IHP SG13G2 for the reference path of a
background-calibrated pipelined ADC. Every N clocks of the 50 MHz main clock (N from 4 to 512) it
samples the input on the main converter's sampling edge (CLK rising) and holds it for a slow
delta-sigma converter whose results train the pipeline's LMS correction. It runs on sg13_hv devices
from 3.3 V with 1.2 V logic, takes 1.6 Vpp differential full scale and drives 1 pF a side. A test mode
samples +VREF, -VREF or a shorted input through the same switches, so a tester can check gain and
offset without a precision analog source.

The sampling network is bottom-plate flip-around: the capacitor that samples the input is the one that
closes the hold loop, so the held gain does not depend on capacitor matching. A sequencer on
sg13g2_stdcell opens the sampling window, steps the test mode and marks the captured edge and the
settled output, and a real-number model in SystemVerilog, fitted to block runs at each corner,
stands in for the transistors in long records. `doc/datasheet.rst` is the datasheet.

```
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
```

## Results

The table is the clean-clone run of `.ci/run` at commit 6e4c3d3 (`make test`, empty HOME, 29
minutes on 8 cores), in which the gushold configuration ended SIGNOFF OPEN with only the stress row
open, every block configuration SIGNOFF PASS, and all four planted faults were caught. The drawn
bootswitch, capacitor array, OTA and CMFB are simulated from their extracted layouts (capacitance
only, parallel fingers merged); phase_gen, sample_switches and bias are schematics with estimated
wire loads. The corners are tt (3.3 V, 27 C), ss_125 and ss_m40 (2.97 V) and ff_m40 (3.63 V), with
VDDL at 1.08 to 1.32 V, and the worst corner is given. The noise figures are estimates from .noise,
as the specification defines them. The column "schematic" is the whole run of commit 7399b3b, the
first build, with every block a schematic. `doc/datasheet.rst` gives every row at every corner.

| row | limit | schematic (7399b3b) | extracted (6e4c3d3) | worst corner |
|---|---|---|---|---|
| held samples (function_tt, function) | 32 of 32 | 32 | 32 | every corner |
| SFDR, bin 25 of 32, 1.6 Vpp, N = 4, CI setting (a floor set by the simulator) | >= 66 dB (stretch 72) | 84.5 dB | 86.6 dB, edge spread 2.7 ps | ss_m40 |
| SFDR, converged (`make converged`, outside CI) | | | 96.5 dB, edge spread 0.25 ps | ss_125 |
| aperture (the project's row) | within 0.5 ns | 0.84 to 1.69 ns (no row then) | 0.24 to 0.38 ns | ss_125 |
| settling 50 ns after the hold edge | within 0.5 mV | 0.012 mV | -0.0126 mV | ss_125 |
| droop over 10 us at 125 C | within 0.5 mV | -0.009 mV | 0.0095 mV | ff_m40 |
| OTA phase margin in hold | >= 60 deg | 81.1 deg | 80.5 deg | ss_125 |
| CMFB loop phase margin | >= 55 deg | 88.2 deg | 87.9 deg | ss_m40 |
| held noise at 125 C (noise) | <= 200 uV | 180.0 uV | 175.0 uV | ff_m40 |
| held noise at 125 C, schematic netlists (noise_schematic) | <= 200 uV | 180.0 uV | 183.3 uV | ff_m40 |
| test-mode gain error | within 0.5% | -0.161% | -0.237% | ss_125 |
| test-mode gain error, 30 mismatch seeds at tt | within 0.5% | -0.155% | -0.145% | tt |
| shorted-input readback | within 10 mV | -0.09 mV | -0.49 mV | ss_125 |
| shorted-input readback, 30 mismatch seeds at tt | within 10 mV | -3.3 mV | -5.32 mV | tt |
| supply power at 50 MHz, N = 4 | <= 7.5 mW | 2.33 mW | 2.57 mW | tt |
| start-up from 0 V, DC input, VDDL at either end | <= 2000 ns | 1700 ns (with the rail starts) | 90.1 ns | ss_125 |
| start-up from either CMFB rail, DC input (the project's startup_rail row) | <= 2000 ns | in the row above | 820.1 ns | ff_m40, from VDD |
| device ratings (the project's stress row) | margin >= 0 V | -1.05 V | -0.804 V (125 C), -0.725 V (-40 C), unmet | ff_m40 |
| model SFDR minus transistor SFDR, 32 samples (model_agreement) | within 3 dB | not built | 0.048 dB | tt |
| model SNDR, 4096 samples (stretch) | >= 66 dB | not built | 70.6 dB | ss_125 |
| sequencer bench failures, reset test unknowns | 0, 0 | not built | 0, 0 | tt |
| sequencer flow: route violations | 0 | not built | 0 | |
| sequencer flow: setup and hold slack, slow corner | >= 0 ns | not built | 7.20 and 0.27 ns | |
| sequencer flow: setup and hold slack, fast corner | >= 0 ns | not built | 7.59 and 0.13 ns | |
| sequencer on the transistors (the project's cosim rows) | 20 warm-up and 4 test captures, no rule broken | not built | 20, 4, 0 | tt |

Moves of more than a tenth of a row's margin against the first build, and what was found for them:

- start-up, 1700 to 820 ns: C2 of the CMFB is 250 fF in place of 100 fF, so the start with the control
  node at VDD no longer leaves the outputs at 0 V for 1.6 us (`doc/failures.md`).
- noise, 180.0 to 175.0 uV at ff_m40 (83.8 uV sampled, 153.7 uV from the OTA): the extracted blocks
  replace the schematic's estimated wire loads. noise_schematic rose to 183.3 uV, because the
  schematic copies of the drawn blocks no longer carry those wire loads and the bootswitch changed.
  The parts were not compared with the first build's, so neither move is split further.
- test-mode gain error at ss_125, -0.161% to -0.237%: not traced. The phase_gen repairs, which moved
  the phase edges, and the bootswitch's slower turn-on are candidates. The other corners read
  -0.126% (ss_m40), -0.141% (tt) and -0.149% (ff_m40).

### SFDR

The SFDR row is judged on the CI hold run, whose figure is a floor set by the simulator: at the
default reltol the phi1e edge moves by 1.2 to 3.3 ps from capture to capture in that run, which holds
the 32-point SFDR at 86.6 to 88.1 dB with no harmonic structure. The IP's SFDR in steady state is that
of the converged runs (gear, reltol 1e-4, trtol 1, edge spread below 0.3 ps): 105.7 dB at tt, 96.5 dB at
ss_125, 100.8 dB at ss_m40 and 110.0 dB at ff_m40, 104.8 to 105.7 dB over 10 mismatch seeds at tt,
and 93.8 to 110.3 dB with the input common mode at 1.1 or 1.3 V at the slow and fast corners, so the
input common-mode range of 1.1 to 1.3 V holds. A tt run at a ten times tighter reltol reads 0.14 dB
lower. HD3 is -99.8 dBc at the worst corner and HD2 -117 dBc or lower. At tt and the slow corners the
largest spur is bin 6, not a harmonic, probably the start of the run, so those figures are a lower
bound. Every run is in `doc/converged_sfdr.rst`.

### Model, sequencer and datasheet

The real-number model (`model/gushold_model.sv`) takes its parameters at every corner from four
block runs inside the model bench (bootswitch tracking, the OTA's static transfer with the bias,
the hold state's feedback factor, leakage and noise, and a short hold run for the aperture), runs in
Verilator over 4096 and 32 coherent samples, and at tt agrees with a converged transistor hold run
within 0.05 dB (105.76 against 105.71 dB, HD3 at -105.8 and -105.9 dBc). The sequencer
(`rtl/sequencer.sv`, `doc/sequencer.rst`) is checked by a Verilator testbench around the model on the
RTL and in Icarus on the gate netlist, by an Icarus reset test from unknown registers, by the stock
OpenROAD flow at 50 MHz with a 5% derate, and by one co-simulation on the transistors through
ngspice's d_cosim at tt (reset, 20 warm-up captures and the test sequence at N = 4). The datasheet
(`doc/datasheet.rst`) gives every row at every corner, the converged SFDR, the model, the sequencer
and the areas: 33112.8 um2 for the drawn analog core and 8578.5 um2 for the sequencer's core, 41691.3
um2 in all, with phase_gen, sample_switches and bias not drawn.

Each drawn block also has its own configuration with one row on that block alone, all ending
SIGNOFF PASS in the same run: the bootswitch's tracking HD3 (-124.6 dBc worst, ss_125), the array's
summing-node parasitic (27.7 fF, every corner), the OTA's DC gain at +-0.4 V of swing (71.2 dB
worst, ss_125) and the CMFB's settled output common-mode error (+4.75 mV worst, ff_m40). Their
DRC (the kit's KLayout deck) and LVS are clean. The four planted faults are caught in the same run:
a missing TopVia2 in the array (its LVS), a half-width N-side summing-node reset switch
(test_short, 7.1 to 15.7 mV over the corners), the VBNC bias diode three
times too wide (test_gain_error, -0.57 to -0.89% over the corners, which also moves the model's SFDR
at ss_125 from 95.6 to 83.4 dB) and an off-by-one in the sequencer's hold counter
(sequencer_bench, 480 failures).

The fitted aperture delay is 0.24 ns (ff_m40), 0.32 ns (tt), 0.37 ns (ss_m40) and 0.38 ns (ss_125),
a spread of 0.13 ns over the corners, and it moves by at most 7 ps over 10 mismatch seeds at tt. The
crossed corners of every block and the mismatch run at the CI setting are in
`doc/crossed_corners.rst`: no block failed at any crossing. Rows that are not met are listed in
`signoff/pending`.

The stress row stays unmet after three recorded attempts (`out_of_reach` in `signoff/gushold.toml`,
`doc/failures.md`). The floating stack nodes of phase_gen are driven now, and the power-up record
improved from -0.54 to -0.26 V, but the starts from a CMFB rail still kick the C2 and Cs plates past
the rails, and every rail-to-rail edge kicks its own node past a rail through the gate-drain
capacitance. A margin of zero against a rating equal to the 3.63 V supply maximum is not in reach
for this circuit.

The clean-clone CI run of 6e4c3d3 took 29 minutes on 8 cores. The gushold configuration's rows took
1642 s, its three planted faults 50 s, and the block configurations run beside it. The longest
single run is the model bench at tt, whose converged transistor hold run took 15 minutes. droop and
stress took about 15 minutes a run in the run of 8191fec, and were not timed in this one.

![Held samples and their spectrum at tt](doc/hold.png)

The plot shows the 32 held samples of the converged hold run at tt against the fitted input, and
their 32-point spectrum (`make plots`, from the run folder of `make converged`, commit 2b9f459).

### Droop margin

Mismatch-free droop reads almost zero, because the leakage of the two summing nodes is matched. The
droop bench therefore also prints each summing node's own leakage at 125 C (its drift in hold times
Cs). The limit of 0.5 mV over 10 us on 2 pF allows 100 pA of leakage difference between the sides.
In the clean-clone run of 24528b0 the single-ended leakage at 125 C is -1.6 to -11.5 pA (worst
ff_m40), and the two sides differ by at most 2.9 pA (ss_125), far from 100 pA. The figure is the
change of the voltage across Cs over the hold times 2 pF, so the output common-mode drift (1.7 to
2.8 mV over 10 us) drops out.

### Test mode

The test mode samples +VREF, -VREF or VCM on the bottom plates through the reference switches of
sample_switches, then holds them through the normal network. It therefore checks the reference
switches, the sampling capacitors, the flip-around network, the OTA (gain error and offset) and the
CMFB (every reading's common mode). It does not exercise the bootstrapped input switches: an open
boost capacitor or a stuck bootswitch passes the whole test sequence, so the input path must be
checked with an analog signal.

## Operation

The sequencer raises WIN on the CLK rising edge one period before the edge it captures. phase_gen forms
TRK = WIN and not CLK, so track lasts the last low half-period and ends on CLK rising through a fixed
gate path. During track phi1e holds SUM at VCM and shorts OUTP to OUTN, and phi1 connects the bottom
plates to the source that MODE selects. phi1e falls first, which is the sampling instant, then phi1,
and phi2 closes the bottom plates onto the outputs, so the sampling capacitor itself closes the hold
loop. The held value is read 50 ns after the captured CLK edge.

| phase | high during | switches closed |
|---|---|---|
| phi1e | track, falls first | SUM to VCM, OUTP to OUTN, CMFB C2 across C1 |
| phi1 | track, falls 0.45 to 0.99 ns after phi1e (phase_gen bench, ff_m40 to ss_125) | bottom plates to the input, VREFP, VREFN or VCM |
| phi2 | hold, 0.56 to 1.28 ns of non-overlap either side (phase_gen bench, ff_m40 to ss_125) | bottom plates to the outputs, CMFB C2 to VCM and VCMREF |

The held value is the input at the instant the SUM switch opens, about 0.1 to 0.2 ns before phi1e
crosses VDD/2, less the network's lag. Nothing is added to the CLK path to move that instant: the
capture check's window (-1 to +4 ns) follows the circuit, and the `aperture` row keeps the fitted delay
within 0.5 ns of CLK, so the held value is the input at the main converter's edge. The path from CLK to
phi1e is the level shifter, the TRK gate, the phi1e gate and its driver. Its sensitivity to VDDL is
printed by the phase_gen bench (`clk_phi1e_vddl_ps_per_mv`): 0.18 ps/mV at ff_m40, 0.39 at tt, 0.86 at ss_125
and 1.23 at ss_m40, so the 0.5 ps/mV aim is met at tt and ff_m40 only (and reaches 1.82 ps/mV at the
crossed corner sf_m40_cross). CLK to phi2 is 1.65 ns (ff_m40) to 3.60 ns (ss_125), inside its 2.5 ns
(tt) and 4 ns (ss) budget. The phase_gen figures come from the clean-clone run of commit 24528b0.

The output common mode is set by the switched-capacitor CMFB. Its reference VCMREF comes from a
half-scale replica of the OTA half circuit in bias, so the common mode settles within a few mV of VCM
over mismatch. Half-width dummies on the C2 top plates take back the charge of the VCMREF-side
switches, and the drawn block shields its C2 and CMC tracks from the clock tracks, because the
floating C2 plates turn any clock coupling into a common-mode offset (`cmfb_tran`, 40 captures:
+0.39 to +4.75 mV over the corners in `signoff run signoff/cmfb.toml` of commit 652a7a4). C2 is as
large as C1, so that after a start with the control node at a rail half the error goes in each
capture, although CMC also carries the OTA's large CMFB sinks.

## Blocks

| block | cell | contents | layout |
|---|---|---|---|
| phase gen | `xschem/phase_gen.sch`, `xschem/level_shifter.sch` | TRK = WIN and not CLK, 1.2 V to 3.3 V level shifters, non-overlapping phi1e, phi1, phi2, MODE decode, drivers | schematic |
| input switch | `xschem/bootswitch.sch` | constant-Vgs bootstrapped sg13_hv_nmos switch, one a side | `layout/bootswitch.tcl`, 8380.3 um2 |
| sampling capacitors | `xschem/cap_array.sch` | Cs = 2 pF a side, 16 cap_cmim units of 125 fF | `layout/cap_array.tcl`, 9849.8 um2 |
| switches | `xschem/sample_switches.sch` | SUM reset, output reset, flip-around, VREF and VCM injection | schematic |
| amplifier | `xschem/ota.sch` | fully differential PMOS-input folded cascode | `layout/ota.tcl`, 5337.5 um2 |
| common-mode feedback | `xschem/cmfb.sch` | switched-capacitor CMFB, C1 = C2 = 250 fF | `layout/cmfb.tcl`, 1164.9 um2 |
| bias | `xschem/bias.sch` | mirrored cascode biases from IBIAS, VCM from an rppd divider across VREF | schematic |
| sequencer | `rtl/sequencer.sv` | window, MODE, CAPTURE and READY logic on sg13g2_stdcell at VDDL (`doc/sequencer.rst`) | stock OpenROAD flow, `flow/` |

`spice/sample_hold.spice` connects the leaves, and `spice/gushold.spice` joins the sequencer's gate
netlist to it through ngspice's d_cosim.
The areas are `CELL.area_um2` of each block's own configuration (`signoff/CELL.toml`); the drawn core
adds up to 33112.8 um2 (two bootswitches, the array, the OTA and the CMFB).

### Layout

Each drawn block is one Magic Tcl script that places the kit's device generators and draws its own
wires. `make layout` writes `build/layout/CELL.gds`, and `make layout-png` renders the pictures below
from those files (`scripts/layout_png.py`).

- cap_array: the 32 units sit in four rows of eight (PPNNNNPP, PPNNNNPP, NNPPPPNN, NNPPPPNN) inside a
  ring of 28 dummy units with both plates on VSS. Every row holds four units of each side and every
  column two, and both sides share the array centre as centroid. A half turn about the centre maps
  every P unit and wire onto an N one. Units of one side are joined plate to plate, the top plates
  (SUM) leave from the middle of the array on TopMetal2, and the bottom plates leave from its corners
  on Metal4 under VSS Metal5, which shields them from the SUM exits. Every unit sees 135.1 um of
  path from the SUM exit to the BP tap. The summing node carries 27.7 fF of parasitic
  (`cap_array_ac`).
- ota: the input pair is a common-centroid quad of two rows of 12 fingers (ABBA over BAAB) with a
  dummy finger at each row end, on a shared tail diffusion. The sinks and the CMFB sinks each form a
  20-finger common-centroid row, the cascodes are interdigitated islands, and every row ends in
  dummies at its rail. INP and INN, OUTP and OUTN, and the fold and load nodes are routed as mirrored
  pairs about the axis, with the tail on it (INP 28.6 fF against INN 28.7 fF extracted).
- cmfb: an exact mirror about its vertical axis. C1P and C1N sit side by side with identical CMC tabs
  that meet on the axis, C2P and C2N are mirrored below them, and the switches sit between the pairs
  beside the capacitors they serve. VSS Metal3 shields separate the clock tracks from the C2 and CMC
  tracks.
- bootswitch: one cell serves each side, so both sides have the same layout and parasitics. Its
  sixteen devices stand in one row, each in its own guard ring, over a channel of Metal3 tracks. The
  boost capacitor lies under the channel as five 30 um cap_cmim units. The main switch sits among its
  boost network and reaches it on the first channel lane, 0.8 um of Metal3 with a via over each of
  its 30 gate fingers. OUT leaves the switch upward and IN downward, which holds the IN to OUT
  coupling to 7 fF.

The whole-circuit benches simulate each drawn block from signoff's own extraction with its parallel
fingers merged into one device (`scripts/merge_fingers.tcl`, `make pex`), because Magic extracts
every finger as a device and the drawn OTA alone would carry 158 devices in place of 18. Every
capacitance is kept. On the noise bench at tt the merged OTA reads 169.0 uV against 165.1 uV for the
unmerged extraction.

![bootswitch](doc/layout_bootswitch.png) ![cap_array](doc/layout_cap_array.png) ![ota](doc/layout_ota.png) ![cmfb](doc/layout_cmfb.png)

## Ports of sample_hold

| port | direction | level | description |
|---|---|---|---|
| INP, INN | in | analog | 1.6 Vpp differential full scale, common mode 1.2 V, from 25 ohm a side |
| OUTP, OUTN | out | analog | held output, common mode VCM, 1 pF a side |
| VREFP, VREFN | in | analog | 1.6 V and 0.8 V, from 10 ohm each |
| IBIAS | in | analog | 10 uA into the pin |
| CLK | in | 1.2 V | 50 MHz, rising edge samples |
| WIN | in | 1.2 V | high for the CLK period that ends on the captured edge |
| MODE[1:0] | in | 1.2 V | 00 input, 01 +VREF, 10 -VREF, 11 shorted input |
| VDD, VDDL, VSS | supply | 3.3 V, 1.2 V, 0 V | analog supply, logic supply, ground |

gushold adds the sequencer, with RST_N, TEST and N[9:0] in place of WIN and MODE, and CAPTURE, READY
and N_CLAMPED out; `doc/datasheet.rst` has its pins.

## Building and testing

The project needs `signoff`, the sign-off command of this design environment, which judges every row
of the specification from the project's benches. Only a run that ends SIGNOFF PASS is signed off. A run
that ends SIGNOFF OPEN has met every row that is not on `signoff/pending`.

Tools: xschem, ngspice (with its d_cosim code model and Icarus shim), Magic, Netgen, KLayout,
Verilator, Icarus Verilog, Yosys, the stock OpenROAD flow under `$FLOW_HOME`, tclsh with tcllib,
gnuplot and signoff, with the IHP SG13G2 kit under `$PDK_ROOT`. On a fresh machine `.ci/run`
installs the Debian packages and calls `make test`.

| command | what it does |
|---|---|
| `make` | netlists the leaves, runs the hold bench at tt, prints the held samples and SFDR, and writes its plot to `build/hold.png` |
| `make test` | the Tcl measurement tests, then `signoff run` on every configuration in `signoff/`, side by side |
| `make layout` | runs the Magic Tcl script of each drawn block into `build/layout/CELL.gds` |
| `make model` | builds the real-number model and its testbench in Verilator |
| `make sequencer` | the sequencer's gate netlist (Yosys), its Verilator testbench and its Icarus reset test |
| `make flow` | the sequencer through the stock OpenROAD flow, with its route and slack figures |
| `make converged` | the converged hold runs, outside CI, and their table (`doc/converged_sfdr.rst`) |
| `make crossed` | the block benches at the crossed corners of `crossed/crossed.toml`, outside CI (`doc/crossed_corners.rst`) |
| `make mismatch` | the hold bench with 10 fixed mismatch seeds at tt and ff_m40 at the CI setting, outside CI, and its table |
| `make plots` | renews the committed plots in `doc/` from the runs that the datasheet names |

While designing, `signoff sim signoff/gushold.toml BENCH --corner tt` runs one bench at one corner.
