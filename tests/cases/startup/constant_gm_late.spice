* bias stand-in whose vbn line rises from 0 to 0.6 v as the supply goes from 1.70 to 1.75 v
.subckt tqp_bias vbn vbp vbtrim vdd vss
bn vbn vss v = 0.6 * min(max((v(vdd) - 1.70) / 0.05, 0), 1)
vbp vdd vbp 0.7
btrim vbtrim vss v = 0.5 * v(vdd)
.ends
