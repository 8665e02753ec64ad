* model: hold state of the drawn circuit, summing-node leakage, feedback factor, Cs and held noise

vvdd vdd 0 {vdd}
btemp kelvin 0 v = temper + 273.15
rtemp kelvin 0 1meg noisy=0

* hold phases as DC levels
vphi1e phi1e 0 0
vphi1eb phi1e_b 0 {vdd}
vphi2 phi2 0 {vdd}
vphi2b phi2_b 0 0
vselin sel_in 0 0
vselinb sel_in_b 0 {vdd}
vselrp sel_rp 0 0
vselrpb sel_rp_b 0 {vdd}
vselrn sel_rn 0 0
vselrnb sel_rn_b 0 {vdd}
vselcm sel_cm 0 0
vselcmb sel_cm_b 0 {vdd}

* hold state, as in the noise bench
vsrcp srcp 0 dc 1.2 ac 0
vsrcn srcn 0 1.2
rsrcp srcp inp 25
rsrcn srcn inn 25
vrefp refp_src 0 1.6
vrefn refn_src 0 0.8
rrefp refp_src vrefp 10
rrefn refn_src vrefn 10
iib 0 ibias dc 10u
rib 0 ibias 100meg
xbsp vdd 0 inp bpp sel_in sel_in_b bootswitch
xbsn vdd 0 inn bpn sel_in sel_in_b bootswitch
xcap bpp sump bpn sumn 0 cap_array
xsw vdd 0 bpp bpn sump sumn outp outn vrefp vrefn vcm phi1e phi1e_b phi2 phi2_b sel_rp sel_rp_b
+ sel_rn sel_rn_b sel_cm sel_cm_b sample_switches
xota vdd 0 sumn sump otap otan vbp vbpc vbnc vbn cmc ota
xcmfb vdd 0 outp outn cmc vcm vcmref phi1e phi1e_b phi2 phi2_b cmfb
xbias vdd 0 ibias vrefp vrefn vbp vbpc vbnc vbn vcmref vcm bias
xloadp outp 0 cap_cmim w=25.8u l=25.8u
xloadn outn 0 cap_cmim w=25.8u l=25.8u
vdrivep outp otap dc 0 ac 0
vdriven outn otan dc 0 ac 0

* DC paths as in the loop bench (1 Gohm, noiseless). At DC each summing node's leakage
* leaves through its own path, so the voltage across it reads that leakage.
rsump sump vcm 1g noisy=0
rsumn sumn vcm 1g noisy=0
bsettle settle 0 v = (v(outp) + v(outn))/2 - v(vcm) + v(vcmref)
rcmc cmc settle 1g noisy=0

* Cs fixture: bottom plates driven, top plates held, so the top-plate current is Cs alone
vfixb fixb 0 dc 1.2 ac 1
vfixt fixt 0 dc 1.2
xfix fixb fixt fixb fixt 0 cap_array

.control
set num_threads=1
option reltol=1e-4

op
let ocm_mv = ((v(outp) + v(outn))/2 - v(vcm))*1e3
let leak_p = (v(sump) - v(vcm))/1g
let leak_n = (v(sumn) - v(vcm))/1g
set state = "$&ocm_mv $&leak_p $&leak_n $&kelvin"

* feedback factor and Cs at 1 MHz
alter @vdrivep[acmag] = 1
alter @vdriven[acmag] = 1
alter @vdriven[acphase] = 180
ac lin 1 1meg 1meg
let beta = mag((v(sump) - v(sumn))/(v(outp) - v(outn)))
let cs = mag(i(vfixt))/(2*pi*1meg)/2
set network = "$&beta $&cs"
alter @vdrivep[acmag] = 0
alter @vdriven[acmag] = 0

noise v(outp, outn) vsrcp dec 20 1k 1g
setplot noise2
let ota_noise = onoise_total
echo "hold_state $state $network $&ota_noise"
.endc
.end
