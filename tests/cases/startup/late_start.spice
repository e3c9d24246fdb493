* bias stand-in: constant-gm lines steady, trim line 0.5 vdd once enabled from 3 to 3.2 us into the transient
.subckt tqp_bias vbn vbp vbtrim vdd vss
vbn vbn vss 0.6
vbp vdd vbp 0.7
venable enable vss dc 1 pwl(0 0 3u 0 3.2u 1)
btrim vbtrim vss v = 0.5 * v(vdd) * v(enable)
.ends
