* startup_rail: captures at N = 4 from reset with the supplies up and the CMFB control at a rail
* A long reset makes no capture, so nothing refreshes the CMFB capacitors and the control
* node leaks to a rail. cmc_rail (0 or 1, set per run by the row's `at`) puts it at VSS or VDD.
.include $ROOT/spice/sample_hold.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/include/fixture.spice
.include $ROOT/benches/include/strobe.spice
.include $ROOT/benches/include/mode_input.spice

* supplies up from the start
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vvddlb vddlb 0 {vddl}

* +0.4 V differential, 25 ohm a side
vsrcp srcp 0 1.4
vsrcn srcn 0 1.0
rsrcp srcp inp 25
rsrcn srcn inn 25

vwin win_d 0 pulse(0 {vddl} 20n 0.1n 0.1n 19.9n 80n)

xdut inp inn outp outn vrefp vrefn ibias clk win mode1 mode0 vdd vddl 0 sample_hold

* the control node at the rail, the summing nodes at the input common mode
.ic v(xdut.cmc)={cmc_rail * vdd} v(xdut.sump)=1.2 v(xdut.sumn)=1.2

.control
set num_threads=1
* 2.2 us: readings fall 50 ns after each capture edge (100 ns + k 80 ns), so a start that meets
* the 2000 ns limit has its first settled reading by 2090 ns, and the readings at 2100 and 2180 ns
* show that it stays; the last reading is the final value
save vdd vddl clk win xdut.phi1e xdut.phi2 srcp srcn outp outn xdut.vcm
tran 1n 2.2u 0 0.3n
let vin = v(srcp) - v(srcn)
let phi1e = v(xdut.phi1e)
let phi2 = v(xdut.phi2)
let vcm = v(xdut.vcm)
write startup_rail.raw vdd vddl clk win phi1e phi2 vin outp outn vcm
.endc
.end
