* known start for transient benches: OUT at VCM, CMFB sense node at VCMREF, and SUM where a
* hold leaves it, as far below VCM as the input common mode lies above it. A preset of SUM at
* VCM put 2 Cs (vin_cm - VCM) into VCM on the first track, which its 50 kohm divider held for
* about a microsecond. The values are taken from an operating point of the bias by alterparam
* before tran.
.param ic_vcm = 1.2
.param ic_vcmref = 0.8
.param vin_cm = 1.2
.ic v(outp)={ic_vcm} v(outn)={ic_vcm} v(xdut.sump)={2 * ic_vcm - vin_cm} v(xdut.sumn)={2 * ic_vcm - vin_cm}
+ v(xdut.cmc)={ic_vcmref}
