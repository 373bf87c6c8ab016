* low-side bias
.subckt ls_bias vdd vss nb rdy

* close the loop
Xcore vdd vss nb rdy loop loop cgm_core

* wire estimates for the nets that cross the die
Cnb_wire nb vss 50f
Crdy_wire rdy vss 5f
.ends
