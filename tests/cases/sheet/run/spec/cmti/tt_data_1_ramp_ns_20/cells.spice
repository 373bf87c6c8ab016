* rx_core, extracted by Magic
.subckt rx_core sp sn out vb nb rdy vdd vss
.ends
