* Receive pad capacitance

.subckt rx_pad padp padn vdd vss
* 150 fF per pin: bond pad plus ESD diodes
Cpadp padp vss {150f*cscale}
Cpadn padn vss {150f*cscale}
.ends rx_pad
