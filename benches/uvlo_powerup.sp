* uvlo_powerup: both supply monitors through a 1 us power-up ramp and a dip to 1.0 V

* ramp both supplies over 1 us, then dip them to 1.0 V for 300 ns with 10 ns edges
Vls vdd_ls 0 pwl(0 0 1u {vdd} 4u {vdd} 4.01u 1.0 4.31u 1.0 4.32u {vdd} 6u {vdd})
Vhs vdd_hs 0 pwl(0 0 1u {vdd_hs} 4u {vdd_hs} 4.01u 1.0 4.31u 1.0 4.32u {vdd_hs} 6u {vdd_hs})

* bias and monitor each side, en on the low side's supply
Xbias_hs vdd_hs 0 nb_hs vb_hs rdy_hs hs_bias
Xmon_hs vdd_hs 0 nb_hs ok_hs hs_uvlo
Xbias_ls vdd_ls 0 nb_ls rdy_ls vdd_ls ls_bias
Xmon_ls vdd_ls 0 nb_ls vdd_ls ok_ls ls_uvlo

* load each ok with the gate it will drive
Cok_hs ok_hs 0 5f
Cok_ls ok_ls 0 5f

.save v(vdd_ls) v(vdd_hs) v(ok_ls) v(ok_hs) v(rdy_ls) v(rdy_hs)

.control
set num_threads=1
tran 1n 6u 0 2n

* time ok's rise after the ramp's start, and its fall and return around the dip
let half_ls = 0.5 * vecmax(v(vdd_ls))
let half_hs = 0.5 * vecmax(v(vdd_hs))
meas tran on_ls when v(ok_ls)=$&half_ls rise=1
meas tran on_hs when v(ok_hs)=$&half_hs rise=1
meas tran down_ls when v(ok_ls)=$&half_ls fall=1 from=4u
meas tran down_hs when v(ok_hs)=$&half_hs fall=1 from=4u
meas tran back_ls when v(ok_ls)=$&half_ls rise=1 from=4.31u
meas tran back_hs when v(ok_hs)=$&half_hs rise=1 from=4.31u
let ok_on_us_ls = on_ls * 1e6
let ok_on_us_hs = on_hs * 1e6
let dip_fall_ns_ls = (down_ls - 4u) * 1e9
let dip_fall_ns_hs = (down_hs - 4u) * 1e9
let dip_back_ns_ls = (back_ls - 4.31u) * 1e9
let dip_back_ns_hs = (back_hs - 4.31u) * 1e9
echo "ok_on_us_ls = $&ok_on_us_ls"
echo "ok_on_us_hs = $&ok_on_us_hs"
echo "dip_fall_ns_ls = $&dip_fall_ns_ls"
echo "dip_fall_ns_hs = $&dip_fall_ns_hs"
echo "dip_back_ns_ls = $&dip_back_ns_ls"
echo "dip_back_ns_hs = $&dip_back_ns_hs"
.endc
.end
