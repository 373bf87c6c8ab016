* high side receiver
* nb comes out as the bias monitor point of the benches.
.subckt rx sp sn out nb vdd vss
Xbias vdd vss nb vb rdy hs_bias
Xcore sp sn out vb nb rdy vdd vss rx_core

* wire from the coil to the core, estimate
Cwirep sp vss 5f
Cwiren sn vss 5f
.ends rx
