* startup: captures at N = 4 from power-up, every node from 0 V
* (the starts from reset with the CMFB control at a rail are benches/startup_rail.spice)
.include $ROOT/spice/sample_hold.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/include/fixture.spice
.include $ROOT/benches/include/strobe.spice
.include $ROOT/benches/include/mode_input.spice

* supplies ramp from 0 to full in 100 ns
vvdd vdd 0 pwl(0 0 100n {vdd})
vvddl vddl 0 pwl(0 0 100n {vddl})
vvddlb vddlb 0 pwl(0 0 100n {vddl})

* +0.4 V differential, 25 ohm a side
vsrcp srcp 0 1.4
vsrcn srcn 0 1.0
rsrcp srcp inp 25
rsrcn srcn inn 25

vwin win_d 0 pulse(0 {vddl} 20n 0.1n 0.1n 19.9n 80n)

xdut inp inn outp outn vrefp vrefn ibias clk win mode1 mode0 vdd vddl 0 sample_hold

.control
set num_threads=1
save vdd vddl clk win xdut.phi1e xdut.phi2 srcp srcn outp outn xdut.vcm

* power-up from 0 V
* 2.2 us: readings fall 50 ns after each capture edge (100 ns + k 80 ns), so a start that meets
* the 2000 ns limit has its first settled reading by 2090 ns, and the readings at 2100 and 2180 ns
* show that it stays; the last reading is the final value
tran 1n 2.2u 0 0.3n uic
let vin = v(srcp) - v(srcn)
let phi1e = v(xdut.phi1e)
let phi2 = v(xdut.phi2)
let vcm = v(xdut.vcm)
write startup_zero.raw vdd vddl clk win phi1e phi2 vin outp outn vcm

.endc
.end
