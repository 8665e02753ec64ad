* cmfb convergence: C1 starts 0.3 V off its settled charge, refreshed once every 80 ns (N = 4), 40 captures

.include $ROOT/build/xschem/ota.spice
.include $ROOT/build/xschem/cmfb.spice
.include $ROOT/build/xschem/bias.spice

vdd vdd 0 {vdd}
vrefp vrefp_src 0 1.6
rrefp vrefp_src vrefp 10
vrefn vrefn_src 0 0.8
rrefn vrefn_src vrefn 10
ibias 0 ibias 10u
ribias ibias 0 100meg
xbias vdd 0 ibias vrefp vrefn vbp vbpc vbnc vbn vcmref vcm bias

* phi1e high for 10 ns, phi2 from 10.5 ns to 79.5 ns, every 80 ns
vphi1e phi1e_src 0 pulse(0 {vdd} 0 0.3n 0.3n 9.7n 80n)
vphi1eb phi1eb_src 0 pulse({vdd} 0 0 0.3n 0.3n 9.7n 80n)
vphi2 phi2_src 0 pulse(0 {vdd} 10.5n 0.3n 0.3n 68.7n 80n)
vphi2b phi2b_src 0 pulse({vdd} 0 10.5n 0.3n 0.3n 68.7n 80n)
rphi1e phi1e_src phi1e 100
rphi1eb phi1eb_src phi1e_b 100
rphi2 phi2_src phi2 100
rphi2b phi2b_src phi2_b 100

* amplifier at VCM on both inputs, 1 pF loads
vin in 0 1.2
xota vdd 0 in in outp outn vbp vbpc vbnc vbn cmc ota
xcmfb vdd 0 outp outn cmc vcm vcmref phi1e phi1e_b phi2 phi2_b cmfb
xloadp outp 0 cap_cmim w=25.8u l=25.8u
xloadn outn 0 cap_cmim w=25.8u l=25.8u

.param ic_vcmref = 0.9
.ic v(cmc)={ic_vcmref - 0.3} v(outp)=1.2 v(outn)=1.2 v(xcmfb.c2p_top)={ic_vcmref} v(xcmfb.c2n_top)={ic_vcmref}

.control
set num_threads=1
option method=gear reltol=1e-4
op
let start_vcmref = v(vcmref)
alterparam ic_vcmref = $&start_vcmref
reset
tran 0.1n 3.2u
let ocm = (v(outp) + v(outn))/2 - v(vcm)
set reached = -1
let k = 0
while k < 40
  let t = (k + 1)*80n - 1n
  meas tran ocm_k find ocm at=$&t
  let error_mv = 1e3*ocm_k
  echo "capture $&k: ocm error $&error_mv mV"
  if k = 38
    let previous_mv = error_mv
  end
  if abs(error_mv) < 20
    if $reached < 0
      set reached = "$&k"
    end
  end
  let k = k + 1
end
let final_mv = 1e3*ocm_k
let last_step_mv = final_mv - previous_mv
echo "cmfb_ocm_error_mv = $&final_mv"
echo "cmfb_last_step_mv = $&last_step_mv"
if $reached >= 0
  echo "cmfb_captures_to_20mv = $reached"
end
.endc
.end
