* model: five captures of the hold bench's sine, the last held for 250 ns, for the aperture and the settled fraction
.include $ROOT/spice/sample_hold.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/include/fixture.spice
.include $ROOT/benches/include/strobe.spice
.include $ROOT/benches/include/mode_input.spice
.include $ROOT/benches/include/preset.spice

vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vvddlb vddlb 0 {vddl}

* input, 25 ohm a side
.param fin = 9.765625e6
vsrcp srcp 0 sin(1.2 0.4 {fin} 0 0 20)
vsrcn srcn 0 sin(1.2 -0.4 {fin} 0 0 20)
rsrcp srcp inp 25
rsrcn srcn inn 25

* captures on the edges at 50 ns + j 80 ns, j = 0 to 4
vwin win_d 0 pulse(0 {vddl} 20n 0.1n 0.1n 19.9n 80n 5)

xdut inp inn outp outn vrefp vrefn ibias clk win mode1 mode0 vdd vddl 0 sample_hold

.control
set num_threads=1
* preset from the bias at the first transient point, as in the hold bench
save xdut.vcm xdut.vcmref
tran 0.1n 0.2n
let preset_vcm = v(xdut.vcm)[0]
let preset_vcmref = v(xdut.vcmref)[0]
alterparam ic_vcm = $&preset_vcm
alterparam ic_vcmref = $&preset_vcmref
reset
save clk win xdut.phi1e xdut.phi2 srcp srcn outp outn xdut.vcm
tran 1n 625n 0 0.3n
let vin = v(srcp) - v(srcn)
let phi1e = v(xdut.phi1e)
let phi2 = v(xdut.phi2)
let vcm = v(xdut.vcm)
write capture.raw clk win phi1e phi2 vin outp outn vcm
.endc
.end
