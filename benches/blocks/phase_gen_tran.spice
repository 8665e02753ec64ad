* phase_gen: four captures at N = 4, one in each mode, with WIN and MODE from kit flip-flops

.include $ROOT/build/xschem/phase_gen.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* The default sparse solver finds no operating point once the flip-flops drive the
* level shifters (NaN on every node), so this deck runs with KLU.
.options method=gear reltol=1e-4 klu

vvdd vdd 0 {vdd}
* vddl_step moves every 1.2 V source for the VDDL sensitivity run
.param vddl_step = 0
vvddl vddl 0 {vddl + vddl_step}
vlogic logic 0 {vddl + vddl_step}

* clock, rising edges at 10 ns + k 20 ns
vclk clk_src 0 pulse(0 {vddl + vddl_step} 10n 0.1n 0.1n 9.9n 20n)
rclk clk_src clk 50

* strobes
* D changes on CLK falling edges. WIN is high from the edges at 70, 150, 230 and 310 ns,
* so the captures fall on 90, 170, 250 and 330 ns with MODE 00, 01, 10 and 11.
vreset reset_b 0 pwl(0 0 2n 0 2.1n {vddl})
vwin_d win_d 0 pwl(0 0 60n 0 60.1n {vddl} 80n {vddl} 80.1n 0 140n 0 140.1n {vddl} 160n {vddl} 160.1n 0
+ 220n 0 220.1n {vddl} 240n {vddl} 240.1n 0 300n 0 300.1n {vddl} 320n {vddl} 320.1n 0)
vmode1_d mode1_d 0 pwl(0 0 220n 0 220.1n {vddl})
vmode0_d mode0_d 0 pwl(0 0 140n 0 140.1n {vddl} 220n {vddl} 220.1n 0 300n 0 300.1n {vddl})
xwin win win_q_b clk win_d reset_b logic 0 sg13g2_dfrbp_1
xmode1 mode1 mode1_q_b clk mode1_d reset_b logic 0 sg13g2_dfrbp_1
xmode0 mode0 mode0_q_b clk mode0_d reset_b logic 0 sg13g2_dfrbp_1

xdut vdd vddl 0 clk win mode1 mode0 phi1e phi1e_b phi2 phi2_b sel_in sel_in_b sel_rp sel_rp_b
+ sel_rn sel_rn_b sel_cm sel_cm_b phase_gen

* gate loads of the switches and the CMFB
* SEL_IN and SEL_IN_B carry two bootswitch inputs (9.3 fF and 25 fF each at ff_m40).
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

* second copy with WIN and MODE crossing VDDL/2 0.1 ns after CLK does, to show TRK has no runt
vwin_early win_early_src 0 pwl(0 0 70.1n 0 70.2n {vddl} 90.1n {vddl} 90.2n 0 150.1n 0 150.2n {vddl}
+ 170.1n {vddl} 170.2n 0 230.1n 0 230.2n {vddl} 250.1n {vddl} 250.2n 0 310.1n 0 310.2n {vddl}
+ 330.1n {vddl} 330.2n 0)
vmode1_early mode1_early_src 0 pwl(0 0 230.1n 0 230.2n {vddl})
vmode0_early mode0_early_src 0 pwl(0 0 150.1n 0 150.2n {vddl} 230.1n {vddl} 230.2n 0 310.1n 0 310.2n {vddl})
rwin_early win_early_src win_early 50
rmode1_early mode1_early_src mode1_early 50
rmode0_early mode0_early_src mode0_early 50
vvdd_early vdd_early 0 {vdd}
vvddl_early vddl_early 0 {vddl}
xearly vdd_early vddl_early 0 clk win_early mode1_early mode0_early early_phi1e early_phi1e_b early_phi2
+ early_phi2_b early_sel_in early_sel_in_b early_sel_rp early_sel_rp_b early_sel_rn early_sel_rn_b
+ early_sel_cm early_sel_cm_b phase_gen

.control
set num_threads=1
save clk vdd vddl phi1e phi1e_b phi2 phi2_b sel_in sel_in_b sel_rp sel_rp_b sel_rn sel_rn_b
+ sel_cm sel_cm_b early_phi1e early_phi2 xearly.trk vvdd#branch vvddl#branch
tran 20p 345n 0 100p

let half_vddl = v(vddl)[0]/2
let half_vdd = v(vdd)[0]/2
let low = 0.1*v(vdd)[0]
let high = 0.9*v(vdd)[0]
define smaller(a, b) (b + (a lt b)*(a - b))
define larger(a, b) (b + (a gt b)*(a - b))
set selects = ( sel_in sel_rp sel_rn sel_cm )
set selects_b = ( sel_in_b sel_rp_b sel_rn_b sel_cm_b )

* each capture
let failed = 0
let clk_phi1e = 0
let clk_phi2 = 0
let phi1e_phi1 = 1
let nonoverlap_hold = 1
let nonoverlap_track = 1
let track = 1
foreach c 1 2 3 4
  set sel = $selects[$c]
  set sel_b = $selects_b[$c]
  let edge = 4*$c + 1
  foreach t t_clk t_phi1e_fall t_phi1e_rise t_phi1e_b_fall t_phi1e_b_rise t_phi2_fall t_phi2_rise
+ t_phi2_b_fall t_phi2_b_rise t_sel_fall t_sel_rise t_sel_b_fall t_sel_b_rise
    let $t = -1
  end
  meas tran t_clk when v(clk)=$&half_vddl rise=$&edge
  meas tran t_phi1e_fall when v(phi1e)=$&half_vdd fall=$c
  meas tran t_phi1e_rise when v(phi1e)=$&half_vdd rise=$c
  meas tran t_phi1e_b_fall when v(phi1e_b)=$&half_vdd fall=$c
  meas tran t_phi1e_b_rise when v(phi1e_b)=$&half_vdd rise=$c
  meas tran t_phi2_fall when v(phi2)=$&half_vdd fall=$c
  meas tran t_phi2_rise when v(phi2)=$&half_vdd rise=$c
  meas tran t_phi2_b_fall when v(phi2_b)=$&half_vdd fall=$c
  meas tran t_phi2_b_rise when v(phi2_b)=$&half_vdd rise=$c
  meas tran t_sel_fall when v($sel)=$&half_vdd fall=1
  meas tran t_sel_rise when v($sel)=$&half_vdd rise=1
  meas tran t_sel_b_fall when v($sel_b)=$&half_vdd fall=1
  meas tran t_sel_b_rise when v($sel_b)=$&half_vdd rise=1
  foreach t t_clk t_phi1e_fall t_phi1e_rise t_phi1e_b_fall t_phi1e_b_rise t_phi2_fall t_phi2_rise
+ t_phi2_b_fall t_phi2_b_rise t_sel_fall t_sel_rise t_sel_b_fall t_sel_b_rise
    if $t < 0
      let failed = failed + 1
    end
  end

  * phi1 is off once SEL falls and SEL_B rises, phi2 is on at the first of PHI2 and PHI2_B
  let phi1_off = larger(t_sel_fall, t_sel_b_rise)
  let phi1_on = smaller(smaller(t_sel_rise, t_sel_b_fall), smaller(t_phi1e_rise, t_phi1e_b_fall))
  let phi2_on = smaller(t_phi2_rise, t_phi2_b_fall)
  let phi2_off = larger(t_phi2_fall, t_phi2_b_rise)
  let clk_phi1e = larger(clk_phi1e, t_phi1e_fall - t_clk)
  let clk_phi2 = larger(clk_phi2, t_phi2_rise - t_clk)
  let phi1e_phi1 = smaller(phi1e_phi1, smaller(t_sel_fall, t_sel_b_rise) - t_phi1e_fall)
  let nonoverlap_hold = smaller(nonoverlap_hold, phi2_on - phi1_off)
  let nonoverlap_track = smaller(nonoverlap_track, phi1_on - phi2_off)
  let track = smaller(track, t_phi1e_fall - larger(t_sel_rise, t_phi1e_rise))
end

* rising crossings of each net: four captures, one select pulse in each mode, four early ones
set counted = ( phi1e phi2 sel_in sel_rp sel_rn sel_cm xearly.trk early_phi1e early_phi2 )
set expected = ( 4 4 1 1 1 1 4 4 4 )
let points = length(time)
let early_ok = 1
foreach k 1 2 3 4 5 6 7 8 9
  set n = $counted[$k]
  let wave = v($n)
  let before = wave[0, points - 2]
  let after = wave[1, points - 1]
  let rises = mean((before le half_vdd) * (after gt half_vdd))*(points - 1)
  if abs(rises - $expected[$k]) > 0.5
    if $k > 6
      let early_ok = 0
    else
      let failed = failed + 1
    end
  end
end

* the early copy: each TRK pulse lasts most of the half period and ends in a capture
let early_captures = 0
foreach k 1 2 3 4
  let t_up = -1
  let t_down = -1
  let t_phi1e = -1
  meas tran t_up when v(xearly.trk)=$&half_vdd rise=$k
  meas tran t_down when v(xearly.trk)=$&half_vdd fall=$k
  meas tran t_phi1e when v(early_phi1e)=$&half_vdd fall=$k
  if t_down - t_up > 5e-9 & t_phi1e > t_down
    let early_captures = early_captures + 1
  end
end
let early_captures = early_captures*early_ok

* 10 to 90 % edges, PHI1E and PHI2 at the first capture, each select at its own
let edge_worst = 0
foreach n phi1e phi1e_b phi2 phi2_b sel_in sel_in_b sel_rp sel_rp_b sel_rn sel_rn_b sel_cm sel_cm_b
  let t_edge = -1
  meas tran t_edge trig v($n) val=$&low rise=1 targ v($n) val=$&high rise=1
  if t_edge < 0
    let failed = failed + 1
  end
  let edge_worst = larger(edge_worst, t_edge)
  let t_edge = -1
  meas tran t_edge trig v($n) val=$&high fall=1 targ v($n) val=$&low fall=1
  if t_edge < 0
    let failed = failed + 1
  end
  let edge_worst = larger(edge_worst, t_edge)
end

* supply current over the four frames
let i_vdd = -1
let i_vddl = -1
meas tran i_vdd avg vvdd#branch from=20n to=340n
meas tran i_vddl avg vvddl#branch from=20n to=340n

if failed = 0
  let clk_phi1e_ns = clk_phi1e*1e9
  let phi1e_phi1_ns = phi1e_phi1*1e9
  let nonoverlap_hold_ns = nonoverlap_hold*1e9
  let nonoverlap_track_ns = nonoverlap_track*1e9
  let clk_phi2_ns = clk_phi2*1e9
  let track_ns = track*1e9
  let edge_ns = edge_worst*1e9
  let vdd_ua = -i_vdd*1e6
  let vddl_ua = -i_vddl*1e6
  let power_uw = vdd_ua*v(vdd)[0] + vddl_ua*v(vddl)[0]
  echo "clk_phi1e_ns = $&clk_phi1e_ns"
  echo "phi1e_phi1_ns = $&phi1e_phi1_ns"
  echo "nonoverlap_hold_ns = $&nonoverlap_hold_ns"
  echo "nonoverlap_track_ns = $&nonoverlap_track_ns"
  echo "clk_phi2_ns = $&clk_phi2_ns"
  echo "track_ns = $&track_ns"
  echo "edge_ns = $&edge_ns"
  echo "vdd_ua = $&vdd_ua"
  echo "vddl_ua = $&vddl_ua"
  echo "power_uw = $&power_uw"
  echo "early_win_captures = $&early_captures"
else
  echo "phase_gen check failed in $&failed places"
end

* CLK to PHI1E at the first capture, again with VDDL 20 mV higher
let t_clk = -1
let t_phi1e_fall = -1
meas tran t_clk when v(clk)=$&half_vddl rise=5
meas tran t_phi1e_fall when v(phi1e)=$&half_vdd fall=1
let delay_nominal = t_phi1e_fall - t_clk
if failed > 0 | t_clk < 0 | t_phi1e_fall < 0
  let delay_nominal = -1
end
set nominal_delay = "$&delay_nominal"
alterparam vddl_step = 0.02
reset
tran 20p 100n 0 100p
let half_vddl = v(vddl)[0]/2
let half_vdd = v(vdd)[0]/2
let t_clk = -1
let t_phi1e_fall = -1
meas tran t_clk when v(clk)=$&half_vddl rise=5
meas tran t_phi1e_fall when v(phi1e)=$&half_vdd fall=1
let delay_high = t_phi1e_fall - t_clk
if $nominal_delay > 0 & t_clk > 0 & t_phi1e_fall > 0
  let vddl_ps_per_mv = abs(delay_high - $nominal_delay)*1e12/20
  echo "clk_phi1e_vddl_ps_per_mv = $&vddl_ps_per_mv"
end
.endc

.end
