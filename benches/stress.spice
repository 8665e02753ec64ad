* stress: device voltages against the kit's ratings, from power-up with VDDL at 0 through a hold run
.include $ROOT/spice/sample_hold.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/include/fixture.spice
.include $ROOT/benches/include/strobe.spice
.include $ROOT/benches/include/mode_strobe.spice

* ratings, read by meas/stress.tcl from the run deck
* SG13G2 Process Specification, sections 2.1 NMOS and 2.2 PMOS, gives VGS <= 1.65 V at 125 C.
.param stress_lv_vgate = 1.65
* The kit's lv model parameters (SG13G2_dev, PSP 103.6, header of the low-voltage MOS
* transistors) give a maximum drain-source voltage of 1.5 V.
.param stress_lv_vds = 1.5
* SG13G2 Process Specification, sections 2.4 HV-NMOS and 2.5 HV-PMOS, gives VGS <= 3.3 V
* at 27 C for LG >= 0.6 um (nmos) and LG >= 0.5 um (pmos).
.param stress_hv_vgate_short = 3.3
.param stress_hv_nmos_lmin = 0.6u
.param stress_hv_pmos_lmin = 0.5u
* Note that the kit states no hv figure above 3.3 V, and its hv model header gives 3.3 V
* drain to source as well. We allow every hv terminal pair the 3.63 V supply and hold the
* gates of shorter channels to 3.3 V.
.param stress_hv_v = 3.63
* cap_cmim is not judged. SG13G2 Process Specification, section 2.12 MIM Capacitor, gives a
* breakdown voltage of 15 V minimum and states no operating rating, and no MIM here sees
* more than the supply.

* VDD first with every logic supply at 0, then VDDL
vvdd vdd 0 pwl(0 {start_level * vdd} 100n {vdd})
vvddl vddl 0 pwl(0 {start_level * vddl} 100n {start_level * vddl} 200n {vddl})
vvddlb vddlb 0 pwl(0 {start_level * vddl} 100n {start_level * vddl} 200n {vddl})

* input, 25 ohm a side
.param fin = 9.765625e6
vsrcp srcp 0 sin(1.2 0.4 {fin} 0 0 20)
vsrcn srcn 0 sin(1.2 -0.4 {fin} 0 0 20)
rsrcp srcp inp 25
rsrcn srcn inn 25

* captures on the edges at 50 ns + j 80 ns, MODE stepping 00, 01, 10, 11 with each one.
* MODE changes with the D input of WIN, so it moves only on the edge that raises WIN.
vwin win_d 0 pulse(0 {vddl} 20n 0.1n 0.1n 19.9n 80n)
vmode0 mode0_d 0 pulse(0 {vddl} 100n 0.1n 0.1n 79.9n 160n)
vmode1 mode1_d 0 pulse(0 {vddl} 180n 0.1n 0.1n 159.9n 320n)

xdut inp inn outp outn vrefp vrefn ibias clk win mode1 mode0 vdd vddl 0 sample_hold

* only the rail starts use these; from power-up every node starts at 0 V
.param start_level = 0
.param cmc_start = 0
.param sum_start = 0
.ic v(xdut.cmc)={cmc_start} v(xdut.sump)={sum_start} v(xdut.sumn)={sum_start}

.control
set num_threads=1

* terminal nodes only
* save all would add seven internal nodes of every PSP device, so meas/stress.tcl lists the
* terminals from the run deck (run.sp in the run folder). Loading the list makes a second,
* empty circuit, and the list selects this one again before its save lines.
shell tclsh $ROOT/meas/stress.tcl saves run.sp stress_saves.cir
source stress_saves.cir

tran 1n 1.6u 0 0.3n uic
write stress.raw

* supplies up, the CMFB control at VSS: the outputs start high
alterparam start_level = 1
alterparam sum_start = 1.2
reset
tran 1n 1u 0 0.3n
write stress_low.raw

* the control at VDD: the sinks pull both outputs near 0 V
let cmc_high = v(vdd)[0]
alterparam cmc_start = $&cmc_high
reset
tran 1n 1u 0 0.3n
write stress_high.raw
.endc
.end
