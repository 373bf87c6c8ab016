* low side transmitter
* nb comes out as the bias monitor point of the benches.
.subckt tx in lp ln nb vdd vss
Xbias vdd vss nb rdy ls_bias
Xkey in rdy key vdd vss tx_key
Xosc lp ln key nb vdd vss tx_osc
.ends tx
