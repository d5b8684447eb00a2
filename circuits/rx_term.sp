* Line termination

.subckt rx_term inp inn vdd vss
* 50 ohm per side to the centre tap
Rtermp inp tap {50*rscale}
Rtermn inn tap {50*rscale}

* Hold the centre tap with a 3 pF cap, a 150 ps common-mode pole
* against 50 ohm, so it is an AC ground far below PRBS7 content
* while the line keeps the common mode of the source.
Ctap tap vss {3p*cscale}
Cw_tap tap vss {0.15f*wire_scale}
.ends rx_term
