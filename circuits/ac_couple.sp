* Input AC coupling

.subckt ac_couple inp inn outp outn vcm vdd vss
* 1 pF into 20 kohm: 20 ns keeps PRBS7 baseline wander under 2%
Ccoupp inp outp {1p*cscale}
Ccoupn inn outn {1p*cscale}
Rbiasp outp vcm {20k*rscale}
Rbiasn outn vcm {20k*rscale}
.ends ac_couple
