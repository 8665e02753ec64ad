# Design failures

Each entry is a failure met while designing, with its cause and the fix.

## OTA gain 62.6 dB in the first cut
The 2 um sinks ran only 0.1 V above vdsat and the 0.5 um NMOS cascodes gave an intrinsic gain of about
50 each. The sinks went to 3 um at lower vdsat, the cascodes to 0.8 um, and VBNC was raised, which gave
72.6 dB at tt (`benches/blocks/ota_ac.spice`).

## OTA offset sigma 2.1 mV
Most of it came from the model's length mismatch of the 0.5 um input pair. The pair went to 0.7 um,
which gave 1.53 mV sigma over 30 seeds at tt (`benches/blocks/ota_offset.spice`).

## Leakage onto the CMFB control node
With transmission gates on CMC, the PMOS n-well leaked about 9 pA into CMC at 125 C. That moved the
operating point's output common mode by 9 mV and would drift it during a long hold. The switches on the
CMC and VCMREF side are NMOS only now, which leaves tens of fA.

## Loop operating point lost with 1 Tohm DC paths
The loop bench's .op failed gmin and source stepping and landed with the output common mode 314 mV
above VCM. ngspice's gmin of 1e-12 S on every junction and pA junction leakage at 125 C compete with
1 Tohm. The bench-only paths are 1 Gohm and noiseless now. Their poles lie below 100 Hz, far under the
loop's crossover, and SUM and CMC stay within 0.3 mV of their settled values.

## Measurement traps
ngspice names a `let` copy of a node `v(name)` in a raw file, so the reader strips `v()` before it
matches names. The project ignores `*.raw`, so the committed test records are named `*.ngraw` to
reach a clean clone.

## Output common mode 21 mV off VCM at two of 30 mismatch seeds
The VCMREF replica in bias ran at 1/10 of the OTA's half circuit on single fingers, so its mismatch
alone moved the steady output common mode by up to 21 mV, and the selftest capture check failed at two
seeds at tt. The replica runs at 1/2 now (five fingers a device), and all 30 seeds pass with a
shorted-input readback from -6.9 to -0.7 mV (`signoff sim signoff/gushold.toml selftest --corner tt`).

## Whole-circuit operating point
A plain `op` of the whole circuit fails, because SUM and the CMFB sense node float between capacitors
and off switches, and the default sparse solver returned NaN even for the first transient point.
The transient benches use KLU and read VCM and VCMREF from a 0.2 ns transient before the preset.

## Hold bench too slow at first
With reltol 1e-4 and the 0.1 ns print step as the largest step, the hold bench took 15 minutes at tt.
A 200 ns window showed that reltol 1e-3 with a 0.3 ns largest step moves the held values by 20 uV at
most, and runs three times faster, so the transient benches use that.

## Held samples read 0 of 32 with an aperture of -0.04 ns
The first whole-circuit hold run at tt held every sample within 0.5 mV of the input, but the fitted
delay was -0.04 ns, outside the 0 to 4 ns window of the capture check. Two inverters were then added to
the TRK path to move the aperture into the window (0.84 to 1.69 ns over the corners), which put CLK to
phi2 over its budget and moved the held value 41 to 83 mV away from the input at the main converter's
edge. That was the wrong fix: the window has to follow the circuit, not the other way round. The
inverters are gone, the capture window is -1 to +4 ns, and the project's aperture row holds the
fitted delay within 0.5 ns of CLK. The hold run at tt now reads 0.37 ns with CLK to phi2 at 2.35 ns
(`signoff sim signoff/gushold.toml hold --corner tt` and `... phase_gen --corner tt`).

## Long-channel delay inverters kicked past the rails
The WIN delay used two inverters with 2 um channels. Their weak outputs were pushed about 1 V past
VDD and VSS through their own gate-drain capacitance by the sharp 3.3 V edges at their inputs, which
the stress run counted against the 3.63 V rating. The delay now sits in a poly RC (24 um rppd and a
54 fF cap_cmim) between two ordinary inverters.

## Level-shifter cascodes while VDDL is down
The cascodes under the cross-coupled PMOS loads have their gates on VDDL. With VDD up and VDDL still
at 0 their drains sit at VDD, which put 3.63 V across a 0.45 um gate, over the 3.3 V that a short
channel may see. They are 0.6 um long now (48 um wide, with a 12 um thin-oxide input), which also
makes the pull-down stronger against the loads. The CLK to phi1e delay's VDDL sensitivity at ss_m40
fell from 2.2 to 1.3 ps/mV with that (`signoff sim signoff/gushold.toml phase_gen --corner ss_m40`).

## Output common mode settled 10 mV above VCM
The NMOS switches on the C2 top plates leave their channel charge on C2 as they open, so every refresh
carried a few mV of error into C1 and the output common mode settled about 10 mV above VCM
(`cmfb_tran` at tt: 9.7 mV). Half-width dummies on the C2 top plates, clocked by PHI2_B, take that
charge back, and the error is now -0.87 mV at tt and 0.74 mV at ff_m40. Dummies on CMC as well
overcorrected it to -4.6 mV, so only the C2 side has them.

## Phase generator bench state after a rerun
The VDDL sensitivity reruns phase_gen with VDDL 20 mV higher after `alterparam` and `reset`. The
vectors of the first run are gone after the reset, so the first run's delay and check result are kept
in control-block variables (`set`), not in vectors.

## Bootswitch bottom plate below VSS at turn-on
The gate charge came out of the boost capacitor while the bottom plate floated, so the bottom plate fell
about 1 V below VSS. Mground now holds the bottom plate until the gate is up. Tying the bottom plate to
IN with an EN-gated device instead put VDD + IN (4.4 V at ff_m40) across Mcharge and Mtop, so that was
dropped.

## Bootswitch protection device at turn-off
With Mprotect and Mdischarge of equal size, the clamp node reached VSS first and Mprotect saw 3.5 V at
tt. Mprotect is four times stronger now (32 um against 8 um).

## Phase generator edges and non-overlap spread over corners
With inverter chains setting the non-overlaps, CLK to phi2 reached 3.8 to 4.1 ns at ss_125, because gate
delay spreads 2.3 times from ff_m40, and edges reached 0.515 ns. Poly RC delays driven by strong gates
set most of each non-overlap now, with larger drivers.

## A subcircuit parameter named ln
ngspice reads `ln` as the natural logarithm, so a gate cell parameter of that name broke the device
models. The gate cells use `nwidth`, `pwidth`, `nlength` and `plength`.

## Stress bench saves
`save all` keeps seven internal PSP nodes a device, which made the stress record several hundred MB.
The post script lists every MOS terminal from the run deck, and the deck loads that list before the
transient. ngspice's `source` loads such a list as a new, empty circuit, so the list selects circuit 2
with `setcirc 2` before its save lines. A Tcl `expr` that returned a whole vector copied every sample
into strings and took 1.8 GB, so each node pair is scanned in one `foreach` now.

## Device overstress found by the stress bench
The corner run reads a margin of -1.05 V at ff_m40, at -40 C and at 125 C. The long-channel delay
inverters of phase_gen on TRK and WIN (0.5/2 um nmos, 1/2 um pmos) are kicked about 1 V past the rails
through their gate-drain capacitance by the fast input edge, because their outputs carry little load.
The level-shifter cascodes (24/0.45 um) see |Vgd| 3.63 V while VDD is up and VDDL is still 0, above the
3.3 V allowed under 0.6 um. The bootswitch puts up to 3.80 V across Mdrive_n, Mground and Mrelease_p for
0.3 to 0.6 ns at each turn-on at ff_m40. These are still open (stress on the pending list).

The second attempt replaced the delay inverters by a poly RC and lengthened the level-shifter
cascodes to 0.6 um, and the stress run now also covers every MODE and the starts from either CMFB
rail. At ff_m40 and -40 C it read -0.76 V (`signoff sim signoff/gushold.toml stress --corner ff_m40
--at temp=-40`). The wider run found two more kinds of overstress. In the rail starts the outputs sit
near a rail, and the charge moved through C2 and Cs kicks the C2 top plates about 0.4 V below VSS and
the bottom plates about 0.3 V above VDD until a junction clamps them, which puts 3.9 to 4.1 V across the
0.45 um nmos of the CMFB and of sample_switches. In normal operation the inner nodes of phase_gen's
series stacks (NAND3 and NOR2) and the output of a NAND2 fed by two sharp driver edges are kicked past
a rail the same way, up to 4.17 V |Vds|. The kicks clamped by junctions are not rated by the kit, so
they count against the 3.63 V rule.

The third attempt worked on phase_gen alone. A series stack node floats at a rail once the device
below it turns off, and the next edge next to it kicks it past that rail through the gate capacitance.
The worst case was the NAND3 of SEL_CM when MODE went from 11 to 00: both mode lines fell together
and left the inner nodes at -0.56 V under an output at VDD. Each inner node of hv_nand2, hv_nand3 and
hv_nor2 now has a device that makes it the output of an inverter on the gate below it (a NAND2 of B and
C for the upper NAND3 node), so it is always driven. The mode lines take 80 fF each, which slows their
edges and holds them against the coupling from the NAND3 loads. Two more kicks moved once the stacks
were held. The NOR2 that collects the idle NAND2s pulled idle_in_rp to -0.66 V through its 8u inner
pmos, so the idle NAND2s got 6u nmos and the NOR2 1u nmos (its falling edge is not timed). The 6u
NAND2s shortened the hold non-overlap at ff_m40 to 0.53 ns, so Rphi1_off went from 12 to 14 um. The
TRK gate got 3u pmos in place of 6u, and the inverter that drives the WIN RC got 30 fF of its own load.
Wider idle NAND2s (10u) only moved the kick to SEL_IN_B.

The stress run of c451cfc (`signoff sim --out build/dbg/stress signoff/gushold.toml stress
--corner ff_m40 --at temp=-40`) reads:

| record | before (8ba8ced) | after (c451cfc) | worst devices after |
| --- | --- | --- | --- |
| power-up | -0.536 V (xsel_cm.xm4, 4.17 V) | -0.264 V | xidle_in_rp.xm1, xm2, xm3, xidle.xm3, xm4 |
| rail start, CMC at VSS | -0.666 V | -0.674 V | xcmfb.x10, x5, xsw.xmfbnn, xmfbpn, xmrpnn |
| rail start, CMC at VDD | -0.536 V (xsel_cm.xm4) | -0.396 V | xcmfb.x1, x13, x9, x8, xsw.xmfbnn |

At 125 C (`--at temp=125`, no earlier run finished there) the same commit reads -0.278 V at power-up
(xidle_in_rp.xm1, 3.91 V), -0.755 V in the start with CMC at VSS (xcmfb.x10 and x5, 4.05 V) and -0.373 V
with CMC at VDD (xcmfb.x1).

What is left in phase_gen is the Miller kick of a gate output by a fast edge next to it:

| kick | worst device voltage | devices |
| --- | --- | --- |
| idle_in_rp below VSS as phi1_idle falls through the 8u inner pmos of xidle | 3.89 V | xidle_in_rp.xm1 to xm3 |
| phi1_idle above VDD as idle_in_rp rises | 3.85 V | xidle.xm3, xm4 |
| trk above VDD on the sampling edge, and the xtrack stack with it | 3.82 V | xtrack.xm3 to xm5, xphi1e_gate.xm3 |
| the SEL NAND3 outputs below VSS as phi1 falls | 3.81 to 3.82 V | xsel_*.xm1 to xm3 and their inverters |
| phi1e_n below VSS as trk falls | 3.81 V | xphi1e_gate.xm1, xm2, xphi1e_drive.xm1 |

These edges are timed (the sampling edge, phi1 off, phi2 on), so they were not slowed. The rail-start
records are set by the CMFB and by the bottom plates, which sit at VDD when phi2 opens and are kicked
to 3.87 V. Lengthening the 0.45 um nmos of sample_switches to 0.6 um would only bring them to -0.24 V,
the margin of the 150/0.6 um bootswitch device on the same plates, and would load the PHI2 and SEL
drivers 1.8 times as much, so it was not done.

The phase_gen bench (`signoff sim signoff/gushold.toml phase_gen --corner tt,ss_125,ss_m40,ff_m40`)
and the hold bench at tt and ss_125 read, before (8ba8ced) and after (c451cfc):

| figure | tt before | tt after | ss_125 before | ss_125 after | ff_m40 before | ff_m40 after |
| --- | --- | --- | --- | --- | --- | --- |
| clk_phi1e_ns | 0.647 | 0.610 | 1.040 | 0.981 | 0.439 | 0.413 |
| clk_phi1e_vddl_ps_per_mv | 0.389 | 0.387 | 0.879 | 0.858 | 0.188 | 0.180 |
| clk_phi2_ns | 2.352 | 2.343 | 3.641 | 3.605 | 1.650 | 1.652 |
| nonoverlap_hold_ns | 0.830 | 0.778 | 1.264 | 1.158 | 0.592 | 0.563 |
| nonoverlap_track_ns | 0.808 | 0.937 | 1.133 | 1.285 | 0.610 | 0.725 |
| hold aperture_ns | 0.355 | 0.316 | 0.441 | 0.378 | | |
| hold sfdr_db | 93.0 | 86.3 | 84.6 | 86.4 | | |

At ss_m40 clk_phi2_ns stays at 2.60 ns. The SFDR at tt fell by 6.7 dB while the held samples fit
the input better than before (7.2 uV rms against 12.0 uV). The spurs that rose are in bins 1, 6 and 8,
and their cause was not traced. The test mode at ss_125 reads a gain error of -0.237% (-0.222% before)
and a shorted-input readback of -0.49 mV (-0.42 mV before).

The CMFB part of the rail starts was tried on the extraction with the 250 fF C2, in 300 ns runs of
both rail starts at ff_m40 and -40 C. A 30 kohm resistor between each C2 bottom plate and its switches
keeps every CMFB node inside the rails (the C2 top plates stay above 0.14 V), because the plate then
moves slowly while MNRP holds the top plate at VCMREF. Its time constant with 250 fF is 7.5 ns, about
the length of phi1e, so the charge sharing with C1 would lose most of what the larger C2 gained for
the start-up. A resistor in the VCM path alone only moves the kick to the bottom plate, which then
falls to -0.8 V in the start from the VDD rail. Neither was kept. Even with the 30 kohm resistor, 176
of the 356 devices exceed a rating somewhere in those two starts, 38 of them by more than 0.2 V and
109 by 0.05 to 0.2 V. Most are gates whose output is kicked past the rail by its own input edge
through the gate-drain capacitance, and the list reaches the bench fixture's standard cells, whose
flip-flops see 1.52 V on a 1.32 V VDDL against the 1.5 V rating. A margin of zero against a rating
equal to the supply maximum therefore asks that no node driven rail to rail ever crosses a rail, which
no gate here does, so the row stays unmet after the three attempts.

## Test-mode readback short at the slow corners
The first corner run of selftest read a gain error of -0.57% at ss_m40, and at ss_125 the shorted input
held -71 mV, so the capture check failed there. The bottom plates settle to their reference through Cs
into the SUM switch, which was 10 um wide (about 700 ohm at ss_125), and the reference and short
transmission gates were 10/20 um and 5/10 um. After 9.4 ns of SEL the bottom plates were still 1.4%
short of VREF at ss_125. The SUM switches are 30 um and the reference and short gates 24/48 um now,
which gives -0.147% and -0.09 mV at ss_125 (`signoff sim signoff/gushold.toml selftest --corner ss_125
--samples 0`). The aperture moved to 0.84 ns at ff_m40, and noise at ff_m40 is 180.0 uV.

## Planted fault that stopped the bench instead of moving the row
The first planted fault wired the OTA inputs uncrossed. The outputs ran to the rails, so the common-mode
check stopped the hold bench and function_tt gave no value, which is no catch. The next try, the N-side input
switch wired to INP, moved the output common mode by up to 150 mV and stopped the bench the same way.
The planted fault then became INP and INN swapped at the input switches, which keeps the common mode
and gives every held sample the wrong sign, so the fit counts none. That fault was caught, the last
time in the clean-clone run of 24528b0, but only the hold bench sees it, and a fault reruns its row
by itself after the whole run: one hold run at tt, 8.6 minutes of that 61-minute run. It was replaced by a half-width N-side summing-node reset switch
(`tests/faults/sum_reset_half_width.patch`), whose unequal charge injection moves the shorted-input
readback of the selftest bench (about a minute) to 12.4 mV at tt and 15.7 mV at ff_m40, against the
row's 10 mV (7.1 mV at ss_125, 9.8 mV at ss_m40; `signoff sim signoff/gushold.toml selftest
--samples 0` at each corner on a copy of bb16ca5 with the width edited in its built netlist). A tenth
of the width also moves the held gain by 1%, so the fit check stops the bench with no value; a third
reads 17.2 mV at tt. Half the width was kept as the likelier slip. `signoff run --only faults` on a
clone of 8191fec built the patched schematic and read 7.052 to 15.726 mV, two corners outside; that
run was stopped there, because with `--only` it also reruns every clean bench.

## OTA gain bench on the extracted netlist
`benches/blocks/ota_ac.spice` probes device internals (`@n.xota.xmtail...[vdss]`), and extracted
devices are renumbered, so it stopped at every corner on the layout. The drawn OTA is judged by
`benches/blocks/ota_gain.spice`, which has no device probes and prints nothing unless both output
swing signs reach their level. `ota_ac` still runs on the schematic.

## OTA fold nodes wired unequally
In the first layout both sink rows put foldp on the end contacts, which gave foldp 86.7 fF against
foldn 78.0 fF. The CMFB sink row now starts with the other side, and the two read 82.0 and 83.1 fF.

## OTA input-pair dummies
The quad's end dummies sit in the pair's own well, which is tied to the tail. A dummy with its p+ at
VDD would forward-bias into that well, so the dummies are tied to the tail as well.

## Summing nodes coupled by top-plate fingers
The first array layout ran one TopMetal2 finger a side over every column, across the other side's
plates. It extracted 66 fF between SUMP and SUMN and about 97 fF of summing-node parasitic. The units
of one side now form blocks whose top plates are bridged plate to plate, with only two P/N crossings,
and SUMP to SUMN is down to 5.2 fF (27.7 fF of summing-node parasitic in all, `cap_array_ac`).

## MIM generator contact coverage
`ccov` below 100 narrows the generator's TopMetal1 plate in width only, so links placed in the row gaps
broke the 1.64 um TopMetal1 spacing (TM1.b) in 12 places. The links run in the column gaps now.

## CMFB layout rule breaks
With a gate contact on one end only, the kit's Magic FET generator puts its guard ring inside the pSD
spacing of the other gate end (pSD.i, pSD.j). The CMFB switches are drawn with gate contacts on both
ends and a via on the routed one. The minimum-width injection dummies break M1.b with the generator's
own gate contact, so they are drawn without one and the script adds a poly contact above the channel.

## Drawn CMFB settled 4 mV low
The first CMFB layout settled the output common mode about 4 mV lower than its schematic (-8.5 mV at
tt against -4.3 mV). Removing one group of extracted parasitics at a time showed that Metal3 sidewall
coupling from the PHI1E and PHI2 tracks onto the C2 plate tracks did most of it (-3.6 and -2.5 mV):
the floating C2 plates turn every clock kick into charge on CMC. VSS Metal3 shields now separate the
clock tracks from the C2 and CMC tracks, the dummies are 0.15 um (the kit's minimum), and the settled
error is -1.67 to +0.34 mV over the corners on the extraction (`signoff run signoff/cmfb.toml`).

## CMFB bench read before settling
`cmfb_tran` first read the error after 20 captures, while it was still moving about 1 mV a capture,
and the dummies were first sized on that reading. It runs 40 captures now and prints the last step
(about 0.01 mV).

## Droop run over its time-out with the drawn blocks
Magic extracts every finger as a device, so the drawn OTA has 158 devices and each bootswitch about 90
in place of 13. The droop run at ss_125 then passed its 20-minute limit. The benches keep the default
30 minutes and the configuration doubles every time-out. Merging parallel fingers in a project
extraction would win the time back and is not done.

## Bootswitch overshoot at turn-on
At ff, 3.63 V and -40 C the bootswitch put 3.80 V across Mdrive_n (|Vgs|) and Mground (|Vgd|) at each
turn-on. Mtop drew the gate charge out of the boost capacitor while Mground still held the bottom
plate, so the bottom plate fell 0.175 V below VSS. Smaller kicks of 3.70 to 3.77 V came from the EN
edge on the drive node, from Mdischarge pulling the gate below VSS, and from the clamp edge on the
release inverter. Mprecharge now lifts the gate to VDD - Vth first, the drive pull-down is a cascoded
stack gated by the switch gate and cut by a small EN device, Mtop has a cascode whose gate rides on the
bottom plate, and the release node rests at EN_B - Vth from an nmos diode. The block transient shows
no edge over 3.63 V at -40 and 125 C; the switches driven by a sine still reach 3.6302 to 3.6304 V,
because the moving input pulls the held gate a fraction of a mV below VSS through the switch overlap
(`benches/blocks/bootswitch_tran.spice`).

## Bootswitch HD3 at ss_125 with a floating gate
With Mdrive_n gated from the clamp node, which floats in track, the bottom plate moved the clamp by
200 mV and Mprotect's leakage modulated the gate, so tracking HD3 fell to -106 dBc at ss_125. Gating
Mdrive_n from the switch gate brought it back to -124.6 dBc.

## Bootswitch precharge against its EN driver
A 16 to 32 um precharge device tripled the EN load, and in a driver model EN_B fell before EN rose.
The precharge is 8 um. The EN and EN_B loads still grew (23 and 38 fF extracted, from 9.3 and 25 fF),
which the whole-circuit runs carry.

## Rebuilt clock path raised phi1e during power-up
A rebuilt phase generator (a dedicated clock shifter and faster gates) cut CLK to phi1e to 0.25 to
0.53 ns over the corners, moved the fitted aperture to -0.06 to +0.07 ns and its VDDL sensitivity to
0.08 to 0.20 ps/mV. In the clean-clone run of commit 5de8994 it failed elsewhere, so it was taken
back out: at ss_125 with VDDL 1.08 V its power-up left phi1e high from 50 ns until WIN first rose, so
the first capture window held two phi1e falls (startup), and at ss_m40 the whole circuit's first
operating point failed (selftest, and startup with VDDL 1.32 V). The RC-delayed version of the first
repair is back in place until the rebuilt one starts cleanly.

## Common mode after a start from the VDD rail
With the control node preset to VDD the outputs start near 0 V, and the array's charge drags VCM
down to about 1.05 V. In the clean-clone run of commit 5de8994 the last reading of that start at
ff_m40 (2420 ns) was still 25 mV below VCM, against the 20 mV that the startup bench allows. The first
build passed the same check with its CMFB settling about 6 mV high, which the injection dummies had
since removed. A 4 us run of that start alone showed the cause: CMC also carries the gates of the
OTA's CMFB sinks (2 x 68/3 um), so each capture's charge from a 100 fF C2 moved it only about 0.2 V,
and it took 1600 ns to come down from VDD. The outputs stayed at 0 V all that time, and VCM was still
recovering at the end of the run. C2 is now 250 fF, the size of C1, and the same start at ff_m40 held
its settled value from 820 ns with its last reading 6 mV above VCM (`signoff sim
signoff/gushold.toml startup --corner ff_m40`, commit 652a7a4). The settled output common mode of
the CMFB block moved from -1.67 to +0.34 mV to +0.39 to +4.75 mV over the corners on the layout
(`signoff run signoff/cmfb.toml`). Wider injection dummies hardly move it (schematic, ff_m40: 7.7 mV at
0.15 um, 5.2 mV at 0.25 um), so they stay at 0.15 um.

## Common-mode check refused the input common-mode ends
With the input common mode at 1.3 V (ss_125) or 1.1 V (ff_m40) the first reading after the preset
lay 34 mV from VCM, so the capture check refused the hold run, while from the sixth capture on the
readings were within a few mV. The output common mode itself was fine: VCM had moved. The preset put
SUM at VCM in the first hold, but a hold leaves SUM as far below VCM as the input common mode lies
above it. On the first track the bottom plates jumped by the 0.1 V of input common mode and the SUM
reset switches dumped 2 Cs x 0.1 V into VCM, which its 50 kohm divider took about a microsecond to
drain (VCM read 1.234 V at the first reading at ss_125, `signoff sim signoff/gushold.toml hold
--corner ss_125 --at vin_cm=1.3`). The preset now puts SUM at 2 VCM - vin_cm, the level a hold
leaves, and the same runs read every common mode within 4 mV of VCM. The check stays as it was. In
a chip the same charge goes into VCM once after a long reset, which the sequencer's 20 warm-up
captures cover.

## Co-simulated netlist runs only once
The other transient benches take the preset values from a short first transient and then reset.
With the sequencer in d_cosim the second transient stopped with "This VVP simulation has already run
and can not be reused", and the Icarus instance saw no ports. The cosim bench runs one transient,
with OUT and SUM preset at 1.2 V and the CMFB sense node at 0.9 V (VCMREF at tt), and only the test
captures after the 20 warm-up captures are measured.

## Stock flow stopped under make test
Run by hand or by `signoff sim`, the flow bench routed the sequencer in about 90 s, but in the
clean-clone run of commit c9022d2 the stock flow stopped at once with "No rule to make target
.../2_1_floorplan.sdc", and the five flow rows had no value. `make test` runs the configurations with
`make -j`, and its MAKEFLAGS, with the job server, reached the stock flow's make through the
environment, which then ran its steps in parallel. `make -j 4 flow` shows the same stop. The flow
script now drops MAKEFLAGS, MFLAGS, MAKELEVEL and MAKEOVERRIDES before it calls the flow, and
`make -j 4 flow` routes as before (0 violations, the same slack).

## Settled READY figure read as a missing unit
In the same run the row cosim_ready_hold read 0.0012 mV against its 0.5 mV limit, and signoff took a
figure that far below its limit for one printed without its unit's prefix. The figure is in mV as
printed (the output moves by about 1 uV while READY is high), so the cosim bench lists it under
`as_printed`.

## Model missed the transistors by 4 dB
The first model took the OTA's nonlinearity from its small-signal .ac gain at each output level,
integrated over the swing, and read `sfdr_delta_db` = 4.016 dB at tt, outside the 3 dB row. At the same
operating points the DC input that holds each output level is about 1.65 times as nonlinear as the
integrated .ac gain says, and the hold loop's transient follows the DC transfer. The ota_curve block
run now prints the DC input at each level, and a degree-5 fit of it is the model's OTA transfer. The
delta went to 0.003 dB (0.048 dB against the converged transistor run in CI).

## Sequencer flow stopped at the power grid
With a 90 by 90 um die the stock flow stopped in the power grid (PDN-0185), because the core was too
narrow for the TopMetal2 straps, and the 4235 um2 of cells did not fit the core either. The die is
130 by 130 um (core 94.6 by 90.7 um, 54% used).

## Sequencer synthesis and bench
- `splitnets -ports` broke N and MODE into single-bit ports, which the d_cosim wrapper and the
  benches address as vectors. It was dropped.
- Yosys reported the kit cells as "used but has no driver" until the Liberty was read before the RTL.
- A reset value of 4 on the N register needed a set flip-flop. It resets to 0, because it is always
  loaded before it is used.
- The testbench hung when READY never rose. It now fails after 200000 clock edges.
- A held value exactly at the 0.5 mV limit failed on floating-point rounding. The check allows 1 nV
  for rounding alone.
- Icarus needs a variable as `$urandom`'s seed and refused a declaration inside a loop, so both were
  reworked and one testbench runs in Verilator and Icarus.

## Planted fault that moves the model
The fault had to move a figure of the model bench and be caught by a short row. A VBNC bias diode ten
times too wide (17 um) put the output common mode 46 to 560 mV off VCM, so the selftest bench printed
no figure at all. Half its length (2 um) doubled the test-mode gain error to -0.25 to -0.37%, still
inside the 0.5% row. Four times the width (6.8 um) took the fitted gain past the capture check's 1%.
Three times the width (5.1 um) reads -0.57 to -0.89% at every corner and is the planted fault. All of
these were runs of the selftest bench at the four corners on a patched copy.
