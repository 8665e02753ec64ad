* model: OTA input that holds each differential output level, and the open-loop gain there, for the hold loop's static transfer

vvdd vdd 0 {vdd}
vrefp vrefp_src 0 1.6
rrefp vrefp_src vrefp 10
vrefn vrefn_src 0 0.8
rrefn vrefn_src vrefn 10
ibias 0 ibias 10u
ribias ibias 0 100meg
xbias vdd 0 ibias vrefp vrefn vbp vbpc vbnc vbn vcmref vcm bias

* DC servos as in ota_gain: outputs held at VCM +- vodset/2, open above 1 Hz
.param vodset = 0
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
cloadp outp 0 1.9p
cloadn outn 0 1.9p

.control
set num_threads=1
set numdgt=12
option reltol=1e-4
save outp outn inp inn
* DC input that holds each output level, and the gain at 100 Hz, a decade below the open-loop pole
foreach swing -0.8 -0.6 -0.4 -0.2 0 0.2 0.4 0.6 0.8
  alterparam vodset = $swing
  reset
  op
  let vod = v(outp) - v(outn)
  let vid = v(inp) - v(inn)
  if abs(vod - $swing) < 1m
    print vod vid
    ac lin 1 100 100
    let gain = mag(v(outp) - v(outn))
    print gain
  else
    echo "the output did not reach $swing V"
  end
end
.endc
.end
