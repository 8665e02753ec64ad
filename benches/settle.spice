* settle: full-scale step, -FS captured at 50 ns and +FS at 370 ns, then a 1 us hold
.include $ROOT/spice/sample_hold.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/include/fixture.spice
.include $ROOT/benches/include/strobe.spice
.include $ROOT/benches/include/mode_input.spice
.include $ROOT/benches/include/preset.spice

vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vvddlb vddlb 0 {vddl}

* -FS until 200 ns, then +FS, 25 ohm a side
vsrcp srcp 0 pwl(0 0.8 200n 0.8 201n 1.6)
vsrcn srcn 0 pwl(0 1.6 200n 1.6 201n 0.8)
rsrcp srcp inp 25
rsrcn srcn inn 25

vwin win_d 0 pwl(0 0 20n 0 20.1n {vddl} 40n {vddl} 40.1n 0 340n 0 340.1n {vddl} 360n {vddl} 360.1n 0)

xdut inp inn outp outn vrefp vrefn ibias clk win mode1 mode0 vdd vddl 0 sample_hold

.control
set num_threads=1
* preset from the bias at the first transient point, because a plain op fails on the floating SUM and CMC nodes
save xdut.vcm xdut.vcmref
tran 0.1n 0.2n
let preset_vcm = v(xdut.vcm)[0]
let preset_vcmref = v(xdut.vcmref)[0]
alterparam ic_vcm = $&preset_vcm
alterparam ic_vcmref = $&preset_vcmref
reset
save clk win xdut.phi1e xdut.phi2 srcp srcn outp outn xdut.vcm
tran 1n 1.38u 0 0.3n
let vin = v(srcp) - v(srcn)
let phi1e = v(xdut.phi1e)
let phi2 = v(xdut.phi2)
let vcm = v(xdut.vcm)
write capture.raw clk win phi1e phi2 vin outp outn vcm
.endc
.end
