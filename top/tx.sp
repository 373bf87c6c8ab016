* low side transmitter
* nb comes out as the bias monitor point of the benches.
.subckt tx in en lp ln nb vdd vss
Xbias vdd vss nb rdy en ls_bias
Xkey in en rdy key vdd vss tx_key
Xosc lp ln key nb en vdd vss tx_osc
.ends tx
