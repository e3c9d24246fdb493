* bias stand-in whose trim line stays off through the transient but is on at every dc point
.subckt tqp_bias vbn vbp vbtrim vdd vss
vbn vbn vss 0.6
vbp vdd vbp 0.7
venable enable vss dc 1 pwl(0 0)
btrim vbtrim vss v = 0.5 * v(vdd) * v(enable)
.ends
