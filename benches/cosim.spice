* cosim: the sequencer's gate netlist drives the transistors through reset and the test sequence at N = 4
.include $ROOT/spice/gushold.spice
.include $ROOT/spice/sample_hold.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/include/fixture.spice

vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vvddlb vddlb 0 {vddl}

* a live input at half scale, which the warm-up captures take and the test captures must not
vsrcp srcp 0 1.4
vsrcn srcn 0 1.0
rsrcp srcp inp 25
rsrcn srcn inn 25

* reset released at 2 ns, TEST high, N = 4 (0000000100) from kit tie cells
vrst rst_n 0 pwl(0 0 2n 0 2.1n {vddl})
xhigh high vddlb 0 sg13g2_tiehi
xlow low vddlb 0 sg13g2_tielo

xdut inp inn outp outn vrefp vrefn ibias clk rst_n high low low low low low low low high low low
+ capture ready n_clamped vdd vddl 0 gushold

* Known start at the typical operating point (VCM at the VREF midpoint, CMFB sense node at
* VCMREF). The other benches take both from a short first transient, but the co-simulated
* netlist runs only once, so one tran must do. The sequencer's 20 warm-up captures settle the
* rest, and only the test captures are measured.
.ic v(outp)=1.2 v(outn)=1.2 v(xdut.xcore.sump)=1.2 v(xdut.xcore.sumn)=1.2 v(xdut.xcore.cmc)=0.9

.control
set num_threads=1

* The reset synchroniser lets WIN first rise at 50 ns, so the 20 warm-up captures fall at
* 70 ns + k 80 ns and the test captures at 1670 (+VREF), 1750 (-VREF), 1830 (short) and
* 1910 ns (+VREF, held 16N clocks). The run ends at 3190 ns, just after the next track starts.
save clk xdut.win xdut.mode1 xdut.mode0 capture ready n_clamped xdut.xcore.phi1e xdut.xcore.phi2
+ srcp srcn refp_src refn_src outp outn xdut.xcore.vcm
tran 1n 3.19u 0 0.3n
let win = v(xdut.win)
let mode1 = v(xdut.mode1)
let mode0 = v(xdut.mode0)
let vin = v(srcp) - v(srcn)
let vref = v(refp_src) - v(refn_src)
let phi1e = v(xdut.xcore.phi1e)
let phi2 = v(xdut.xcore.phi2)
let vcm = v(xdut.xcore.vcm)
write capture.raw clk win mode1 mode0 capture ready n_clamped phi1e phi2 vin vref outp outn vcm
.endc
.end
