* hold: coherent sine at bin 25 of 32 (9.765625 MHz), 1.6 Vpp differential, N = 4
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
.param vin_cm = 1.2
vsrcp srcp 0 sin({vin_cm} 0.4 {fin} 0 0 20)
vsrcn srcn 0 sin({vin_cm} -0.4 {fin} 0 0 20)
rsrcp srcp inp 25
rsrcn srcn inn 25

* captures on the edges at 50 ns + j 80 ns: 4 warm-up and 32 measured
vwin win_d 0 pulse(0 {vddl} 20n 0.1n 0.1n 19.9n 80n)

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
save vdd vddl clk win xdut.phi1e xdut.phi2 srcp srcn outp outn xdut.vcm vvdd#branch vvddl#branch
tran 1n 2.905u 0 0.3n
let vin = v(srcp) - v(srcn)
let phi1e = v(xdut.phi1e)
let phi2 = v(xdut.phi2)
let vcm = v(xdut.vcm)
write capture.raw clk win phi1e phi2 vin outp outn vcm

* supply power over the 32 measured captures
meas tran ivdd avg i(vvdd) from=290n to=2850n
meas tran ivddl avg i(vvddl) from=290n to=2850n
meas tran vdd_level avg v(vdd) from=290n to=2850n
meas tran vddl_level avg v(vddl) from=290n to=2850n
let power_mw = -1000 * (ivdd * vdd_level + ivddl * vddl_level)
echo "power_mw = $&power_mw"
.endc
.end
