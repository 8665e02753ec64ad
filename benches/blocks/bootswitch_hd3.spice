* bootswitch tracking distortion: 1.6 Vpp differential at 9.765625 MHz into 2 pF a side, switch held on

.include $ROOT/build/xschem/bootswitch.spice

* Tight tolerances: the third harmonic sits near 1e-6 of the fundamental.
.options method=gear reltol=1e-5 abstol=1e-12 vntol=1e-7

.param fin = 9.765625e6
vvdd vdd 0 {vdd}

* input, 25 ohm a side
vsrcp srcp 0 sin(1.2 0.4 {fin} 0 0 0)
vsrcn srcn 0 sin(1.2 -0.4 {fin} 0 0 0)
rsrcp srcp inp 25
rsrcn srcn inn 25

* on at 10 ns for the rest of the run
ven en_src 0 pwl(0 0 10n 0 10.2n {vdd})
ven_b en_b_src 0 pwl(0 {vdd} 10n {vdd} 10.2n 0)
ren en_src en 50
ren_b en_b_src en_b 50

* sampling capacitors, top plates held at the common mode
vcm cm 0 1.2
vsense outp outp_cap 0
xcsp outp_cap cm cap_cmim w=36.5u l=36.5u
xcsn outn cm cap_cmim w=36.5u l=36.5u

xdutp vdd 0 inp outp en en_b bootswitch
xdutn vdd 0 inn outn en en_b bootswitch

.ic v(outp)=1.2 v(outn)=1.2

.control
set num_threads=1
save inp inn outp outn vsense#branch
tran 0.1n 317.2n 0 20p

* two whole periods at the end, 2048 points
linearize v(outp) v(outn) v(inp) v(inn) vsense#branch
let points = length(time)
let first = points - 2048
let last = points - 1
let t = time[first, last]
let omega = 2*pi*9.765625e6
let out_diff = v(outp)[first, last] - v(outn)[first, last]
let in_diff = v(inp)[first, last] - v(inn)[first, last]

* the same DFT on a test tone with its third harmonic 80 dB down
let tone = 0.8*sin(omega*t) + 0.8e-4*sin(3*omega*t + 1)
let h1 = sqrt(mean(tone*cos(omega*t))^2 + mean(tone*sin(omega*t))^2)
let h3 = sqrt(mean(tone*cos(3*omega*t))^2 + mean(tone*sin(3*omega*t))^2)
let check_db = 20*log10(h3/h1)

let h1 = sqrt(mean(out_diff*cos(omega*t))^2 + mean(out_diff*sin(omega*t))^2)
let h2 = sqrt(mean(out_diff*cos(2*omega*t))^2 + mean(out_diff*sin(2*omega*t))^2)
let h3 = sqrt(mean(out_diff*cos(3*omega*t))^2 + mean(out_diff*sin(3*omega*t))^2)
let hd2_db = 20*log10(h2/h1)
let hd3_db = 20*log10(h3/h1)
let h1_in = sqrt(mean(in_diff*cos(omega*t))^2 + mean(in_diff*sin(omega*t))^2)
let h3_in = sqrt(mean(in_diff*cos(3*omega*t))^2 + mean(in_diff*sin(3*omega*t))^2)
let hd3_in_db = 20*log10(h3_in/h1_in)
let amplitude_v = 2*h1

* on-resistance of the P side for information, from the fundamental of its voltage and current
let v_switch = v(inp)[first, last] - v(outp)[first, last]
let i_switch = vsense#branch[first, last]
let v1 = sqrt(mean(v_switch*cos(omega*t))^2 + mean(v_switch*sin(omega*t))^2)
let i1 = sqrt(mean(i_switch*cos(omega*t))^2 + mean(i_switch*sin(omega*t))^2)
let ron_ohm = v1/i1

if abs(check_db + 80) < 0.05 & amplitude_v > 0.7
  echo "hd3_dbc = $&hd3_db"
  echo "hd2_dbc = $&hd2_db"
  echo "hd3_input_dbc = $&hd3_in_db"
  echo "amplitude_v = $&amplitude_v"
  echo "ron_ohm = $&ron_ohm"
else
  echo "bootswitch_hd3: DFT check read $&check_db dB, amplitude $&amplitude_v V"
end
.endc

.end
