* bias stand-in whose trim line is 0.5 vdd, so its current moves several times faster than the supply
.subckt tqp_bias vbn vbp vbtrim vdd vss
vbn vbn vss 0.6
vbp vdd vbp 0.7
btrim vbtrim vss v = 0.5 * v(vdd)
.ends
