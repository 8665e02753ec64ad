* bootswitch turn-on and turn-off at N = 4, device voltages against the rating, hold feedthrough

.include $ROOT/build/xschem/bootswitch.spice

.options method=gear reltol=1e-4

.param fin = 9.765625e6
vvdd vdd 0 {vdd}

* EN and EN_B as phase_gen drives them at ff_m40, edges a little faster (EN 0.2 ns, EN_B 0.15 ns
* from rail to rail) and EN_B 0.04 ns behind EN at mid-swing. The sources are ideal so that the
* figures below belong to the bootswitch; the overshoot of phase_gen's own drivers is not in them.
.param t_en = 0.2n
.param t_en_b = 0.15n
.param lag = '0.04n + t_en/2 - t_en_b/2'
.param t1 = 10n
.param t2 = 90n
.param t3 = 170n
.param t4 = 250n
ven en 0 pwl(0 0 {t1} 0 {t1+t_en} {vdd} {t1+10n} {vdd} {t1+10n+t_en} 0
+ {t2} 0 {t2+t_en} {vdd} {t2+10n} {vdd} {t2+10n+t_en} 0
+ {t3} 0 {t3+t_en} {vdd} {t3+10n} {vdd} {t3+10n+t_en} 0
+ {t4} 0 {t4+t_en} {vdd} {t4+10n} {vdd} {t4+10n+t_en} 0)
ven_b en_b 0 pwl(0 {vdd} {t1+lag} {vdd} {t1+lag+t_en_b} 0 {t1+lag+10n} 0 {t1+lag+10n+t_en_b} {vdd}
+ {t2+lag} {vdd} {t2+lag+t_en_b} 0 {t2+lag+10n} 0 {t2+lag+10n+t_en_b} {vdd}
+ {t3+lag} {vdd} {t3+lag+t_en_b} 0 {t3+lag+10n} 0 {t3+lag+10n+t_en_b} {vdd}
+ {t4+lag} {vdd} {t4+lag+t_en_b} 0 {t4+lag+10n} 0 {t4+lag+10n+t_en_b} {vdd})

* differential sine, 25 ohm a side, into 2 pF a side
vsrcp srcp 0 sin(1.2 0.4 {fin} 0 0 0)
vsrcn srcn 0 sin(1.2 -0.4 {fin} 0 0 0)
rsrcp srcp inp 25
rsrcn srcn inn 25
vcm cm 0 1.2
xcsp outp cm cap_cmim w=36.5u l=36.5u
xcsn outn cm cap_cmim w=36.5u l=36.5u
xdutp vdd 0 inp outp en en_b bootswitch
xdutn vdd 0 inn outn en en_b bootswitch

* the ends of the input range, 1.2 V +-0.4 V of signal and +-0.1 V of common mode
vhigh high_src 0 1.7
vlow low_src 0 0.7
rhigh high_src in_high 25
rlow low_src in_low 25
xcshigh out_high cm cap_cmim w=36.5u l=36.5u
xcslow out_low cm cap_cmim w=36.5u l=36.5u
xhigh vdd 0 in_high out_high en en_b bootswitch
xlow vdd 0 in_low out_low en en_b bootswitch

.ic v(outp)=1.2 v(outn)=1.2 v(out_high)=1.2 v(out_low)=1.2

.control
set num_threads=1
tran 0.1n 470n 0 20p

let half_vdd = v(vdd)[0]/2
define larger(a, b) (b + (a gt b)*(a - b))
define smaller(a, b) (b + (a lt b)*(a - b))
let failed = 0

* gate drive of the high-input switch: Vgs at the end of each track, turn-on to 90 % and turn-off
let vgs = v(xhigh.gate) - v(in_high)
let vgs_on = 10
let turn_on = 0
let turn_off = 0
foreach k 1 2 3 4
  let t_end = 20n + ($k - 1)*80n
  let v_end = -1
  meas tran v_end find vgs at=$&t_end
  let vgs_on = smaller(vgs_on, v_end)
  let v_90 = 0.9*v_end
  let t_on = -1
  let t_off = -1
  meas tran t_on trig v(en) val=$&half_vdd rise=$k targ vgs val=$&v_90 rise=$k
  meas tran t_off trig v(en) val=$&half_vdd fall=$k targ vgs val=0.5 fall=$k
  if v_end < 0 | t_on < 0 | t_off < 0
    let failed = failed + 1
  end
  let turn_on = larger(turn_on, t_on)
  let turn_off = larger(turn_off, t_off)
end

* charge that EN and EN_B draw at the first track, as a capacitance for each of the four switches
let q_en = -1
let q_en_b = -1
meas tran q_en integ ven#branch from=9.9n to=14n
meas tran q_en_b integ ven_b#branch from=9.9n to=14n
let c_en = -q_en/v(vdd)[0]/4
let c_en_b = q_en_b/v(vdd)[0]/4

* worst |Vgs|, |Vgd| and |Vds| over every device of all four switches
* The lists follow the schematic, device by device, as drain, gate and source.
set devices = ( Mswitch Mcharge Mground Mtop Mtop_cascode Mbottom Mtie Mdrive_p Mdrive_cascode Mdrive_en Mdrive_n Mprecharge Mprotect Mdischarge Mrelease_up Mrelease_down )
set drains = ( in top bottom mid gate in drive drive drive dmid dlow vdd gate clamp en_b release )
set gates = ( gate mid release drive bottom gate mid en vdd en gate en vdd en_b en_b clamp )
set sources = ( out vdd vss top mid bottom top vdd dmid dlow bottom clamp clamp vss release vss )
let worst_vgs = 0
let worst_vgd = 0
let worst_vds = 0
set worst_vgs_at = none
set worst_vgd_at = none
set worst_vds_at = none
let node_vdd = v(vdd)
let node_vss = 0*v(vdd)
let node_en = v(en)
let node_en_b = v(en_b)
set sides = ( high low dutp dutn )
set inputs = ( in_high in_low inp inn )
set outputs = ( out_high out_low outp outn )
foreach j 1 2 3 4
  * the two switches on DC inputs first: their figure holds the edges alone
  if $j = 3
    let worst_dc = larger(worst_vgs, larger(worst_vgd, worst_vds))
  end
  set side = $sides[$j]
  let node_in = v($inputs[$j])
  let node_out = v($outputs[$j])
  foreach n gate top bottom mid drive dmid dlow clamp release
    let node_$n = v(x{$side}.$n)
  end
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
    set d = $drains[$k]
    set g = $gates[$k]
    set s = $sources[$k]
    let peak = vecmax(abs(node_$g - node_$s))
    if peak > worst_vgs
      let worst_vgs = peak
      set worst_vgs_at = "$devices[$k] of x$side"
    end
    let peak = vecmax(abs(node_$g - node_$d))
    if peak > worst_vgd
      let worst_vgd = peak
      set worst_vgd_at = "$devices[$k] of x$side"
    end
    let peak = vecmax(abs(node_$d - node_$s))
    if peak > worst_vds
      let worst_vds = peak
      set worst_vds_at = "$devices[$k] of x$side"
    end
  end
end
* the kit's 3.63 V for every sg13_hv terminal pair, transients included, margins to 1 uV
* On the sine inputs the moving input pulls the gate and clamp of the held switch a
* fraction of a millivolt below VSS through the switch overlap, which the DC inputs do not.
let worst_v = larger(worst_vgs, larger(worst_vgd, worst_vds))
let margin_mv = floor((3.63 - worst_v)*1e6 + 0.5)/1000
let margin_dc_mv = floor((3.63 - worst_dc)*1e6 + 0.5)/1000
let gate_max = vecmax(v(xhigh.gate))

if failed = 0 & q_en < 0 & q_en_b > 0
  let turn_on_ns = turn_on*1e9
  let turn_off_ns = turn_off*1e9
  let c_en_ff = c_en*1e15
  let c_en_b_ff = c_en_b*1e15
  echo "vgs_on_v = $&vgs_on"
  echo "gate_max_v = $&gate_max"
  echo "turn_on_ns = $&turn_on_ns"
  echo "turn_off_ns = $&turn_off_ns"
  echo "en_cap_ff = $&c_en_ff"
  echo "en_b_cap_ff = $&c_en_b_ff"
  echo "worst_vgs_v = $&worst_vgs"
  echo "worst_vgd_v = $&worst_vgd"
  echo "worst_vds_v = $&worst_vds"
  echo "worst_v = $&worst_v"
  echo "rating_margin_mv = $&margin_mv"
  echo "rating_margin_dc_inputs_mv = $&margin_dc_mv"
  echo "worst Vgs at $worst_vgs_at, Vgd at $worst_vgd_at, Vds at $worst_vds_at"
else
  echo "bootswitch_tran: $&failed measures failed"
end

* feedthrough in the last hold, two whole periods of the input
* linearize makes a new plot, so this comes after everything read from the transient
linearize v(outp) v(outn) v(inp) v(inn)
let points = length(time)
let first = points - 2048
let last = points - 1
let t = time[first, last]
let omega = 2*pi*9.765625e6
let out_diff = v(outp)[first, last] - v(outn)[first, last]
let in_diff = v(inp)[first, last] - v(inn)[first, last]
let h_out = sqrt(mean(out_diff*cos(omega*t))^2 + mean(out_diff*sin(omega*t))^2)
let h_in = sqrt(mean(in_diff*cos(omega*t))^2 + mean(in_diff*sin(omega*t))^2)
let feedthrough_db = 20*log10(h_out/h_in)
if h_in > 0.35
  echo "feedthrough_db = $&feedthrough_db"
end

.endc

.end
