* model: bootswitch tracking, 1.6 Vpp differential at 9.765625 MHz into 2 pF a side, in-phase and quadrature parts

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
xcsp outp cm cap_cmim w=36.5u l=36.5u
xcsn outn cm cap_cmim w=36.5u l=36.5u

xdutp vdd 0 inp outp en en_b bootswitch
xdutn vdd 0 inn outn en en_b bootswitch

.ic v(outp)=1.2 v(outn)=1.2

.control
set num_threads=1
save srcp srcn outp outn
tran 0.1n 317.2n 0 20p

* two whole periods at the end, 2048 points, against the source
linearize v(outp) v(outn) v(srcp) v(srcn)
let points = length(time)
let first = points - 2048
let last = points - 1
let t = time[first, last]
let omega = 2*pi*9.765625e6
let out_diff = v(outp)[first, last] - v(outn)[first, last]
let source_diff = v(srcp)[first, last] - v(srcn)[first, last]
let source_sin = 2*mean(source_diff*sin(omega*t))
let source_cos = 2*mean(source_diff*cos(omega*t))
let first_sin = 2*mean(out_diff*sin(omega*t))
let first_cos = 2*mean(out_diff*cos(omega*t))
let third_sin = 2*mean(out_diff*sin(3*omega*t))
let third_cos = 2*mean(out_diff*cos(3*omega*t))
echo "harmonics $&source_sin $&source_cos $&first_sin $&first_cos $&third_sin $&third_cos"
.endc
.end
