* receiver core
.subckt rx_core sp sn out vb nb rdy vdd vss
Xpre sp sn ap an vb nb vdd vss rx_pre
Xdet ap an env ref nb vdd vss rx_det
Xcmp env ref rdy out nb vdd vss rx_cmp
.ends rx_core
