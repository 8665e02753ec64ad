* selftest: +VREF, -VREF and shorted input, captured at 50, 130 and 210 ns
.include $ROOT/spice/sample_hold.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/include/fixture.spice
.include $ROOT/benches/include/strobe.spice
.include $ROOT/benches/include/mode_strobe.spice
.include $ROOT/benches/include/preset.spice

vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vvddlb vddlb 0 {vddl}

* a live input at half scale must not reach the output
vsrcp srcp 0 1.4
vsrcn srcn 0 1.0
rsrcp srcp inp 25
rsrcn srcn inn 25

* MODE changes only on the edge that raises WIN: 01 from 30 ns, 10 from 110 ns, 11 from 190 ns
vwin win_d 0 pulse(0 {vddl} 20n 0.1n 0.1n 19.9n 80n)
vmode1 mode1_d 0 pwl(0 0 100n 0 100.1n {vddl})
vmode0 mode0_d 0 pwl(0 {vddl} 100n {vddl} 100.1n 0 180n 0 180.1n {vddl})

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
save clk win mode1 mode0 xdut.phi1e xdut.phi2 srcp srcn refp_src refn_src outp outn xdut.vcm
tran 1n 265n 0 0.3n
let vin = v(srcp) - v(srcn)
let vref = v(refp_src) - v(refn_src)
let phi1e = v(xdut.phi1e)
let phi2 = v(xdut.phi2)
let vcm = v(xdut.vcm)
write capture.raw clk win mode1 mode0 phi1e phi2 vin vref outp outn vcm
.endc
.end
