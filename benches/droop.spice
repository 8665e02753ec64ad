* droop: one capture at 0.9 FS, then a 10 us hold with CLK running
.include $ROOT/spice/sample_hold.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/include/fixture.spice
.include $ROOT/benches/include/strobe.spice
.include $ROOT/benches/include/mode_input.spice
.include $ROOT/benches/include/preset.spice

vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vvddlb vddlb 0 {vddl}

* +0.72 V differential, 25 ohm a side
vsrcp srcp 0 1.56
vsrcn srcn 0 0.84
rsrcp srcp inp 25
rsrcn srcn inn 25

vwin win_d 0 pwl(0 0 20n 0 20.1n {vddl} 40n {vddl} 40.1n 0)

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
save clk win xdut.phi1e xdut.phi2 srcp srcn outp outn xdut.vcm xdut.sump xdut.sumn
tran 1n 10.12u 0 1n
let vin = v(srcp) - v(srcn)
let phi1e = v(xdut.phi1e)
let phi2 = v(xdut.phi2)
let vcm = v(xdut.vcm)
let sump = v(xdut.sump)
let sumn = v(xdut.sumn)
write capture.raw clk win phi1e phi2 vin outp outn vcm sump sumn
.endc
.end
