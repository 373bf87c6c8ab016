* high side receiver
* nb comes out as the bias monitor point of the benches.
.subckt rx sp sn out nb vdd vss
Xbias vdd vss nb vb rdy hs_bias
Xcore sp sn out vb nb rdy vdd vss rx_core

* estimated wire loads
Cnb nb vss 10f
Cvb vb vss 5f
Crdy rdy vss 3f
.ends rx
