* ota open loop, drawn or not: gain at +-0.4 V differential output, unity-gain frequency and phase margin into 1.9 pF

.include $ROOT/build/xschem/ota.spice
.include $ROOT/build/xschem/bias.spice

.param vodset=0

* supplies and references
vdd vdd 0 {vdd}
vrefp vrefp_src 0 1.6
rrefp vrefp_src vrefp 10
vrefn vrefn_src 0 0.8
rrefn vrefn_src vrefn 10
ibias 0 ibias 10u
ribias ibias 0 100meg
xbias vdd 0 ibias vrefp vrefn vbp vbpc vbnc vbn vcmref vcm bias

* DC servos as in ota_ac: outputs held at VCM +- vodset/2, open above 1 Hz
bdm 0 dmhold i = 1m*(v(outp) - v(outn) - vodset)
rdm dmhold 0 1g
cdm dmhold 0 1
bcm 0 cmhold i = 1m*((v(outp) + v(outn))/2 - v(vcm))
rcm cmhold 0 1g
ccm cmhold 0 1
vac acin 0 dc 0 ac 1
binp inp 0 v = v(vcm) - 0.1*tanh(v(dmhold)) + v(acin)/2
binn inn 0 v = v(vcm) + 0.1*tanh(v(dmhold)) - v(acin)/2
bcmc cmc 0 v = v(vcmref) + 0.1*tanh(v(cmhold))

xota vdd 0 inp inn outp outn vbp vbpc vbnc vbn cmc ota

* CL_eff of the hold loop at the wcs corner
cloadp outp 0 1.9p
cloadn outn 0 1.9p

.control
set num_threads=1
option method=gear reltol=1e-4
save outp outn

* crossover at zero swing, for information
op
ac dec 20 10 1g
let adm_db = db(v(outp) - v(outn))
let adm_ph = 180/pi*cph(v(outp) - v(outn))
meas ac ugf when adm_db=0
meas ac phase_ugf find adm_ph when adm_db=0
if ugf > 0
  let ugf_mhz = ugf/1e6
  let pm = 180 + phase_ugf
  echo "ugf_mhz = $&ugf_mhz"
  echo "pm_deg = $&pm"
end

* Gain at both signs of the swing; nothing is printed if either output misses its level.
set reached = 1
set worst = 1000
foreach swing 0.4 -0.4
  alterparam vodset = $swing
  reset
  op
  let vod_error = abs(v(outp) - v(outn) - $swing)
  if vod_error > 1m
    echo "output did not reach $swing V"
    set reached = 0
  end
  ac dec 5 10 1k
  let adm_db = db(v(outp) - v(outn))
  meas ac gain find adm_db at=100
  if gain < $worst
    set worst = "$&gain"
  end
end
if $reached > 0
  echo "a0_swing04_db = $worst"
end
.endc
.end
