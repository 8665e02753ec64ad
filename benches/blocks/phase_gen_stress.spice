* phase_gen stress: device voltages against the kit's ratings, power-up with VDDL at 0, then captures in each mode

.include $ROOT/build/xschem/phase_gen.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.options method=gear reltol=1e-4 klu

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

* VDD first, then VDDL 50 ns after VDD is up
vvdd vdd 0 pwl(0 0 100n {vdd})
vvddl vddl 0 pwl(0 0 150n 0 200n {vddl})

* clock from a kit buffer on VDDL, so that it grows with the supply, rising at 10 ns + k 20 ns
vclk clk_src 0 pulse(0 {vddl} 9.95n 0.1n 0.1n 9.9n 20n)
rclk clk_src clk_drive 50
xclk_buffer clk clk_drive vddl 0 sg13g2_buf_4

* WIN and MODE from kit flip-flops, released 100 ns after VDDL is up, once the cascode bias has
* settled. WIN is high from the edges at 310, 350, 390, 430 and 470 ns, so the captures fall on
* 330, 370, 410, 450 and 490 ns with MODE 00, 01, 10, 11 and 00 again.
vreset reset_b 0 pwl(0 0 295n 0 295.1n {vddl})
vwin_d win_d 0 pulse(0 {vddl} 300n 0.1n 0.1n 19.9n 40n 5)
vmode1_d mode1_d 0 pwl(0 0 380n 0 380.1n {vddl} 460n {vddl} 460.1n 0)
vmode0_d mode0_d 0 pwl(0 0 340n 0 340.1n {vddl} 380n {vddl} 380.1n 0 420n 0 420.1n {vddl}
+ 460n {vddl} 460.1n 0)
xwin win win_q_b clk win_d reset_b vddl 0 sg13g2_dfrbp_1
xmode1 mode1 mode1_q_b clk mode1_d reset_b vddl 0 sg13g2_dfrbp_1
xmode0 mode0 mode0_q_b clk mode0_d reset_b vddl 0 sg13g2_dfrbp_1

xdut vdd vddl 0 clk win mode1 mode0 phi1e phi1e_b phi2 phi2_b sel_in sel_in_b sel_rp sel_rp_b
+ sel_rn sel_rn_b sel_cm sel_cm_b phase_gen

* gate loads of the switches and the CMFB, as in phase_gen_tran
xload1 phi1e 0 cap_cmim w=6.27u l=6.27u
xload2 phi1e_b 0 cap_cmim w=6.27u l=6.27u
xload3 phi2 0 cap_cmim w=7.25u l=7.25u
xload4 phi2_b 0 cap_cmim w=8.89u l=8.89u
xload5 sel_in 0 cap_cmim w=3.47u l=3.47u
xload6 sel_in_b 0 cap_cmim w=5.69u l=5.69u
xload7 sel_rp 0 cap_cmim w=5.11u l=5.11u
xload8 sel_rp_b 0 cap_cmim w=7.25u l=7.25u
xload9 sel_rn 0 cap_cmim w=5.11u l=5.11u
xload10 sel_rn_b 0 cap_cmim w=7.25u l=7.25u
xload11 sel_cm 0 cap_cmim w=5.11u l=5.11u
xload12 sel_cm_b 0 cap_cmim w=7.25u l=7.25u

.control
set num_threads=1

* terminal nodes only, listed by meas/stress.tcl from the run deck
shell tclsh $ROOT/meas/stress.tcl saves run.sp stress_saves.cir
source stress_saves.cir

* The 20 ps step limit resolves the gate edges, which set the kicks past the rails.
tran 10p 500n 0 20p uic

* each select pulses once after VDDL is up, phi1e and phi2 once a capture
let half_vdd = v(vdd)[length(time) - 1]/2
let points = length(time)
let awake = time[1, points - 1] gt 295e-9
let failed = 0
set counted = ( phi1e phi2 sel_in sel_rp sel_rn sel_cm )
set expected = ( 5 5 2 1 1 1 )
foreach k 1 2 3 4 5 6
  set n = $counted[$k]
  let wave = v($n)
  let before = wave[0, points - 2]
  let after = wave[1, points - 1]
  let rises = mean(awake * (before le half_vdd) * (after gt half_vdd))*(points - 1)
  if abs(rises - $expected[$k]) > 0.5
    echo "$n rises $&rises times, $expected[$k] expected"
    let failed = failed + 1
  end
end

* The record is written only after five good captures, so a phase generator that never
* switched has no margin to report. The check's own vectors are dropped first.
set capture_failures = "$&failed"
unlet half_vdd points awake failed wave before after rises
if $capture_failures = 0
  write stress.raw
else
  echo "phase_gen_stress: the captures are wrong in $capture_failures places"
end
.endc

.end
